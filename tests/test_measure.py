import math

import pytest

from sahmir import measure
from sahmir.measure import MeasureError

VDD = 1.2
NETLIST = """* generated
.subckt bdrc VDD VSS IIN IOUT IBIAS EN
XM2 X VG VDD IIN sg13_lv_pmos w=9.24u
+ l=4u ng=2
XM5 Y VG VDD IIN sg13_lv_pmos w=9.24u l=4u ng=2
XM1 IOUT VG X a sg13_lv_pmos w=1u l=0.5u ng=1
XM4 IIN VG Y B sg13_lv_pmos w=1u l=0.5u ng=1
XM3 A VG VDD X sg13_lv_pmos w=1u l=10u ng=1
XM6 B VG VDD Y sg13_lv_pmos w=1u l=10u ng=1
XMR VG VG VDD VDD sg13_lv_pmos w=1u l=4u ng=1
XS1 B EN S1 VSS sg13_lv_nmos w=2u l=2u ng=1
.ends bdrc
"""


def flat_then_fall(knee: float, slope: float = 0.0, step: float = 0.005):
    """10 uA with a slope, falling linearly to zero over 0.1 V from the knee."""
    volts = [round(k * step, 6) for k in range(int(round(VDD / step)) + 1)]
    currents = []
    for v in volts:
        line = 10e-6 - slope * (v - 0.3)
        currents.append(line * (1 - max(0.0, v - knee) / 0.1))
    return volts, currents


def test_drop_of_a_linear_fall():
    # 99% of the line is reached 1 mV past the knee, so the drop is VDD - knee - 1 mV
    volts, currents = flat_then_fall(0.9)
    assert measure.output_drop(volts, currents, VDD) == pytest.approx(VDD - 0.901, abs=1e-6)


def test_drop_follows_the_sloped_line():
    volts, currents = flat_then_fall(0.9, slope=1e-7)
    assert measure.output_drop(volts, currents, VDD) == pytest.approx(VDD - 0.901, abs=1e-6)


def test_drop_just_either_side_of_the_fraction():
    # a step to 99.01% of the line never crosses, and a step to 98.99% crosses inside its interval
    volts = [0.0, 0.3, 0.6, 0.9, 1.2]
    with pytest.raises(MeasureError, match="never falls"):
        measure.output_drop(volts, [10e-6, 10e-6, 10e-6, 10e-6, 9.901e-6], VDD)
    drop = measure.output_drop(volts, [10e-6, 10e-6, 10e-6, 10e-6, 9.899e-6], VDD)
    assert drop == pytest.approx(VDD - (0.9 + 0.3 * 0.1e-6 / 0.101e-6), abs=1e-9)


def test_first_dip_above_the_flat_region_sets_the_drop():
    volts, currents = flat_then_fall(1.0)
    dipped = list(currents)
    dipped[volts.index(0.8)] = 9.8e-6
    drop = measure.output_drop(volts, dipped, VDD)
    assert drop == pytest.approx(VDD - (0.795 + 0.005 * 0.1e-6 / 0.2e-6), abs=1e-9)
    assert measure.output_drop(list(reversed(volts)), list(reversed(dipped)), VDD) == pytest.approx(drop)


def test_drop_refuses_a_sweep_that_starts_below_the_line():
    # the first point at or above 0.6 V is 0.62 V, where Iout has already fallen
    volts = [0.0, 0.3, 0.59, 0.62, 1.2]
    currents = [10e-6, 10e-6, 10e-6, 5e-6, 1e-6]
    with pytest.raises(MeasureError, match="already below"):
        measure.output_drop(volts, currents, VDD)


