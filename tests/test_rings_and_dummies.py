import os
import shutil
import subprocess
import sys

import pytest

from cases.bdrc_bench import PROJECT
from cases.bdrc_parts import sizing
from cases.rings_and_dummies import (CASES, DUMMIED, EMPTY, GROUPS, MISSED, UNREADABLE, nested_arrays_case,
                                     poly_beside_activ, shifted)
from sahmir import cells, kit
from sahmir.blocks import Bdrc
from sahmir.blocks.floorplan import dummied, groups
from sahmir.build import BLOCKS, dummied as described
from sahmir.cells import CELLS
from sahmir.checks import LayoutCheckError, check
from sahmir.checks.__main__ import main
from sahmir.checks.rings_and_dummies import inspect
from sahmir.primitives import CommonCentroid, FlankedDevice
from sahmir.primitives.common_centroid import DUMMY

# the devices that the architecture draws with dummies: the mirror array, the four flanked devices and the sinks
WITH_DUMMIES = {"M2", "M5", "M1", "M4", "M3", "M6", "MD", "IR", "IB1", "IB2", "ID"}


@pytest.mark.parametrize("name", sorted(CASES))
def test_case(name, tmp_path):
    build, phrases = CASES[name]
    arrays = check(build(tmp_path / f"{name}.gds"))
    assert len(arrays) == 1
    assert not arrays[0].lone
    problems = "; ".join(arrays[0].problems)
    if not phrases:
        assert problems == ""
    for phrase in phrases:
        assert phrase in problems


@pytest.mark.parametrize("name", sorted(GROUPS))
def test_groups(name, tmp_path):
    build, expected = GROUPS[name]
    groups = check(build(tmp_path / f"{name}.gds"))
    assert [group.lone for group in groups] == [lone for lone, _ in expected]
    for group, (_, phrases) in zip(groups, expected):
        problems = "; ".join(group.problems)
        if not phrases:
            assert problems == ""
        for phrase in phrases:
            assert phrase in problems


def test_nested_rings_hold_the_array_and_the_lone_device(tmp_path, capsys):
    path = nested_arrays_case([" AAD"])(tmp_path / "nested.gds")
    array, lone = check(path)
    assert [(ring.kind, ring.net) for ring in array.rings] == [("ptap", "B"), ("ptap", "VSS")]
    assert [(ring.kind, ring.net) for ring in lone.rings] == [("ptap", "VSS")]

    assert main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines == [
        "case: nmos row at (2.000, 0.000) um, 3 gates (2 active, 1 dummy), in the ptap ring on B (closed), "
        "within the ptap ring on VSS (closed): fail: row end without a dummy: left",
        "case: lone nmos device at (8.900, 0.000) um, 1 gates, in the ptap ring on VSS (closed): pass",
        f"{path}: no description of its dummies, so its arrays are judged from the layout alone",
        "layout check FAIL: 1 layouts, 1 arrays, 1 lone devices, 0 devices with dummies by description, 1 failing"]


@pytest.mark.parametrize("name", [pytest.param(name, marks=pytest.mark.xfail(reason=MISSED[name][2], strict=True))
                                  for name in sorted(MISSED)])
def test_missed_case(name, tmp_path):
    build, phrases, _ = MISSED[name]
    arrays = check(build(tmp_path / f"{name}.gds"))
    problems = "; ".join(problem for array in arrays for problem in array.problems)
    if not phrases:
        assert problems == ""
    for phrase in phrases:
        assert phrase in problems


@pytest.mark.parametrize("name", sorted(UNREADABLE))
def test_unreadable(name, tmp_path):
    build, phrase = UNREADABLE[name]
    with pytest.raises(LayoutCheckError, match=phrase):
        check(build(tmp_path / f"{name}.gds"))


@pytest.mark.parametrize("name", sorted(EMPTY))
def test_no_transistor(name, tmp_path):
    build, phrase = EMPTY[name]
    with pytest.raises(LayoutCheckError, match=phrase):
        check(build(tmp_path / f"{name}.gds"))


