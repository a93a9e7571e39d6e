import klayout.db as db
import pytest

from sahmir import kit
from sahmir.geometry import Box
from sahmir.kit import area_rule, rule
from sahmir.primitives import Strap, Transistor, ViaStack
from sahmir.views import Canvas


def shapes(canvas, layer):
    index = canvas.layout.find_layer(*kit.layer(layer))
    if index is None:
        return []
    return [Box(s.box.left, s.box.bottom, s.box.right, s.box.top) for s in canvas.cell.shapes(index).each()]


def test_stack_draws_one_cut_per_level():
    canvas = Canvas("stack")
    ViaStack("Metal1", "Metal4").draw(canvas, 1000, 2000)
    for level in (1, 2, 3):
        assert len(shapes(canvas, f"Via{level}.drawing")) == 1
    assert shapes(canvas, "Metal1.drawing") == []
    assert shapes(canvas, "Metal4.drawing") == []
    assert len(shapes(canvas, "Metal2.drawing")) == len(shapes(canvas, "Metal3.drawing")) == 1


def test_pads_between_cuts_meet_enclosure_and_area():
    canvas = Canvas("pads")
    ViaStack("Metal1", "Metal3").draw(canvas, 0, 0)
    (pad,) = shapes(canvas, "Metal2.drawing")
    (cut,) = shapes(canvas, "Via1.drawing")
    assert pad.width * pad.height >= area_rule("Mn_d")
    assert pad.contains(cut.enlarged(rule("Mn_c1")))


def test_landing_pad_is_long_along_the_strip():
    canvas = Canvas("landing")
    ViaStack("Metal1", "Metal2").draw(canvas, 500, 500, landing=True)
    (pad,) = shapes(canvas, "Metal1.drawing")
    assert pad.width == rule("V1_a") + 2 * rule("V1_c")
    assert pad.height == rule("V1_a") + 2 * rule("V1_c1")


def test_stack_snaps_to_the_grid():
    canvas = Canvas("snap")
    ViaStack("Metal2", "Metal3").draw(canvas, 1003, 2004)
    (cut,) = shapes(canvas, "Via2.drawing")
    assert cut.on_grid()


@pytest.mark.parametrize("bottom, top", [("Metal2", "Metal1"), ("Metal2", "Metal2"), ("Metal1", "TopMetal1")])
def test_stack_must_go_up_between_routing_metals(bottom, top):
    with pytest.raises(ValueError):
        ViaStack(bottom, top)


def test_reach_covers_the_wide_enclosure():
    assert ViaStack("Metal1", "Metal2").reach == rule("V1_a") // 2 + rule("V1_c1")
    assert ViaStack("Metal2", "Metal3").reach == rule("Vn_a") // 2 + rule("Vn_c1")


def test_strap_box_follows_its_direction():
    assert Strap("Metal2", True, 1000, 0, 5000).box == Box(0, 850, 5000, 1150)
    assert Strap("Metal3", False, 1000, 0, 5000).box == Box(850, 0, 1150, 5000)


def test_strap_through_places_reaches_past_them():
    strap = Strap.through("Metal3", False, 0, [1000, 4000], 145)
    assert (strap.low, strap.high) == (855, 4145)


def test_strap_through_one_place_meets_the_minimum_area():
    strap = Strap.through("Metal2", True, 0, [1000], 145)
    assert strap.box.width * strap.box.height >= area_rule("Mn_d")
    assert strap.box.on_grid()


@pytest.mark.parametrize("fields, message", [
    ({"width": 190}, "under the Metal2 minimum of 200 nm"),
    ({"width": 305}, "off the 5 nm grid"),
    ({"at": 1002}, "off the 5 nm grid"),
    ({"high": 0}, "which is empty"),
    ({"layer": "Poly"}, "not a routing metal"),
])
def test_strap_refused(fields, message):
    values = {"layer": "Metal2", "horizontal": True, "at": 1000, "low": 0, "high": 5000, **fields}
    with pytest.raises(ValueError, match=message):
        Strap(**values)


def test_strap_at_the_minimum_width_is_accepted():
    assert Strap("Metal2", True, 1000, 0, 5000, width=200)
    assert Strap("Metal1", True, 1000, 0, 5000, width=160)


def test_strap_refuses_a_boolean():
    with pytest.raises(TypeError):
        Strap("Metal2", True, True, 0, 5000)


def test_narrow_finger_gate_row_sits_above_the_widened_activ():
    canvas = Canvas("narrow")
    device = Transistor("lv_nmos", w=150, l=130)
    assert device.unit_height(canvas) == 300
    drawn = device.draw(canvas, 0, 0)
    assert drawn.activ.top == 300
    assert min(pad.bottom for pad in drawn.gate_pads) >= 300
    region = db.Region(canvas.cell.begin_shapes_rec(canvas.index("Activ.drawing"))).merged()
    assert region.bbox().top == 300
