import pytest

from sahmir.checks import check
from sahmir.geometry import Box
from sahmir.primitives import FlankedDevice, MatchedPair, Transistor
from sahmir.primitives.transistor import FIRST_TRACK, TRACK_PITCH_MIN
from sahmir.views import Canvas

PORTS = {"DA", "DB", "G", "S", "W"}


def pair(device=None, **changes):
    device = device or Transistor("lv_pmos", w=10_000, l=4_000, fingers=2)
    fields = {"names": ("A", "B"), "drains": ("DA", "DB"), "gate": "G", "source": "S", "bulk": "W", **changes}
    return MatchedPair(device, **fields)


def test_default_row():
    assert pair().row == "DABBAD"


def test_row_without_dummies():
    assert pair(dummies=False).row == "ABBA"


@pytest.mark.parametrize("pattern", ["AABB", "ABAB"])
def test_pattern_off_common_centroid_is_refused(pattern):
    with pytest.raises(ValueError, match=f"'{pattern}' is not common-centroid"):
        pair(pattern=pattern)


@pytest.mark.parametrize("changes, message", [
    ({"pattern": "ABB"}, "holds 1 units of A, not 2"),
    ({"pattern": "ABCA"}, "letters other than A and B"),
    ({"units": 1, "pattern": "AB"}, "units 1 is under 2"),
    ({"names": ("A_1", "B")}, "device name 'A_1' is not a letter"),
    ({"names": ("1A", "B")}, "device name '1A' is not a letter"),
    ({"names": ("A", "A")}, "not two distinct device names"),
    ({"drains": ("D", "D")}, "not 2 distinct nets"),
    ({"drains": ("DA",)}, "not 2 distinct nets"),
    ({"source": "DA"}, "source 'DA' is also a drain"),
    ({"gate": ""}, "a net of the devices is empty"),
])
def test_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        pair(**changes)


def test_bool_units_are_refused():
    with pytest.raises(TypeError, match="units True is not an integer"):
        pair(units=True)


def test_two_units_are_accepted():
    assert pair(units=2, pattern="ABBA").row == "DABBAD"


def test_longer_pattern_is_accepted():
    assert pair(units=4, pattern="ABBAABBA").row == "DABBAABBAD"


@pytest.mark.parametrize("series, tracks", [(1, 3), (2, 4)])
def test_narrow_finger_is_refused(series, tracks):
    width = (tracks + 1) * TRACK_PITCH_MIN
    assert pair(Transistor("lv_pmos", w=width, l=130, series=series))
    with pytest.raises(ValueError, match=f"too narrow for {tracks} Metal2 tracks"):
        pair(Transistor("lv_pmos", w=width - 5, l=130, series=series))


def test_one_line_per_unit():
    lines = pair().spice_lines()
    assert len(lines) == 6
    assert [line.split()[0] for line in lines] == ["Xdummy_left", "XA_1", "XB_1", "XB_2", "XA_2", "Xdummy_right"]


def test_lines_name_the_model_and_size():
    for line in pair().spice_lines():
        assert " sg13_lv_pmos w=10u l=4u ng=2" in line
        assert "m=" not in line


def test_dummies_tie_every_terminal_to_bulk():
    dummies = [line.split() for line in pair().spice_lines() if line.startswith("Xdummy")]
    assert len(dummies) == 2
    for fields in dummies:
        assert fields[1:5] == ["W", "W", "W", "W"]


def test_active_units_connect_to_their_nets():
    for fields in (line.split() for line in pair().spice_lines() if not line.startswith("Xdummy")):
        drain = "DA" if fields[0].startswith("XA") else "DB"
        assert fields[1:5] == [drain, "G", "S", "W"]


def test_series_units_have_their_own_inner_nodes():
    lines = pair(Transistor("lv_pmos", w=10_000, l=4_000, series=2)).spice_lines()
    assert len(lines) == 12
    inner = [node for line in lines for node in line.split()[1:5] if node not in PORTS]
    assert len(set(inner)) == 4
    assert all(inner.count(node) == 2 for node in inner)


