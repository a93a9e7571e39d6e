import klayout.db as db
import pytest

from cases.original_layouts import (INVERTER, INVERTER_BOX, INVERTER_INPUT, NAND, copy_in_own_shapes, drawing,
                                    edited_copy, fake_kit, kit_copy, kit_instances, magnified_copy)
from sahmir import cells
from sahmir.checks.original import KitCells, OriginalCheckError, check, main
from sahmir.kit import KitError

EQUALS = f"equals kit cell sg13g2_stdcell/{INVERTER} turned"


@pytest.fixture(scope="module")
def kit_cells():
    return KitCells()


def test_kit_cells_are_read_from_every_library(kit_cells):
    assert kit_cells.libraries > 1
    assert {cell.library for cell in kit_cells.cells} >= {"sg13g2_stdcell", "sg13g2_io", "sg13g2_pr"}
    assert any(cell.name == f"sg13g2_stdcell/{INVERTER}" for cell in kit_cells.cells)


def test_pair_passes(kit_cells, tmp_path):
    cells.pair().write(tmp_path)
    verdict = check(tmp_path / "gds" / "pair.gds", kit_cells)
    assert verdict.equal is None
    assert verdict.line().endswith(f"3 views of 2 cells, original against {len(kit_cells.cells)} kit cells of "
                                   f"{kit_cells.libraries} libraries")


@pytest.mark.parametrize("trans, turned", [
    (db.Trans(), "R0"),
    (db.Trans(db.Vector(12_345, -6_780)), "R0"),
    (db.Trans(db.Trans.R90, db.Vector(-500, 700)), "R90"),
    (db.Trans.R270, "R270"),
    (db.Trans.M0, "M0"),
    (db.Trans.M90, "M90"),
], ids=["as drawn", "moved", "turned", "turned back", "mirrored", "mirrored across"])
def test_copy_of_a_kit_cell_fails(kit_cells, tmp_path, trans, turned):
    verdict = check(kit_copy(tmp_path / "copy.gds", trans), kit_cells)
    assert verdict.equal == f"sg13g2_stdcell/{INVERTER} turned {turned}"
    assert verdict.line().endswith(f"{EQUALS} {turned}: fail")


@pytest.mark.parametrize("dbu", [0.0005, 0.005], ids=["finer unit", "coarser unit"])
def test_copy_in_another_database_unit_fails(kit_cells, tmp_path, dbu):
    verdict = check(kit_copy(tmp_path / "copy.gds", db.Trans.R90, dbu), kit_cells)
    assert verdict.equal == f"sg13g2_stdcell/{INVERTER} turned R90"


def half_nanometre_change(path, step):
    doubled = INVERTER_INPUT.transformed(db.ICplxTrans(2))
    changed = db.Box(doubled.left, doubled.bottom, doubled.right, doubled.top + step)
    return edited_copy(path, doubled, changed, dbu=0.0005)


@pytest.mark.parametrize("step", [1, -1], ids=["up", "down"])
def test_half_nanometre_change_in_the_layout_passes(kit_cells, tmp_path, step):
    verdict = check(half_nanometre_change(tmp_path / "changed.gds", step), kit_cells)
    assert verdict.candidates >= 1
    assert verdict.equal is None


@pytest.mark.parametrize("step", [1, -1], ids=["up", "down"])
def test_half_nanometre_change_in_the_kit_passes(tmp_path, monkeypatch, step):
    copy = kit_copy(tmp_path / "copy.gds")
    library = half_nanometre_change(tmp_path / "library.gds", step)
    root = fake_kit(tmp_path / "pdk", {"inverter": library.read_bytes()})
    monkeypatch.setenv("PDK_ROOT", str(root))
    verdict = check(copy, KitCells())
    assert verdict.candidates == 1
    assert verdict.equal is None


def test_copy_with_one_metal1_shape_changed_passes(kit_cells, tmp_path):
    changed = db.Box(INVERTER_INPUT.left, INVERTER_INPUT.bottom, INVERTER_INPUT.right, INVERTER_INPUT.top + 1)
    verdict = check(edited_copy(tmp_path / "changed.gds", INVERTER_INPUT, changed), kit_cells)
    assert verdict.candidates >= 1
    assert verdict.equal is None


def test_copy_one_unit_larger_passes(kit_cells, tmp_path):
    above = db.Box(INVERTER_BOX.left, INVERTER_BOX.top, INVERTER_BOX.right, INVERTER_BOX.top + 1)
    verdict = check(edited_copy(tmp_path / "larger.gds", None, above), kit_cells)
    assert verdict.equal is None


@pytest.mark.parametrize("box", [db.Box(0, 0, INVERTER_BOX.width(), INVERTER_BOX.height()),
                                 db.Box(0, 0, INVERTER_BOX.height(), INVERTER_BOX.width())],
                         ids=["upright", "on its side"])
def test_kit_cell_of_the_same_size_but_other_shapes_passes(kit_cells, tmp_path, box):
    verdict = check(drawing(tmp_path / "block.gds", {"Metal1.drawing": [box]}), kit_cells)
    assert verdict.candidates >= 1
    assert verdict.equal is None


def test_missing_gds_fails(kit_cells, tmp_path):
    with pytest.raises(OriginalCheckError, match="no such GDS file"):
        check(tmp_path / "missing.gds", kit_cells)


def test_garbled_gds_fails(kit_cells, tmp_path):
    path = tmp_path / "garbled.gds"
    path.write_bytes(b"\x00\x06\x00\x02\x02\x58" + b"\xff" * 40)
    with pytest.raises(OriginalCheckError, match="unreadable GDS"):
        check(path, kit_cells)


