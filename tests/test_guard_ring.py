import klayout.db as db
import pytest

from sahmir.geometry import GRID, Box
from sahmir.kit import rule
from sahmir.primitives import GuardRing

INNER = Box(0, 0, 2000, 1000)


def narrowest():
    return rule("Cnt_a") + 2 * rule("Cnt_c")


def region(*boxes):
    result = db.Region()
    for box in boxes:
        result.insert(db.Box(box.left, box.bottom, box.right, box.top))
    return result


def test_unknown_kind_is_refused():
    with pytest.raises(ValueError, match="'nwell' is neither ptap nor ntap"):
        GuardRing("nwell", "VSS", INNER)


def test_empty_net_is_refused():
    with pytest.raises(ValueError, match="net is empty"):
        GuardRing("ptap", "", INNER)


def test_width_below_one_contact_is_refused():
    with pytest.raises(ValueError, match=f"width {narrowest() - GRID} nm is under {narrowest()} nm"):
        GuardRing("ptap", "VSS", INNER, width=narrowest() - GRID)


def test_width_of_one_contact_is_accepted():
    assert GuardRing("ptap", "VSS", INNER, width=narrowest()).width == narrowest()


def test_off_grid_width_is_refused():
    with pytest.raises(ValueError, match="width 402 nm is off the 5 nm grid"):
        GuardRing("ptap", "VSS", INNER, width=402)


def test_off_grid_inner_box_is_refused():
    with pytest.raises(ValueError, match="inner box .* off the 5 nm grid"):
        GuardRing("ptap", "VSS", Box(0, 0, 2002, 1000))


def test_outer():
    assert GuardRing("ptap", "VSS", INNER, width=400).outer == Box(-400, -400, 2400, 1400)


def test_sides_close_the_ring():
    ring = GuardRing("ntap", "W", INNER, width=400)
    sides = region(*ring.sides())
    assert (sides.merged() ^ (region(ring.outer) - region(ring.inner))).is_empty()
    assert sum(side.width * side.height for side in ring.sides()) == sides.merged().area()


def test_ntap_well_surrounds_the_ring():
    ring = GuardRing("ntap", "W", INNER)
    assert ring.well == ring.outer.enlarged(rule("NW_e"))


def test_cell_has_the_net_as_its_port():
    cell = GuardRing("ptap", "VSS", INNER).cell("ring")
    assert cell.ports == ("VSS",)
    assert [pin.net for pin in cell.pins] == ["VSS"]


@pytest.mark.parametrize("width", [400.0, True, "400"])
def test_width_that_is_no_integer_is_refused(width):
    with pytest.raises(TypeError, match="not an integer"):
        GuardRing("ptap", "VSS", INNER, width=width)