@pytest.mark.parametrize("volts, currents, message", [
    ([], [], "0 voltages"),
    ([0.0, 0.6, 1.2], [1e-5, 1e-5], "3 voltages and 2"),
    ([0.0, 0.6, 1.2], [1e-5, math.nan, 1e-5], "not finite"),
    ([0.0, 0.6, 0.6, 1.2], [1e-5] * 4, "repeats"),
    ([0.4, 0.7, 1.2], [1e-5] * 3, "does not span"),
    ([0.0, 0.3, 0.6], [1e-5] * 3, "does not span"),
    ([0.0, 0.6, 1.2], [-1e-5] * 3, "not a sourced current"),
])
def test_drop_refuses_a_garbled_sweep(volts, currents, message):
    with pytest.raises(MeasureError, match=message):
        measure.output_drop(volts, currents, VDD)


def test_chord_of_a_known_slope():
    # 1e-7 A/V over 0.3 V is a fall of 30 nA, so the chord is 10 MOhm
    volts, currents = flat_then_fall(1.1, slope=1e-7)
    assert measure.chord_rout(volts, currents) == pytest.approx(10e6, rel=1e-9)


def test_chord_between_grid_points():
    volts = [0.0, 0.25, 0.35, 0.55, 0.65, 1.2]
    currents = [10e-6 - 2e-7 * v for v in volts]
    assert measure.chord_rout(volts, currents) == pytest.approx(5e6, rel=1e-9)


def test_chord_of_a_rising_current_is_negative():
    volts, currents = flat_then_fall(1.1, slope=-1e-7)
    assert measure.chord_rout(volts, currents) == pytest.approx(-10e6, rel=1e-9)


def test_chord_refuses_no_fall():
    volts, currents = flat_then_fall(1.1)
    with pytest.raises(MeasureError, match="no resistance"):
        measure.chord_rout(volts, currents)


def test_ratio_error_keeps_its_sign():
    assert measure.ratio_error(10.1e-6, 10e-6) == pytest.approx(1.0)
    assert measure.ratio_error(9.9e-6, 10e-6) == pytest.approx(-1.0)
    with pytest.raises(MeasureError):
        measure.ratio_error(math.nan, 10e-6)
    with pytest.raises(MeasureError):
        measure.ratio_error(10e-6, 0.0)


def test_signal_wells_are_found_by_bulk():
    found = measure.signal_well_devices(NETLIST, "bdrc", ("IIN", "A", "B", "X", "Y"))
    assert found == {"XM2": "IIN", "XM5": "IIN", "XM1": "A", "XM4": "B", "XM3": "X", "XM6": "Y"}


def test_signal_wells_read_the_pieces_of_an_extracted_net():
    text = (".subckt bdrc VDD IIN\n"
            "X1 VDD__label0xt3 vg__a_3078t13 x__w_526t4 IIN__label2xt1 sg13_lv_pmos w=2.52u l=4u\n"
            "X7 IOUT__label3xt1 vg__a_3078t21 x__w_526t2 a__w_4016t1 sg13_lv_pmos w=4.06u l=0.25u\n"
            "X9 IIN__label2xt2 vg__a_3078t12 y__w_13646t0 ab__w_1t0 sg13_lv_pmos w=4.68u l=0.25u\n"
            ".ends bdrc\n")
    assert measure.signal_well_devices(text, "bdrc", ("IIN", "A")) == {"X1": "IIN", "X7": "A"}


def test_signal_wells_read_a_continued_line():
    found = measure.signal_well_devices(NETLIST, "bdrc", ("IIN",))
    assert "XM2" in found


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace(".subckt bdrc", ".subckt other"), "no subcircuit bdrc"),
    (lambda text: text.replace("XM4 IIN VG Y B", "XM4 IIN VG Y VDD"), "bulk on B"),
    (lambda text: text.replace("XM3 A VG VDD X sg13", "XM3 A VG VDD sg13"), "four nodes"),
])
def test_signal_wells_refuse_a_netlist_without_them(edit, message):
    with pytest.raises(MeasureError, match=message):
        measure.signal_well_devices(edit(NETLIST), "bdrc", ("IIN", "A", "B", "X", "Y"))


def test_devices_outside_the_cell_are_not_counted():
    text = NETLIST + ".subckt spare A\nXP A A A A sg13_lv_pmos w=1u l=1u\n.ends spare\n"
    assert "XP" not in measure.signal_well_devices(text, "bdrc", ("A",))