def test_instance_names_are_distinct():
    for names in (("dummy", "B"), ("A", "A1")):
        device = Transistor("lv_pmos", w=10_000, l=4_000, fingers=2)
        pattern = "AB" * 6 + "BA" * 6
        instances = [line.split()[0] for line in pair(device, names=names, units=12, pattern=pattern).spice_lines()]
        assert len(set(instances)) == len(instances)


def test_implant_covers_only_the_pair_on_a_shared_canvas():
    canvas = Canvas("shared")
    far = Box(200_000, 0, 201_000, 1_000)
    canvas.box("pSD.drawing", far)
    drawn = pair().draw(canvas)
    implant = [box for box in canvas.shapes_of(canvas.cell.cell_index(), "pSD.drawing") if box != far]
    assert len(implant) == 1
    assert implant[0].right < far.left
    assert drawn.extent.contains(implant[0])


def flanked(device=None, **changes):
    device = device or Transistor("lv_nmos", w=2_000, l=500)
    fields = {"names": ("M",), "drains": ("D",), "gate": "G", "source": "S", "bulk": "VSS", **changes}
    return FlankedDevice(device, **fields)


@pytest.mark.parametrize("changes, message", [
    ({"names": ("A", "B"), "drains": ("DA", "DB")}, r"names \('A', 'B'\) are not one device name"),
    ({"names": ()}, r"names \(\) are not one device name"),
    ({"names": ("M_1",)}, "device name 'M_1' is not a letter"),
    ({"drains": ("D", "E")}, "not 1 distinct nets"),
    ({"source": "D"}, "source 'D' is also a drain"),
    ({"bulk": ""}, "a net of the devices is empty"),
    ({"pattern": "AA"}, "pattern 'AA' is not the one unit A"),
])
def test_flanked_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        flanked(**changes)


def test_flanked_row_has_a_dummy_each_end():
    device = flanked()
    assert device.row == "DAD"
    assert [line.split()[0] for line in device.spice_lines()] == ["Xdummy_left", "XM_1", "Xdummy_right"]
    assert device.spice_lines()[1].split()[1:5] == ["D", "G", "S", "VSS"]
    assert device.ports == ("D", "G", "S", "VSS")


@pytest.mark.parametrize("width, over", [(1_795, False), (1_800, True)])
def test_tracks_go_under_the_row_when_the_finger_is_too_narrow(width, over):
    device = flanked(Transistor("lv_nmos", w=width, l=500))
    assert device.over_channel is over
    drawn = device.draw(Canvas("flanked"))
    activ = drawn.units[1].activ
    tracks = {pin.net: pin.box for pin in drawn.pins if pin.net in ("S", "D")}
    if over:
        assert all(activ.bottom < box.bottom and box.top < activ.top for box in tracks.values())
        assert tracks["S"].top < tracks["D"].bottom
    else:
        assert all(box.top < activ.bottom for box in tracks.values())
        assert tracks["D"].top < tracks["S"].bottom
        assert tracks["S"].center[1] == activ.bottom - FIRST_TRACK
        assert drawn.ring.inner.bottom < tracks["D"].bottom


@pytest.mark.parametrize("width, accepted", [(2_395, False), (2_400, True)])
def test_series_joins_still_need_the_channel(width, accepted):
    device = Transistor("lv_nmos", w=width, l=500, series=2)
    if accepted:
        assert flanked(device).over_channel
    else:
        with pytest.raises(ValueError, match="too narrow for 3 Metal2 tracks over the channel"):
            flanked(device)


@pytest.mark.parametrize("width", [1_795, 1_800])
def test_flanked_pmos_passes_the_layout_check(tmp_path, width):
    cell = flanked(Transistor("lv_pmos", w=width, l=500), bulk="W").cell("flanked")
    cell.write(tmp_path)
    (found,) = check(tmp_path / "gds" / "flanked.gds")
    assert found.problems == []
    assert [gate.dummy for gate in found.gates] == [True, False, True]
    assert [(ring.kind, ring.net) for ring in found.rings] == [("ntap", "W")]
