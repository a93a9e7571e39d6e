import klayout.db as db
import pytest

from sahmir.checks import check
from sahmir.geometry import GRID, Box, bounding
from sahmir.primitives import Transistor
from sahmir.primitives.lone_devices import DEVICE_GAP, Lone, LoneDevices
from sahmir.primitives.transistor import FIRST_TRACK, TRACK_PITCH_MIN
from sahmir.views import Canvas

WIDE = Transistor("lv_pmos", w=2_000, l=1_000, fingers=2)
NARROW = Transistor("lv_pmos", w=500, l=500)
STACK = Transistor("lv_pmos", w=1_000, l=2_000, series=2)
SWITCH = Transistor("lv_nmos", w=500, l=130, series=2)


def lone(name="MA", device=WIDE, **changes):
    fields = {"drain": f"D{name}", "gate": "G", "source": "S", "bulk": "W", **changes}
    return Lone(name, device, **fields)


def pmos_row(**changes):
    return LoneDevices((lone("MA"), lone("MB", NARROW), lone("MC", STACK, gate="GC")), **changes)


def drawn(row):
    canvas = Canvas("row")
    return canvas, row.draw(canvas, 0, 0)


def boxes(region: db.Region) -> list[Box]:
    return sorted((Box(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.each())),
                  key=lambda box: box.left)


def device_activ(canvas) -> db.Region:
    """Activ of the devices, the ring left out."""
    region = db.Region()
    for polygon in canvas.region("Activ.drawing").each():
        if not polygon.holes():
            region.insert(polygon)
    return region


def device_spans(canvas, row) -> list[Box]:
    """The Activ of each device of a row, left to right, series units together."""
    pieces = boxes(device_activ(canvas))
    spans = []
    for lone_device in row.devices:
        units, pieces = pieces[:lone_device.device.series], pieces[lone_device.device.series:]
        spans.append(bounding(units))
    assert not pieces
    return spans


@pytest.mark.parametrize("changes, message", [
    ({"name": "M_1"}, "device name 'M_1' is not a letter followed by letters and digits"),
    ({"name": "1M"}, "device name '1M' is not a letter"),
    ({"name": ""}, "device name '' is not a letter"),
    ({"drain": ""}, "a net of device MA is empty"),
    ({"gate": ""}, "a net of device MA is empty"),
    ({"bulk": None}, "a net of device MA is empty"),
    ({"device": Transistor("lv_pmos", w=2_000, l=1_000, fingers=2, series=2)},
     "has 2 series units of 2 fingers; only single-finger units are joined in series"),
])
def test_lone_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        lone(**changes)


def test_series_of_single_fingers_is_accepted():
    assert lone(device=Transistor("lv_nmos", w=500, l=130, series=3))


@pytest.mark.parametrize("devices, message", [
    ((), "the device list is empty"),
    ((lone("MA"), lone("MA", NARROW)), r"names \['MA', 'MA'\] are not distinct"),
    ((lone("MA"), lone("MB", SWITCH)), "devices of kinds lv_nmos, lv_pmos cannot share one row"),
    ((lone("MA"), lone("MB", bulk="VDD")), "devices on bulks VDD, W cannot share one well or ring"),
])
def test_row_refused(devices, message):
    with pytest.raises(ValueError, match=message):
        LoneDevices(devices)


@pytest.mark.parametrize("gap", [-5_000, DEVICE_GAP - 5, DEVICE_GAP + 3])
def test_a_gap_under_the_least_or_off_the_grid_is_refused(gap):
    with pytest.raises(ValueError, match="gap"):
        LoneDevices((lone("MA"), lone("MB")), gap=gap)


def test_the_least_gap_is_taken():
    assert LoneDevices((lone("MA"), lone("MB")), gap=DEVICE_GAP).gap == DEVICE_GAP


def test_ports_name_each_net_once_with_the_bulk_last():
    assert pmos_row().ports == ("DMA", "G", "S", "DMB", "DMC", "GC", "W")


def test_one_line_per_series_unit():
    lines = pmos_row().spice_lines()
    assert [line.split()[0] for line in lines] == ["XMA", "XMB", "XMC_1", "XMC_2"]
    assert lines[2].split()[1:5] == ["XMC_n1", "GC", "S", "W"]
    assert lines[3].split()[1:5] == ["DMC", "GC", "XMC_n1", "W"]
    assert not any("m=" in line for line in lines)


