import pytest

from cases.rings_and_dummies import (CASES, EMPTY, GROUPS, MISSED, UNREADABLE, nested_arrays_case, poly_beside_activ,
                                     shifted)
from sahmir import cells, kit
from sahmir.checks import LayoutCheckError, check
from sahmir.checks.__main__ import main
from sahmir.primitives.common_centroid import DUMMY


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
        "layout check FAIL: 1 layouts, 1 arrays, 1 lone devices, 1 failing"]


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
    assert lines[-1] == "layout check FAIL: 2 layouts, 1 arrays, 0 lone devices, 1 failing"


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
    assert lines[-1] == "layout check FAIL: 2 layouts, 1 arrays, 0 lone devices, 1 failing"


def test_command_prints_one_line_per_array(tmp_path, capsys):
    path = CASES["row_both_dummies"][0](tmp_path / "good.gds")
    main([str(path)])
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["case: nmos row at (0.400, 0.000) um, 4 gates (2 active, 2 dummy), in the ptap ring on an "
                     "unlabelled net (closed): pass",
                     "layout check PASS: 1 layouts, 1 arrays, 0 lone devices, 0 failing"]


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
