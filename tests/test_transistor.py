import dataclasses

import pytest

from sahmir.primitives import Transistor
from sahmir.primitives.transistor import TRACK_PITCH_MIN, tracks


def device(**changes):
    fields = {"kind": "lv_pmos", "w": 1000, "l": 130, **changes}
    return Transistor(**fields)


@pytest.mark.parametrize("changes, message", [
    ({"l": 120}, r"^l 120 nm is under .* 130 nm"),
    ({"l": 125}, r"^l 125 nm is under .* 130 nm"),
    ({"l": 10_005}, r"^l 10005 nm is over .* 10000 nm"),
    ({"l": 10_010}, r"^l 10010 nm is over .* 10000 nm"),
    ({"w": 145}, r"^finger width 145 nm .* under .* 150 nm"),
    ({"w": 10_005}, r"^finger width 10005 nm .* over .* 10000 nm"),
    ({"w": 10_010}, r"^finger width 10010 nm .* over .* 10000 nm"),
    ({"w": 20_010, "fingers": 2}, r"^finger width 10005 nm .* over .* 10000 nm"),
    ({"w": 295}, r"^finger width 295 nm is under 300 nm and no multiple of 10 nm"),
    ({"w": 310, "fingers": 2}, r"^finger width 155 nm is under 300 nm and no multiple of 10 nm"),
    ({"fingers": 0}, r"^fingers 0 is under 1"),
    ({"series": 0}, r"^series 0 is under 1"),
    ({"kind": "resistor"}, r"^kind 'resistor' is unknown; use one of lv_pmos, lv_nmos"),
    ({"w": 1002}, r"^w 1002 nm is off the 5 nm grid"),
    ({"l": 132}, r"^l 132 nm is off the 5 nm grid"),
    ({"w": 305, "fingers": 2}, r"^w 305 nm over 2 fingers gives a finger off the 5 nm grid"),
])
def test_refused(changes, message):
    with pytest.raises(ValueError, match=message):
        device(**changes)


@pytest.mark.parametrize("changes", [
    {"l": 130},
    {"l": 10_000},
    {"w": 150},
    {"w": 290},
    {"w": 10_000},
    {"w": 20_000, "fingers": 2},
    {"w": 300, "fingers": 2},
    {"kind": "lv_nmos", "series": 3},
])
def test_accepted(changes):
    assert device(**changes)


@pytest.mark.parametrize("changes, message", [
    ({"w": 1000.0}, r"^w 1000.0 is not an integer"),
    ({"l": "130"}, r"^l '130' is not an integer"),
    ({"fingers": True}, r"^fingers True is not an integer"),
    ({"series": 2.0}, r"^series 2.0 is not an integer"),
])
def test_non_integer_refused(changes, message):
    with pytest.raises(TypeError, match=message):
        device(**changes)


def test_frozen():
    transistor = device()
    with pytest.raises(dataclasses.FrozenInstanceError):
        transistor.w = 2000


def test_model_and_finger_width():
    transistor = device(kind="lv_nmos", w=4000, fingers=4)
    assert transistor.model == "sg13_lv_nmos"
    assert transistor.finger_width == 1000
    assert not transistor.is_pmos


def test_spice_line():
    lines = device(w=1500, l=500, fingers=3).spice_lines("XM1", "D", "G", "S", "B")
    assert lines == ["XM1 D G S B sg13_lv_pmos w=1.5u l=0.5u ng=3"]


def test_series_spice_lines_chain_source_to_drain():
    lines = device(series=3).spice_lines("XM1", "D", "G", "S", "B")
    terminals = [line.split()[:5] for line in lines]
    assert terminals == [
        ["XM1_1", "XM1_n1", "G", "S", "B"],
        ["XM1_2", "XM1_n2", "G", "XM1_n1", "B"],
        ["XM1_3", "D", "G", "XM1_n2", "B"],
    ]


def test_tracks_need_a_pitch_each_and_one_spare():
    assert tracks(3 * TRACK_PITCH_MIN, 2) == [TRACK_PITCH_MIN, 2 * TRACK_PITCH_MIN]
    with pytest.raises(ValueError, match="too narrow for 2 Metal2 tracks"):
        tracks(3 * TRACK_PITCH_MIN - 5, 2)


def test_cell_of_a_narrow_device_is_refused():
    with pytest.raises(ValueError, match="finger width 1000 nm is too narrow"):
        device(w=1000).cell("narrow")


def test_cell_ports():
    cell = device(kind="lv_nmos", w=2000).cell("single")
    assert cell.ports == ("D", "G", "S", "B")
    assert sorted(pin.net for pin in cell.pins) == ["B", "D", "G", "S"]
    assert cell.lines == ["XM1 D G S B sg13_lv_nmos w=2u l=0.13u ng=1"]


def test_pmos_cell_has_one_top_cell():
    cell = device(w=2000).cell("single")
    assert [top.name for top in cell.canvas.layout.top_cells()] == ["single"]


def metal2_islands(cell):
    return len(list(cell.canvas.region("Metal2.drawing").each()))


@pytest.mark.parametrize("series, joins", [(1, 0), (2, 1), (3, 2), (4, 2)])
def test_series_joins_take_separate_tracks(series, joins):
    unit = device(kind="lv_nmos", w=6000, l=1000, fingers=2, series=series)
    assert unit.series_track_count == joins
    cell = unit.cell("chain")

    # source, drain and one island per join, none merged with another
    assert metal2_islands(cell) == 2 + (series - 1)
