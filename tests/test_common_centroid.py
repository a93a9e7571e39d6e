from fractions import Fraction
from string import ascii_uppercase

import klayout.db as db
import pytest

from sahmir import kit
from sahmir.checks import check
from sahmir.geometry import Box
from sahmir.primitives import CommonCentroid, GuardRing, Transistor
from sahmir.primitives.common_centroid import DUMMY, centroid, centroid_pattern
from sahmir.primitives.group import DeviceGroup
from sahmir.views import Canvas

NMOS = Transistor("lv_nmos", w=2_000, l=4_000)


def array(device=NMOS, **changes):
    names = changes.pop("names", ("A", "B", "C", "D"))
    fields = {"drains": tuple(f"D{name}" for name in names), "gate": "G", "source": "S", "bulk": "VSS",
              "units": 4, "rows": 4, **changes}
    return CommonCentroid(device, names, **fields)


def centred(pattern):
    middle = (Fraction(len(pattern) - 1, 2), Fraction(len(pattern[0]) - 1, 2))
    letters = set("".join(pattern))
    return all(centroid(pattern, letter) == middle for letter in letters)


def test_default_pattern_is_a_point_symmetric_latin_square():
    pattern = array().pattern
    assert pattern == ("ABCD", "CDAB", "BADC", "DCBA")
    for row in pattern:
        assert sorted(row) == list("ABCD")
    for column in zip(*pattern):
        assert sorted(column) == list("ABCD")


@pytest.mark.parametrize("counts, rows", [
    ((2, 2), 1), ((4, 4), 1), ((2, 2), 2), ((4, 4, 4, 4), 2), ((4, 4, 4, 4), 4), ((4, 4, 4), 3),
    ((3, 2, 4), 3), ((1, 2, 2, 4), 3), ((2, 6), 2), ((8, 8), 4), ((1,), 1), ((6, 2, 4, 4), 4),
])
def test_generated_patterns_are_common_centroid(counts, rows):
    pattern = centroid_pattern(counts, rows)
    assert len(pattern) == rows
    assert len({len(row) for row in pattern}) == 1
    for index, count in enumerate(counts):
        assert "".join(pattern).count(ascii_uppercase[index]) == count
    assert centred(pattern)
    assert pattern == tuple(row[::-1] for row in pattern[::-1])


@pytest.mark.parametrize("counts, rows", [((3, 3), 2), ((3, 2, 3), 1), ((1, 1), 2), ((3, 3, 3), 3), ((3, 2, 4, 1), 2)])
def test_odd_counts_without_a_place_are_refused(counts, rows):
    with pytest.raises(ValueError, match="cannot be placed symmetrically"):
        centroid_pattern(counts, rows)


def test_one_odd_count_takes_the_centre():
    pattern = centroid_pattern((3, 2, 4), 3)
    assert pattern[1][1] == "A"


def test_grid_adds_a_dummy_ring():
    grid = array(names=("A", "B"), units=2, rows=2).grid
    assert grid == ("....", ".AB.", ".BA.", "....")


def test_grid_without_dummies_is_the_pattern():
    assert array(dummies=False).grid == array().pattern


def test_explicit_pattern_is_kept():
    pattern = ("ABBA", "BAAB")
    assert array(names=("A", "B"), rows=2, pattern=pattern).pattern == pattern


