from dataclasses import replace

import pytest

from cases.bdrc_parts import PARTS, PMOS, sizing
from sahmir.blocks.floorplan import (BIAS_PATTERN, OUTER_CLEARANCE, PIN_PITCH, grid_access, groups, port_pins,
                                     ring_terminal)
from sahmir.geometry import Box
from sahmir.kit import rule
from sahmir.primitives import CommonCentroid, FlankedDevice, GuardRing, Transistor
from sahmir.primitives.lone_devices import LoneDevices
from sahmir.primitives.router import PITCH, Terminal
from sahmir.sizing.bdrc import Part
from sahmir.views import Canvas, Pin

PART = Box(0, 0, 6000, 6000)

def access(pin: Pin, *obstacles: tuple[str, Box]) -> tuple[Canvas, list[Terminal]]:
    canvas = Canvas("block")
    canvas.box(f"{pin.layer}.drawing", pin.box)
    for layer, box in obstacles:
        canvas.box(f"{layer}.drawing", box)
    return canvas, grid_access(canvas, [(pin, PART)])


def cuts(canvas: Canvas, layer: str) -> list[Box]:
    return [Box(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in canvas.region(layer).each())]


def test_child_draws_into_its_own_cell_of_the_same_layout():
    parent = Canvas("block")
    child = parent.child("block_part")
    assert child.layout is parent.layout
    assert child.cell.name == "block_part"
    child.box("Metal2.drawing", Box(0, 0, 1000, 300))
    assert parent.region("Metal2.drawing").is_empty()
    assert child.index("Metal2.drawing") == parent.index("Metal2.drawing")

    parent.place(child.cell.cell_index(), 2000, 500)
    assert parent.bbox_of("Metal2.drawing") == Box(2000, 500, 3000, 800)
    assert [cell.name for cell in parent.layout.top_cells()] == ["block"]


def test_child_shares_the_pcell_variants():
    parent = Canvas("block")
    child = parent.child("block_part")
    assert child.pcell("nmos", {"w": "1u", "l": "1u", "ng": "1"}) == parent.pcell("nmos", {"w": "1u", "l": "1u",
                                                                                           "ng": "1"})


def test_on_grid_pin_passes_through_unchanged():
    pin = Pin("a", "Metal2", Box(1000, 2850, 4000, 3150))
    canvas, terminals = access(pin)
    assert terminals == [Terminal("a", "Metal2", pin.box)]
    assert canvas.region("Via2.drawing").is_empty()
    assert canvas.region("Metal3.drawing").is_empty()


@pytest.mark.parametrize("bottom, line", [(2950, 3000), (2750, 3000), (3150, 3600), (3250, 3600)])
def test_off_grid_metal2_pin_gets_a_metal3_stub_to_the_nearest_row(bottom, line):
    pin = Pin("a", "Metal2", Box(1000, bottom, 4000, bottom + 300))
    canvas, (terminal,) = access(pin)
    stub = terminal.box
    assert terminal.layer == "Metal3"
    assert stub.center[0] % PITCH == 0
    assert stub.bottom < line < stub.top
    assert stub.bottom < pin.box.center[1] < stub.top
    assert pin.box.left <= stub.left and stub.right <= pin.box.right
    (cut,) = cuts(canvas, "Via2.drawing")
    assert cut.center == (stub.center[0], pin.box.center[1])


@pytest.mark.parametrize("left, line", [(2950, 3000), (2750, 3000)])
def test_off_grid_metal3_pin_gets_a_metal2_stub_to_the_nearest_column(left, line):
    pin = Pin("a", "Metal3", Box(left, 1000, left + 300, 4000))
    canvas, (terminal,) = access(pin)
    stub = terminal.box
    assert terminal.layer == "Metal2"
    assert stub.center[1] % PITCH == 0
    assert stub.left < line < stub.right
    assert len(cuts(canvas, "Via2.drawing")) == 1


@pytest.mark.parametrize("blocked, expected", [(Box(-4000, 3500, 2500, 6000), 3000),
                                               (Box(2300, 3500, 10000, 6000), 1800)])