@pytest.mark.parametrize("tops", [0, 2])
def test_layout_without_one_top_cell_fails(kit_cells, tmp_path, tops):
    path = drawing(tmp_path / "tops.gds", {"Metal1.drawing": [db.Box(0, 0, 1000, 1000)]}, tops)
    with pytest.raises(OriginalCheckError, match=f"{tops} top cells, not one"):
        check(path, kit_cells)


@pytest.mark.parametrize("boxes", [{}, {"Metal2.drawing": [db.Box(0, 0, 1000, 1000)]}],
                         ids=["empty", "only Metal2"])
def test_layout_without_the_three_layers_fails(kit_cells, tmp_path, boxes):
    with pytest.raises(OriginalCheckError, match="nothing to compare: no shape on Activ.drawing"):
        check(drawing(tmp_path / "empty.gds", boxes), kit_cells)


def test_missing_kit_fails(tmp_path, monkeypatch, capsys):
    path = kit_copy(tmp_path / "copy.gds")
    empty = tmp_path / "empty"
    empty.mkdir()
    monkeypatch.setenv("PDK_ROOT", str(empty))
    with pytest.raises(KitError, match="is missing"):
        KitCells()
    assert main([str(path)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 1
    assert lines[0].startswith("original FAIL: kit ihp-sg13g2 is missing")


@pytest.mark.parametrize("libraries, phrase", [
    ({}, "no kit library"),
    ({"garbled": b"\xff" * 64}, "kit library .* is unreadable"),
    ({"metal2": {"Metal2.drawing": [db.Box(0, 0, 1000, 1000)]}}, "no cell of the 1 kit libraries holds"),
], ids=["no library", "garbled library", "no cell to compare"])
def test_kit_without_cells_to_compare_fails(tmp_path, monkeypatch, libraries, phrase):
    root = fake_kit(tmp_path / "pdk", libraries)
    monkeypatch.setenv("PDK_ROOT", str(root))
    with pytest.raises(KitError, match=phrase):
        KitCells()


def test_fake_kit_with_the_inverter_judges_it(tmp_path, monkeypatch):
    copy = kit_copy(tmp_path / "copy.gds", db.Trans.M45)
    library = tmp_path / "library.gds"
    kit_copy(library)
    root = fake_kit(tmp_path / "pdk", {"inverter": library.read_bytes()})
    monkeypatch.setenv("PDK_ROOT", str(root))
    verdict = check(copy, KitCells())
    assert (verdict.cells, verdict.libraries, verdict.equal) == (1, 1, "inverter/copy turned M45")


def test_command_reports_each_layout_and_fails_on_a_copy(tmp_path, capsys):
    cells.pair().write(tmp_path)
    pair = tmp_path / "gds" / "pair.gds"
    copy = kit_copy(tmp_path / "copy.gds", db.Trans.R90)
    missing = tmp_path / "missing.gds"
    assert main([str(pair), str(copy), str(missing)]) == 1
    lines = capsys.readouterr().out.splitlines()
    assert len(lines) == 4
    assert lines[0].startswith(f"{pair}: 3 views of 2 cells, original against ")
    assert lines[1] == f"{copy}: cell copy as drawn {EQUALS} R90: fail"
    assert lines[2] == f"{missing}: fail: no such GDS file"
    assert lines[3] == "original FAIL: 2 of 3 layouts failing"


def test_command_passes_the_pair(tmp_path, capsys):
    cells.pair().write(tmp_path)
    assert main([str(tmp_path / "gds" / "pair.gds")]) == 0
    lines = capsys.readouterr().out.splitlines()
    assert lines[-1].startswith("original PASS: 1 layouts against ")


@pytest.mark.parametrize("names", [(NAND, INVERTER), (INVERTER, NAND)], ids=["nand first", "inverter first"])
def test_kit_cells_placed_as_instances_fail(kit_cells, tmp_path, names):
    # the top cell flattened is the two side by side and equals no kit cell, so each instance must be judged
    verdict = check(kit_instances(tmp_path / "instances.gds", names), kit_cells)
    found = sorted(match.phrase() for match in verdict.matches)
    assert found == [f"cell {name} as drawn equals kit cell sg13g2_stdcell/{name} turned R0"
                     for name in sorted(names)]
    assert (verdict.views, verdict.layout_cells) == (3, 3)
    assert verdict.line().endswith(": fail")


def test_cell_magnified_into_a_kit_cell_fails(kit_cells, tmp_path):
    verdict = check(magnified_copy(tmp_path / "magnified.gds"), kit_cells)
    assert verdict.line().endswith(f"cell half as placed at magnification 2 and 0 degrees {EQUALS} R0: fail")


def test_kit_cell_in_the_own_shapes_of_a_cell_that_places_others_fails(kit_cells, tmp_path):
    verdict = check(copy_in_own_shapes(tmp_path / "own.gds"), kit_cells)
    assert verdict.line().endswith(f": cell copy in its own shapes {EQUALS} R0: fail")


@pytest.mark.xfail(strict=True, reason="the check judges equality, so a whole copy of a kit cell with one Metal1 "
                                       "square added equals no kit cell and passes")
def test_copy_with_an_added_metal1_square_fails(kit_cells, tmp_path):
    path = edited_copy(tmp_path / "added.gds", None, db.Box(2000, 1000, 2200, 1200))
    assert check(path, kit_cells).equal is not None


def test_cell_of_one_square_equals_a_kit_cell(kit_cells, tmp_path):
    # the kit's sg13g2_pr holds dummy1, a lone Metal1 square, so a cell of one square is read as its copy
    path = drawing(tmp_path / "square.gds", {"Metal1.drawing": [db.Box(0, 0, 1000, 1000)]})
    assert check(path, kit_cells).equal == "sg13g2_pr/dummy1 turned R0"
