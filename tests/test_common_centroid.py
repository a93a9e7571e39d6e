from fractions import Fraction
from string import ascii_uppercase

import klayout.db as db
import pytest

from sahmir import kit
from sahmir.checks import check
from sahmir.primitives import CommonCentroid, Transistor
from sahmir.primitives.common_centroid import DUMMY, centroid, centroid_pattern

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