def test_stub_takes_the_nearest_column_clear_of_metal3(blocked, expected):
    pin = Pin("a", "Metal2", Box(1000, 2950, 4000, 3250))
    _, (terminal,) = access(pin, ("Metal3", blocked))
    assert terminal.box.center[0] == expected


def test_stub_past_the_end_lengthens_the_pin():
    pin = Pin("a", "Metal2", Box(1000, 2950, 4000, 3250))
    canvas, (terminal,) = access(pin, ("Metal3", Box(0, 3500, 4300, 6000)))
    assert terminal.box.center[0] == 4800
    assert canvas.bbox_of("Metal2.drawing").right > 4800


@pytest.mark.parametrize("blocked", [Box(-4000, -4000, 2000, 10000), Box(4200, -4000, 10000, 10000)])
def test_metal3_pin_needs_one_side_clear(blocked):
    pin = Pin("a", "Metal3", Box(2950, 1000, 3250, 4000))
    _, (terminal,) = access(pin, ("Metal2", blocked))
    stub = terminal.box
    assert 1000 <= stub.bottom and stub.top <= 4000
    assert stub.center[1] % PITCH == 0


@pytest.mark.parametrize("pin, obstacles", [
    (Pin("a", "Metal2", Box(1000, 2950, 4000, 3250)), [("Metal3", Box(-4000, 3500, 10000, 6000))]),
    (Pin("a", "Metal2", Box(1000, 2950, 4000, 3250)), [("Metal3", Box(-4000, 0, 10000, 2700))]),
    (Pin("a", "Metal3", Box(2950, 1000, 3250, 4000)), [("Metal2", Box(-4000, -4000, 2000, 10000)),
                                                       ("Metal2", Box(4200, -4000, 10000, 10000))]),
])
def test_pin_boxed_in_by_metal_raises(pin, obstacles):
    with pytest.raises(ValueError, match=f"pin of a on {pin.layer} .* has no clear place for a stub to the grid"):
        access(pin, *obstacles)


def test_pin_is_not_lengthened_into_metal_in_line():
    pin = Pin("a", "Metal2", Box(1000, 2950, 4000, 3250))
    above = ("Metal3", Box(-4000, 3500, 4300, 6000))
    _, (terminal,) = access(pin, above)
    assert terminal.box.center[0] == 4800
    with pytest.raises(ValueError, match="no clear place"):
        access(pin, above, ("Metal2", Box(5000, 2950, 10000, 3250)))


@pytest.mark.parametrize("pin", [Pin("a", "Metal2", Box(1000, 2950, 4000, 3245)),
                                 Pin("a", "Metal1", Box(1000, 2850, 4000, 3150)),
                                 Pin("a", "Metal1", Box(1000, 2950, 4000, 3250))])
def test_garbled_pin_fails(pin):
    with pytest.raises((ValueError, KeyError)):
        access(pin)


def test_no_pin_gives_no_terminal():
    assert grid_access(Canvas("block"), []) == []


def test_ring_terminal_runs_along_the_top_side_on_via1_cuts():
    canvas = Canvas("block")
    ring = GuardRing("ptap", "VSS", Box(0, 0, 10_000, 5_000))
    pin = ring_terminal(canvas, ring)
    top = ring.sides()[1]
    assert (pin.net, pin.layer) == ("VSS", "Metal2")
    assert top.bottom <= pin.box.bottom and pin.box.top <= top.top
    assert ring.inner.left <= pin.box.left and pin.box.right <= ring.inner.right
    found = cuts(canvas, "Via1.drawing")
    assert len(found) >= 2
    assert all(pin.box.contains(cut) and top.contains(cut) for cut in found)
    assert all(box.on_grid() for box in found)