def test_source_and_drain_tracks_lie_under_the_activ_of_their_own_device():
    row = pmos_row()
    canvas, result = drawn(row)
    spans = device_spans(canvas, row)
    assert len(result.pins) == 3 * len(row.devices) + 1
    for index, (lone_device, span) in enumerate(zip(row.devices, spans)):
        gate, source, drain = result.pins[3 * index:3 * index + 3]
        assert (gate.net, source.net, drain.net) == (lone_device.gate, lone_device.source, lone_device.drain)
        assert {gate.layer, source.layer, drain.layer} == {"Metal2"}
        assert source.box.center[1] == span.bottom - FIRST_TRACK
        assert drain.box.center[1] == span.bottom - FIRST_TRACK - TRACK_PITCH_MIN
        for pin in (source, drain):
            assert span.left <= pin.box.left and pin.box.right <= span.right
        assert gate.box.bottom > span.top


def test_no_metal2_runs_over_a_channel():
    canvas, result = drawn(pmos_row())
    metal = canvas.region("Metal2.drawing")
    for pin in (pin for pin in result.pins if pin.layer == "Metal2"):
        metal.insert(db.Box(pin.box.left, pin.box.bottom, pin.box.right, pin.box.top))
    assert (metal & canvas.region("Activ.drawing")).is_empty()


def test_series_units_are_joined_on_metal1_clear_of_the_tracks():
    row = LoneDevices((lone("MC", STACK),))
    canvas, _ = drawn(row)
    first, second = boxes(device_activ(canvas))
    between = db.Region(db.Box(first.right, first.bottom, second.left, first.top))
    join = canvas.region("Metal1.drawing").interacting(between)
    assert join.count() == 1
    assert not join.interacting(db.Region(db.Box(first.left, 0, first.right, first.top))).is_empty()
    assert not join.interacting(db.Region(db.Box(second.left, 0, second.right, second.top))).is_empty()
    assert join.bbox().bottom >= first.bottom


def test_gap_is_the_space_between_devices():
    spans = {}
    for gap in (DEVICE_GAP, 2 * DEVICE_GAP):
        row = LoneDevices((lone("MA"), lone("MB")), gap=gap)
        canvas, _ = drawn(row)
        spans[gap] = device_spans(canvas, row)
    assert spans[2 * DEVICE_GAP][1].left - spans[DEVICE_GAP][1].left == DEVICE_GAP
    assert spans[DEVICE_GAP][1].left - spans[DEVICE_GAP][0].right >= DEVICE_GAP


def test_a_pmos_row_has_one_implant_over_every_device():
    row = pmos_row()
    canvas, result = drawn(row)
    implant = canvas.region("pSD.drawing")
    inner = result.ring.inner
    devices = canvas.region("Activ.drawing") & db.Region(db.Box(inner.left, inner.bottom, inner.right, inner.top))
    assert implant.count() == 1
    assert (devices - implant).is_empty()


@pytest.mark.parametrize("row, kind, net", [
    (pmos_row(), "ntap", "W"),
    (LoneDevices((lone("SA", SWITCH, bulk="VSS"), lone("SB", SWITCH, bulk="VSS"))), "ptap", "VSS"),
])
def test_ring_is_of_the_bulk(row, kind, net):
    _, result = drawn(row)
    assert (result.ring.kind, result.ring.net) == (kind, net)
    assert result.pins[-1].net == net and result.pins[-1].layer == "Metal1"
    assert result.extent == result.ring.extent


def test_a_row_without_ring_draws_none():
    canvas, result = drawn(LoneDevices((lone("SA", SWITCH, bulk="VSS"),), ring=False))
    assert result.ring is None
    assert all(pin.layer == "Metal2" for pin in result.pins)
    assert canvas.region("pSD.drawing").is_empty()


def test_a_pmos_row_without_ring_is_refused():
    with pytest.raises(ValueError, match="PMOS row needs its ring"):
        pmos_row(ring=False)


@pytest.mark.parametrize("row", [pmos_row(), LoneDevices((lone("SA", SWITCH, bulk="VSS"),), ring=False)])
def test_every_shape_is_on_the_grid(row):
    canvas, _ = drawn(row)
    for index in canvas.layout.layer_indexes():
        for polygon in db.Region(canvas.cell.begin_shapes_rec(index)).each():
            points = list(polygon.each_point_hull())
            for hole in range(polygon.holes()):
                points += list(polygon.each_point_hole(hole))
            assert all(point.x % GRID == 0 and point.y % GRID == 0 for point in points), polygon


def test_cell_passes_the_layout_check(tmp_path):
    cell = pmos_row().cell("lone")
    assert cell.ports == pmos_row().ports
    cell.write(tmp_path)
    found = check(tmp_path / "gds" / "lone.gds")
    assert len(found) == 3
    for group in found:
        assert group.lone
        assert group.problems == []
        assert [(ring.kind, ring.net) for ring in group.rings] == [("ntap", "W")]