@pytest.mark.parametrize("changes, message", [
    ({"names": ()}, "device list is empty"),
    ({"names": ("A", "A")}, "not distinct"),
    ({"names": ("A_1", "B")}, "not a letter followed by letters and digits"),
    ({"names": ("A", "B"), "drains": ("DA",)}, "not 2 distinct nets"),
    ({"names": ("A", "B"), "drains": ("DA", "DA")}, "not 2 distinct nets"),
    ({"source": "DA"}, "source 'DA' is also a drain"),
    ({"gate": ""}, "a net of the devices is empty"),
    ({"units": 0}, "must be at least 1"),
    ({"rows": 0}, "must be at least 1"),
    ({"rows": 3}, "16 units do not fill 3 equal rows"),
    ({"units": (4, 4, 4)}, "do not give one count per device"),
    ({"names": ("A", "B"), "units": 3, "rows": 2}, "cannot be placed symmetrically"),
    ({"names": ("A", "B"), "rows": 2, "pattern": ("AABB", "AABB")}, "is not common-centroid"),
    ({"names": ("A", "B"), "rows": 2, "pattern": ("ABBA",)}, "has 1 rows, not 2"),
    ({"names": ("A", "B"), "rows": 2, "pattern": ("ABBA", "BAA")}, "differ in length"),
    ({"names": ("A", "B"), "rows": 2, "pattern": ("ABCA", "BAAB")}, "holds C, not only the letters AB"),
    ({"names": ("A", "B"), "rows": 2, "pattern": ("ABBA", "BAAA")}, "holds 5 units of A, not 4"),
])
def test_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        array(**changes)


def test_bool_counts_are_refused():
    with pytest.raises(TypeError, match="not an integer count"):
        array(rows=True)


def test_series_joins_must_fit_over_the_channel():
    assert array(Transistor("lv_nmos", w=1_800, l=4_000, series=3))
    with pytest.raises(ValueError, match="too narrow for 2 Metal2 tracks"):
        array(Transistor("lv_nmos", w=1_795, l=4_000, series=3))


def test_narrow_fingers_need_no_tracks_over_the_channel():
    assert array(Transistor("lv_nmos", w=300, l=130))


def test_one_line_per_unit_and_dummy():
    lines = array().spice_lines()
    assert len(lines) == 36
    assert not any("m=" in line for line in lines)
    names = [line.split()[0] for line in lines]
    assert len(set(names)) == len(names)


def test_dummies_tie_every_terminal_to_bulk():
    dummies = [line.split() for line in array().spice_lines() if line.startswith("Xdummy")]
    assert len(dummies) == 20
    for fields in dummies:
        assert fields[1:5] == ["VSS"] * 4


def test_active_units_connect_to_their_own_drain():
    for fields in (line.split() for line in array().spice_lines() if not line.startswith("Xdummy")):
        device = fields[0][1:fields[0].index("_")]
        assert fields[1:5] == [f"D{device}", "G", "S", "VSS"]


def test_series_units_have_their_own_inner_nodes():
    lines = array(Transistor("lv_nmos", w=2_000, l=4_000, series=2)).spice_lines()
    active = [line.split() for line in lines if not line.startswith("Xdummy")]
    inner = [node for fields in active for node in fields[1:5] if node not in ("DA", "DB", "DC", "DD", "G", "S",
                                                                                "VSS")]
    assert len(set(inner)) == 16
    assert all(inner.count(node) == 2 for node in inner)


def test_dummy_names_cannot_meet_device_names():
    lines = array(names=("dummy", "B"), units=2, rows=2).spice_lines()
    names = [line.split()[0] for line in lines]
    assert len(set(names)) == len(names)


@pytest.fixture(scope="module")
def pmos_cell(tmp_path_factory):
    device = Transistor("lv_pmos", w=2_000, l=1_000, fingers=2)
    cell = CommonCentroid(device, ("A", "B"), ("DA", "DB"), "G", "S", "W", units=4, rows=2).cell("quad")
    folder = tmp_path_factory.mktemp("quad")
    cell.write(folder)
    return folder


def test_pmos_array_shares_one_well(pmos_cell):
    layout = db.Layout()
    layout.read(str(pmos_cell / "gds" / "quad.gds"))
    well = db.Region(layout.top_cell().begin_shapes_rec(layout.find_layer(*kit.layer("NWell.drawing"))))
    assert well.merged().count() == 1


def test_pmos_array_passes_the_layout_check(pmos_cell):
    found = check(pmos_cell / "gds" / "quad.gds")
    assert len(found) == 1
    assert found[0].problems == []
    assert [(ring.kind, ring.net) for ring in found[0].rings] == [("ntap", "W")]
    assert len(found[0].rows) == 4