def test_poly_one_step_into_activ_is_a_gate(tmp_path):
    arrays = check(poly_beside_activ(1)(tmp_path / "case.gds"))
    assert len(arrays) == 1
    assert len(arrays[0].gates) == 1
    assert "no guard ring" in "; ".join(arrays[0].problems)


def test_command_fails_without_a_transistor(tmp_path, capsys):
    good = CASES["row_both_dummies"][0](tmp_path / "good.gds")
    empty = EMPTY["metal_only"][0](tmp_path / "empty.gds")
    assert main([str(good), str(empty)]) == 1
    lines = capsys.readouterr().out.splitlines()
    number, datatype = kit.layer("Activ.drawing")
    assert lines[-2] == f"{empty}: fail: no transistor: no shape on Activ.drawing ({number}/{datatype})"
    assert lines[-1] == ("layout check FAIL: 2 layouts, 1 arrays, 0 lone devices, 0 devices with dummies by "
                         "description, 1 failing")


def test_missing_file(tmp_path):
    with pytest.raises(LayoutCheckError, match="no such GDS file"):
        check(tmp_path / "absent.gds")


def test_command_fails_on_any_failing_layout(tmp_path, capsys):
    good = CASES["row_both_dummies"][0](tmp_path / "good.gds")
    bad = CASES["row_without_right_dummy"][0](tmp_path / "bad.gds")
    assert main([str(good)]) == 0
    assert main([str(good), str(bad)]) == 1
    assert main([str(good), str(tmp_path / "absent.gds")]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1] == ("layout check FAIL: 2 layouts, 1 arrays, 0 lone devices, 0 devices with dummies by "
                         "description, 1 failing")