@pytest.mark.parametrize("width", [
    1010,
    1000,
])
def test_ring_terminal_cuts_keep_their_spacing(width):
    canvas = Canvas("block")
    try:
        ring_terminal(canvas, GuardRing("ptap", "VSS", Box(0, 0, width, 2_000)))
    except ValueError:
        return
    region = canvas.region("Via1.drawing")
    assert region.count() == 2
    assert region.space_check(rule("V1_b")).is_empty()


@pytest.mark.parametrize("ports", [("A",), ("A", "B"), ("A", "B", "C")])
def test_port_pins_sit_above_the_ring_on_the_grid(ports):
    ring = GuardRing("ptap", "VSS", Box(0, 0, 20_000, 10_000))
    pins = port_pins(ring, ports)
    assert [pin.net for pin in pins] == list(ports)
    centres = [pin.box.center[0] for pin in pins]
    assert all(centre % PITCH == 0 for centre in centres)
    assert all(right - left == PIN_PITCH for left, right in zip(centres, centres[1:]))
    middle = (centres[0] + centres[-1]) // 2
    assert abs(middle - ring.outer.center[0]) <= PITCH // 2
    for pin in pins:
        assert pin.layer == "Metal3"
        assert pin.box.bottom == ring.outer.top + OUTER_CLEARANCE
        assert pin.box.on_grid()


def test_groups_place_every_part():
    found = groups(sizing())
    assert set(found) == {"mirror", "m1", "m4", "m3", "m6", "supply", "bias", "switches"}
    assert isinstance(found["mirror"], CommonCentroid) and found["mirror"].names == ("M2", "M5")
    assert all(isinstance(found[name], FlankedDevice) for name in ("m1", "m4", "m3", "m6"))
    assert [lone.name for lone in found["supply"].devices] == ["MR", "MK", "MU", "MF2", "MS", "MC"]
    assert found["supply"].ring
    assert [lone.name for lone in found["switches"].devices] == ["SR", "S1", "S2", "MF1"]
    assert not found["switches"].ring
    assert found["bias"].pattern == BIAS_PATTERN
    assert found["bias"].short_tracks


def test_lone_rows_hold_only_the_parts_the_sizing_has():
    parts = {name: part for name, part in PARTS.items() if name not in ("MS", "MF1")}
    found = groups(sizing(parts))
    assert isinstance(found["supply"], LoneDevices)
    assert [lone.name for lone in found["supply"].devices] == ["MR", "MK", "MU", "MF2", "MC"]
    assert [lone.name for lone in found["switches"].devices] == ["SR", "S1", "S2"]


def test_part_without_a_place_is_refused():
    parts = {**PARTS, "MX": Part(PMOS, 1, "VG", "VG", "VDD", "VDD", "")}
    with pytest.raises(ValueError, match="parts MX have no place in the floorplan"):
        groups(sizing(parts))


def test_mirror_of_odd_fingers_is_refused():
    parts = {**PARTS, "M2": replace(PARTS["M2"], device=PMOS)}
    with pytest.raises(ValueError, match="the mirror device has 1 fingers"):
        groups(sizing(parts))


def test_bias_counts_off_the_pattern_are_refused():
    parts = {**PARTS, "ID": replace(PARTS["ID"], units=2)}
    with pytest.raises(ValueError, match="pattern holds 1 units of E, not 2"):
        groups(sizing(parts))


@pytest.mark.parametrize("missing", ["M1", "MD"])
def test_missing_part_fails(missing):
    parts = {name: part for name, part in PARTS.items() if name != missing}
    with pytest.raises(KeyError, match=missing):
        groups(sizing(parts))


def test_wells_give_every_ntap_net_its_drawn_well():
    from sahmir.blocks.floorplan import floorplan, wells

    found = wells(sizing())
    assert set(found) == {"A", "B", "X", "Y", "IIN", "VDD"}
    canvas = Canvas("block")
    for part in floorplan(canvas, sizing()):
        for ring in part.rings:
            if ring.kind == "ntap":
                area, perimeter = found[ring.net]
                assert area == ring.well.width * ring.well.height
                assert perimeter == 2 * (ring.well.width + ring.well.height)
    assert found["IIN"][0] > found["A"][0]