def test_pins_are_on_metal3_and_the_ring(pmos_cell):
    lef = (pmos_cell / "lef" / "quad.lef").read_text()
    for net in ("DA", "DB", "G", "S"):
        block = lef[lef.index(f"  PIN {net}"):lef.index(f"  END {net}")]
        assert "LAYER Metal3 ;" in block
    block = lef[lef.index("  PIN W"):lef.index("  END W")]
    assert "LAYER Metal1 ;" in block


def test_grid_marks_dummies_with_a_dot():
    assert DUMMY == "."
    assert all(set(row) == {DUMMY} for row in (array().grid[0], array().grid[-1]))


def pair_array(pattern, device=Transistor("lv_nmos", w=1_000, l=500), **changes):
    counts = tuple("".join(pattern).count(letter) for letter in "AB")
    return array(device, names=("A", "B"), units=counts, rows=len(pattern), pattern=pattern, **changes)


def pins_by_net(drawn):
    return {pin.net: pin for pin in drawn.pins}


def drawn_array(group):
    canvas = Canvas("array")
    return canvas, group.draw(canvas)


def cut_count(canvas, box):
    return (canvas.region("Via2.drawing") & db.Region(db.Box(box.left, box.bottom, box.right, box.top))).count()


@pytest.mark.parametrize("pattern", [(".AB.", "BAAB", ".BA."), (".AB", "BA."), ("..ABBA", "BAAB..")])
def test_dummies_at_row_ends_are_accepted(pattern):
    assert pair_array(pattern).pattern == pattern


@pytest.mark.parametrize("pattern, message", [
    (("A.BBA", "BA.AB"), "pattern row 'A.BBA' has a dummy between devices"),
    (("ABBA", "...."), r"pattern row '\.\.\.\.' has a dummy between devices or no device"),
    (("AB,A", "BAAB"), r"pattern holds ,, not only the letters AB and \. for a dummy"),
])
def test_misplaced_dummies_are_refused(pattern, message):
    with pytest.raises(ValueError, match=message):
        pair_array(pattern)


def test_explicit_pattern_need_not_fill_equal_rows():
    pattern = (".AB.", "BAAB", ".BA.")
    assert pair_array(pattern).pattern == pattern
    with pytest.raises(ValueError, match="8 units do not fill 3 equal rows"):
        array(names=("A", "B"), units=(4, 4), rows=3)


def test_pattern_dummies_are_netlisted_on_the_bulk():
    lines = pair_array((".AB.", "BAAB", ".BA."), dummies=False).spice_lines()
    dummies = [line.split() for line in lines if line.startswith("Xdummy")]
    assert [fields[0] for fields in dummies] == ["Xdummy_0_0", "Xdummy_0_3", "Xdummy_2_0", "Xdummy_2_3"]
    assert all(fields[1:5] == ["VSS"] * 4 for fields in dummies)
    assert len(lines) == 12


@pytest.mark.parametrize("pitch, accepted", [(595, False), (600, True), (602, False), (605, True), (1800, True)])
def test_track_pitch_limits(pitch, accepted):
    if accepted:
        assert array(track_pitch=pitch).track_pitch == pitch
    else:
        with pytest.raises(ValueError, match=f"track pitch {pitch} nm is under 600 nm or off the 5 nm grid"):
            array(track_pitch=pitch)


@pytest.mark.parametrize("pitch", [600.0, True, "600"])
def test_track_pitch_that_is_no_integer_is_refused(pitch):
    with pytest.raises(TypeError, match="is not an integer of nanometres"):
        array(track_pitch=pitch)


@pytest.mark.parametrize("pitch", [600, 1800])
def test_tracks_are_drawn_at_the_pitch(pitch):
    _, drawn = drawn_array(pair_array(("ABBA",), track_pitch=pitch))
    pins = pins_by_net(drawn)
    heights = [pins[net].box.center[1] for net in ("S", "DA", "DB")]
    assert heights[0] - heights[1] == pitch
    assert heights[1] - heights[2] == pitch