@pytest.mark.parametrize("currents", [{"a": 3e-9, "b": -1e-9}, {"b": -1e-9, "a": 3e-9}])
def test_well_sum_takes_magnitudes_in_any_order(currents):
    assert measure.well_sum(currents) == pytest.approx(4e-9)


@pytest.mark.parametrize("currents, message", [({}, "no well current"), ({"a": math.nan}, "nan"),
                                               ({"a": "1e-9"}, "'1e-9'")])
def test_well_sum_refuses_missing_or_garbled(currents, message):
    with pytest.raises(MeasureError, match=message):
        measure.well_sum(currents)


def test_vector_names_refuse_odd_instances():
    assert measure.vector_name("XM2") == "@n.xdut.xm2.nsg13_lv_pmos[ibe]"
    with pytest.raises(MeasureError):
        measure.vector_name("XM2;quit")


@pytest.mark.parametrize("vdd", [float("nan"), float("inf"), 0.0, -1.2, True, "1.2"])
def test_drop_refuses_a_supply_that_is_not_a_positive_voltage(vdd):
    volts, currents = flat_then_fall(0.9)
    with pytest.raises(MeasureError, match="not a positive voltage"):
        measure.output_drop(volts, currents, vdd)


def test_well_sum_refuses_a_boolean():
    with pytest.raises(MeasureError, match="True"):
        measure.well_sum({"XM2": 1e-9, "XM1": True})


@pytest.mark.parametrize("held, expected", [(2.99e-7, 2.99), (3.01e-7, 3.01)])
def test_regulation_just_either_side_of_three(held, expected):
    assert measure.regulation(1e-7, held) == pytest.approx(expected, rel=1e-12)


def test_regulation_takes_closed_over_held_resistance():
    # the loop lowers the output conductance, so closed and held swapped give the reciprocal
    assert measure.regulation(1e-8, 4e-8) == pytest.approx(4.0)
    assert measure.regulation(4e-8, 1e-8) == pytest.approx(0.25)


@pytest.mark.parametrize("closed, held", [(0.0, 1e-7), (1e-7, -1e-7), (float("nan"), 1e-7), (1e-7, float("inf")),
                                          (None, 1e-7), (1e-7, True)])
def test_regulation_refuses_a_missing_or_garbled_conductance(closed, held):
    with pytest.raises(MeasureError, match="not a finite positive value"):
        measure.regulation(closed, held)


def test_held_node_is_the_bulk_of_the_cascode():
    assert measure.held_node(NETLIST, "bdrc", "IOUT") == "a"


def test_held_node_reads_the_pieces_of_an_extracted_net():
    text = (".subckt bdrc VDD IOUT\n"
            "X23 IOUT__label3xt0 vg__a_1t1 x__w_526t1 a__w_4016t1 sg13_lv_pmos w=4.06u l=0.25u\n"
            "X98 x__w_526t2 vg__a_1t2 IOUT__label3xt0 a__w_4016t1 sg13_lv_pmos w=4.06u l=0.25u\n"
            "X7 IOUTX vg__a_1t2 x__w_526t2 b__w_1t1 sg13_lv_pmos w=4.06u l=0.25u\n"
            ".ends bdrc\n")
    assert measure.held_node(text, "bdrc", "IOUT") == "a__w_4016t1"


def test_held_node_passes_over_a_device_on_the_port_whose_bulk_is_a_port():
    text = NETLIST.replace(".ends bdrc", "XMC a a IOUT VDD sg13_lv_pmos w=2u l=0.5u ng=1\n.ends bdrc")
    assert measure.held_node(text, "bdrc", "IOUT") == "a"


def test_held_node_passes_over_a_supply_piece_of_an_extracted_net():
    text = (".subckt bdrc VDD IOUT\n"
            "X23 IOUT__label3xt0 vg__a_1t1 x__w_526t1 a__w_4016t1 sg13_lv_pmos w=4.06u l=0.25u\n"
            "X5 a__w_4016t1 a__w_4016t1 IOUT__label3xt0 VDD__w_9t1 sg13_lv_pmos w=2u l=0.5u\n"
            ".ends bdrc\n")
    assert measure.held_node(text, "bdrc", "IOUT") == "a__w_4016t1"