def test_command_prints_one_line_per_array(tmp_path, capsys):
    path = CASES["row_both_dummies"][0](tmp_path / "good.gds")
    main([str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["case: nmos row at (0.400, 0.000) um, 4 gates (2 active, 2 dummy), in the ptap ring on an "
                     "unlabelled net (closed): pass",
                     f"{path}: no description of its dummies, so its arrays are judged from the layout alone",
                     "layout check PASS: 1 layouts, 1 arrays, 0 lone devices, 0 devices with dummies by "
                     "description, 0 failing"]


@pytest.fixture(scope="module")
def built(tmp_path_factory):
    folder = tmp_path_factory.mktemp("build")
    cells.pair().write(folder)
    cells.centroid().write(folder)
    return folder


def test_centroid_counts_agree_with_its_construction(built):
    array = cells.centroid_array()
    grid = array.grid
    dummies = sum(row.count(DUMMY) for row in grid)
    found = check(built / "gds" / "centroid.gds")
    assert len(found) == 1
    assert found[0].problems == []
    assert len(found[0].rows) == len(grid)
    assert len(found[0].gates) == sum(len(row) for row in grid)
    assert sum(gate.dummy for gate in found[0].gates) == dummies
    assert [ring.kind for ring in found[0].rings] == ["ptap"]
    assert [ring.net for ring in found[0].rings] == ["VSS"]


def test_pair_counts_agree_with_its_construction(built):
    pair = cells.pair_row()
    fingers = pair.device.fingers
    found = check(built / "gds" / "pair.gds")
    assert len(found) == 1
    assert found[0].problems == []
    assert len(found[0].gates) == len(pair.row) * fingers
    assert sum(gate.dummy for gate in found[0].gates) == pair.row.count("D") * fingers
    assert [(ring.kind, ring.net) for ring in found[0].rings] == [("ntap", "W"), ("ptap", "VSS")]


def test_pair_with_shifted_datatypes_fails(built, tmp_path):
    path = shifted(built / "gds" / "pair.gds", tmp_path / "pair.gds")
    with pytest.raises(LayoutCheckError, match=r"no transistor: no shape on Activ\.drawing"):
        check(path)


@pytest.mark.parametrize("name", sorted(DUMMIED))
def test_described_devices(name, tmp_path):
    build, description, phrases = DUMMIED[name]
    found = inspect(build(tmp_path / f"{name}.gds"), lambda top: description if top == "case" else None)
    assert found.described
    assert [entry.cell for entry in found.dummied] == list(description)
    problems = "; ".join(found.dummied[0].problems)
    if not phrases:
        assert problems == ""
    for phrase in phrases:
        assert phrase in problems


def test_row_without_either_dummy_passes_from_the_layout_alone(tmp_path):
    # the reason the description is needed: one active unit reads as a lone device, which asks for no dummy
    build, description, _ = DUMMIED["flanked_row_without_either_dummy"]
    found = inspect(build(tmp_path / "case.gds"), lambda top: description)
    assert [(array.lone, array.problems) for array in found.arrays] == [(True, [])]
    assert found.dummied[0].problems


def test_description_that_names_nothing_fails(tmp_path):
    path = DUMMIED["flanked_row"][0](tmp_path / "case.gds")
    with pytest.raises(LayoutCheckError, match="names no device with dummies"):
        inspect(path, lambda top: {})


def test_every_built_cell_has_a_description():
    for name in [*CELLS, *BLOCKS]:
        assert described(name)
    assert described("nokit_cell") is None


def test_description_agrees_with_the_floorplan():
    drawn = groups(sizing())
    expected = {f"bdrc_{name}": group.names for name, group in drawn.items()
                if isinstance(group, (FlankedDevice, CommonCentroid))}
    assert dummied("bdrc") == expected
    assert {device for devices in expected.values() for device in devices} == WITH_DUMMIES


def test_command_names_every_device_with_dummies_in_the_block(tmp_path, capsys):
    cell = Bdrc(sizing()).cell()
    cell.canvas.write(tmp_path / "bdrc.gds")
    assert main([str(tmp_path / "bdrc.gds")]) == 0
    lines = [line for line in capsys.readouterr().out.splitlines() if " in bdrc_" in line]
    assert [line.split(" in ")[0] for line in lines] == [
        "bdrc: M2 and M5", "bdrc: M1", "bdrc: M4", "bdrc: M3", "bdrc: M6", "bdrc: MD, IR, IB1, IB2 and ID"]
    assert all(line.endswith(": pass") for line in lines)


def test_command_judges_the_test_cells_by_their_description(built, capsys):
    assert main([str(built / "gds" / "pair.gds"), str(built / "gds" / "centroid.gds")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert "pair: A and B in pair, pmos row at (3.110, 2.950) um, 12 gates (8 active, 4 dummy): pass" in lines
    assert lines[-1] == ("layout check PASS: 2 layouts, 2 arrays, 0 lone devices, 6 devices with dummies by "
                         "description, 0 failing")


def test_block_rebuilt_with_rows_that_lose_their_dummies_fails(tmp_path):
    # the sizing runs ngspice for some half a minute before the block is drawn
    copy = tmp_path / "project"
    shutil.copytree(PROJECT / "sahmir", copy / "sahmir", ignore=shutil.ignore_patterns("__pycache__"))
    shutil.copytree(PROJECT / "signoff", copy / "signoff")
    patch = PROJECT / "tests" / "cases" / "row_without_dummies.patch"
    subprocess.run(["patch", "-p1", "--batch", "--forward", "-i", str(patch)], cwd=copy, check=True,
                   capture_output=True)
    environment = {**os.environ, "PYTHONPATH": str(copy)}
    subprocess.run([sys.executable, "-m", "sahmir.build", "--build", "build", "bdrc"], cwd=copy, env=environment,
                   check=True, capture_output=True)
    run = subprocess.run([sys.executable, "-m", "sahmir.checks", "build/gds/bdrc.gds"], cwd=copy, env=environment,
                         capture_output=True, text=True)
    assert run.returncode == 1
    lines = run.stdout.splitlines()
    for device in ("M1", "M4", "M3", "M6"):
        line = next(line for line in lines if line.startswith(f"bdrc: {device} in bdrc_{device.lower()}, "))
        assert line.endswith(f"fail: no dummy at the left end of {device}; no dummy at the right end of {device}")
    assert lines[-1].startswith("layout check FAIL")