@pytest.mark.parametrize("pattern, left, right", [("ABBBAAB", "DA", "DB"), ("BAABBBA", "DB", "DA")])
def test_short_drain_tracks_run_to_the_nearer_side(pattern, left, right):
    canvas, drawn = drawn_array(pair_array((pattern,), short_tracks=True))
    pins = pins_by_net(drawn)
    middle = drawn.extent.center[0]
    assert pins[left].box.center[0] < middle < pins[right].box.center[0]
    assert {tap.net for tap in drawn.taps} == {"G", "S"}
    for tap in drawn.taps:
        assert tap.box.center[0] > middle > pins[tap.net].box.center[0]

    # each drain track stops at the farthest unit of its net, short of the other side's columns
    tracks = canvas.region("Metal2.drawing")
    for net, near_left in ((left, True), (right, False)):
        y = pins[net].box.center[1]
        (track,) = [p.bbox() for p in tracks.each() if p.bbox().bottom < y < p.bbox().top
                    and p.bbox().width() > 2_000]
        if near_left:
            assert track.left < pins[net].box.left
            assert track.right < min(tap.box.left for tap in drawn.taps)
        else:
            assert track.right > pins[net].box.right
            assert track.left > max(pins[other].box.right for other in ("G", "S"))


def test_full_tracks_reach_both_sides():
    _, drawn = drawn_array(pair_array(("ABBBAAB",)))
    pins = pins_by_net(drawn)
    middle = drawn.extent.center[0]
    assert {tap.net for tap in drawn.taps} == {"G", "S", "DA", "DB"}
    for tap in drawn.taps:
        assert pins[tap.net].box.center[0] < middle < tap.box.center[0]


@pytest.mark.parametrize("short_tracks, cuts", [(False, 3), (True, 2)])
def test_short_tracks_skip_a_row_without_the_net(short_tracks, cuts):
    canvas, drawn = drawn_array(pair_array(("AA", "BB", "AA"), short_tracks=short_tracks))
    assert cut_count(canvas, pins_by_net(drawn)["DA"].box) == cuts
    assert cut_count(canvas, pins_by_net(drawn)["S"].box) == 3


def test_pattern_dummies_pass_the_layout_check(tmp_path):
    cell = pair_array((".AB.", "BAAB", ".BA."), short_tracks=True).cell("dotted")
    cell.write(tmp_path)
    (found,) = check(tmp_path / "gds" / "dotted.gds")
    assert found.problems == []
    assert sum(gate.dummy for gate in found.gates) == 4 + 18
    assert [(ring.kind, ring.net) for ring in found.rings] == [("ptap", "VSS")]


class StandIn:
    def __init__(self):
        self.ties = []

    def tie(self, canvas, left=None, right=None):
        self.ties.append((left, right))


RING = GuardRing("ptap", "VSS", Box(0, 0, 10_000, 2_000))


@pytest.mark.parametrize("row, ties", [
    ("DAAD", [(0, None), None, None, (None, 10_000)]),
    ("DDAD", [(0, None), (0, None), None, (None, 10_000)]),
    ("DADD", [(0, None), None, (None, 10_000), (None, 10_000)]),
    ("AA", [None, None]),
    ("AD", [None, (None, 10_000)]),
])
def test_row_end_dummies_are_tied_to_the_nearer_ring_side(row, ties):
    units = tuple(StandIn() for _ in row)
    DeviceGroup.tie_row_ends(Canvas("row"), [letter == "D" for letter in row], units, RING)
    assert [unit.ties[0] if unit.ties else None for unit in units] == ties
    assert all(len(unit.ties) <= 1 for unit in units)


@pytest.mark.parametrize("row", ["DADAD", "ADA"])
def test_dummy_between_devices_is_refused(row):
    units = tuple(StandIn() for _ in row)
    with pytest.raises(ValueError, match="a dummy sits between devices of a row"):
        DeviceGroup.tie_row_ends(Canvas("row"), [letter == "D" for letter in row], units, RING)
    assert not any(unit.ties for unit in units)