@pytest.mark.parametrize("edit, message", [
    (lambda text: text.replace("XM1 IOUT VG X a", "XM1 OUT VG X a"), "bulks none"),
    (lambda text: text.replace("XM1 IOUT VG X a", "XM1 IOUT VG X VDD"), "bulks none"),
    (lambda text: text.replace(".ends bdrc", "XM7 IOUT VG X B sg13_lv_pmos w=1u l=0.5u ng=1\n.ends bdrc"),
     "bulks B, a"),
    (lambda text: text.replace("IIN IOUT IBIAS", "IIN IBIAS"), "no port IOUT"),
    (lambda text: text.replace(".subckt bdrc", ".subckt other"), "no subcircuit bdrc"),
    (lambda text: text.replace(".ends bdrc\n", ""), "has no .ends"),
])
def test_held_node_refuses_a_netlist_without_one(edit, message):
    with pytest.raises(MeasureError, match=message):
        measure.held_node(edit(NETLIST), "bdrc", "IOUT")


def test_a_line_goes_before_the_ends_of_the_cell():
    text = "* top\n.subckt other A\nR1 A 0 1\n.ends other\n" + NETLIST
    added = measure.add_to_cell(text, "bdrc", "chold a VDD 1e-30").splitlines()
    assert added[added.index(".ends bdrc") - 1] == "chold a VDD 1e-30"
    assert added[added.index(".ends other") - 1] == "R1 A 0 1"
    assert "XM2 X VG VDD IIN sg13_lv_pmos w=9.24u l=4u ng=2".split() in [line.split() for line in added]


@pytest.mark.parametrize("text, expected", [(None, 1e-6), ("8e-07", 8e-7), ("1.2e-06", 1.2e-6)])
def test_bias_current_takes_the_run_value_or_the_nominal_one(text, expected):
    assert measure.bias_current(text, 1e-6) == pytest.approx(expected)


@pytest.mark.parametrize("text, message", [("", "not a number"), ("0.8u", "not a number"), ("0", "positive"),
                                           ("-1e-6", "positive"), ("inf", "positive")])
def test_bias_current_refuses_a_garbled_value(text, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.bias_current(text, 1e-6)


AROUND = ([0.595, 0.6, 0.605], [10.01e-6, 10e-6, 9.99e-6])


@pytest.mark.parametrize("share", [0.99e-4, -0.99e-4])
def test_an_operating_point_just_inside_the_bound_agrees_with_the_sweep(share):
    measure.agrees_with_sweep(10e-6 * (1 + share), *AROUND, 0.6, 1e-4)


@pytest.mark.parametrize("share", [1.01e-4, -1.01e-4])
def test_an_operating_point_just_outside_the_bound_is_refused_with_both_values(share):
    value = 10e-6 * (1 + share)
    with pytest.raises(measure.MeasureError, match=f"Iout {value:.10g} A and the sweep 1e-05 A at 0.6 V"):
        measure.agrees_with_sweep(value, *AROUND, 0.6, 1e-4)


@pytest.mark.parametrize("value, volts, currents, message", [
    (10e-6, [0.595, 0.605], [10.01e-6, 9.99e-6], "0 points at 0.6 V"),
    (10e-6, [0.6, 0.6 + 1e-10], [10e-6, 10e-6], "2 points at 0.6 V"),
    (float("nan"), *AROUND, "operating point gives Iout nan"),
    (10e-6, [0.595, 0.6, 0.605], [10.01e-6, float("nan"), 9.99e-6], "sweep gives Iout nan"),
    (0.0, [0.595, 0.6, 0.605], [0.0, 0.0, 0.0], "sweep gives Iout 0.0"),
])
def test_agreement_refuses_a_sweep_without_the_point_or_a_garbled_value(value, volts, currents, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.agrees_with_sweep(value, volts, currents, 0.6, 1e-4)
