import ast
import math
from dataclasses import replace
from pathlib import Path

import pytest

from cases.bdrc_bench import PROJECT, TOP, dc_out, header, run_dc_out
from sahmir import measure, ngspice
from sahmir.blocks.bdrc import Bdrc
from sahmir.sizing import corners
from sahmir.sizing import bdrc as sizing
from sahmir.sizing.bdrc import (CAP_STEPS, GAIN_BUDGET, IIN, POWERDOWN_ROW, SETTLING_BUDGET, Line,
                                powerdown_lines, report, well_cap)

ROUT_TOLERANCE = 0.25
CHORD_TOLERANCE = 0.02
AC_POINTS = [0.3 + 0.025 * k for k in range(13)]

OPERATING_POINT = """bdrc operating point at 0.6 V
.include {header}
.include {netlist}
{top}
.control
op
print v(xdut.x) v(xdut.y) v(xdut.a) v(xdut.b)
print @n.xdut.xm3.nsg13_lv_pmos[gmb] @n.xdut.xm3.nsg13_lv_pmos[gds]
print {sink_gds}
print {switches}
print {wells}
.endc
.end
"""

SMALL_SIGNAL = """bdrc small-signal output conductance
.include {header}
.include {netlist}
{top}
.control
{runs}
.endc
.end
"""

SWEEP = """bdrc output sweep
.include {header}
.include {netlist}
{top}
.control
dc vout 0 1.2 5m
wrdata sweep.txt i(vout)
.endc
.end
"""

POWERDOWN = """bdrc supply current in power-down
.include {header}
.include {netlist}
vdd vdd 0 1.2
vss vss 0 0
ven en 0 0
iin iin 0 0
ibias ibias 0 0
vout iout 0 0.6
xdut vdd vss iin iout ibias en bdrc
.control
op
let ipd = -i(vdd)
print ipd
.endc
.end
"""

SINKS = [f"xib2_{unit}" for unit in range(1, sizing.AMPLIFIER_UNITS + 1)]
SWITCHES = ["xs2_1", "xs2_2"]
HAND_CORNERS = {"tt": ("tt", 27), "ss_hot": ("ss", 125)}


@pytest.fixture(scope="module")
def analysis(tmp_path_factory):
    return sizing.run(tmp_path_factory.mktemp("sizing"))


@pytest.fixture(scope="module")
def netlist(analysis, tmp_path_factory):
    path = tmp_path_factory.mktemp("netlist") / "bdrc.spice"
    path.write_text(Bdrc(analysis.sizing).schematic().spice())
    return path


def operating_point(folder, netlist, process, temp):
    sink = [f"@n.xdut.{name}.nsg13_lv_nmos[gds]" for name in SINKS]
    switches = [f"@n.xdut.{name}.nsg13_lv_nmos[{quantity}]" for name in SWITCHES for quantity in ("gm", "gmb", "gds")]
    wells = [measure.vector_name(name) for name in ("xm2", "xm5", "xm1", "xm4")]
    deck = OPERATING_POINT.format(header=header(folder, process, temp), netlist=netlist, top=TOP,
                                  sink_gds=" ".join(sink), switches=" ".join(switches), wells=" ".join(wells))
    names = ["v(xdut.x)", "v(xdut.y)", "v(xdut.a)", "v(xdut.b)", "@n.xdut.xm3.nsg13_lv_pmos[gmb]",
             "@n.xdut.xm3.nsg13_lv_pmos[gds]", *sink, *switches, *wells]
    found = ngspice.values(ngspice.run(deck, folder), names)

    # the IB2 leg as the sizing takes it, the parallel sinks cascoded by the two units of their switch
    leg = sizing.cascoded(1 / sum(found[n] for n in sink),
                          [tuple(found[n] for n in switches[k:k + 3]) for k in (0, 3)])
    return {
        "x": found["v(xdut.x)"], "y": found["v(xdut.y)"], "a": found["v(xdut.a)"], "b": found["v(xdut.b)"],
        "a3": found[names[4]] / (found[names[5]] + 1 / leg),
        "gmb3": found[names[4]],
        "iin_well": found[wells[0]] + found[wells[1]], "a_well": found[wells[2]], "b_well": found[wells[3]],
    }


def small_signal(folder, netlist, points):
    runs = []
    for index, volts in enumerate(points):
        runs += [f"alter vout dc = {volts}", "ac lin 1 1 1", f"let conductance{index} = -real(i(vout))",
                 f"print conductance{index}"]
    deck = SMALL_SIGNAL.format(header=header(folder), netlist=netlist, top=TOP,
                               runs="\n".join(runs))
    found = ngspice.values(ngspice.run(deck, folder), [f"conductance{k}" for k in range(len(points))])
    return [found[f"conductance{k}"] for k in range(len(points))]


@pytest.fixture(scope="module")
def typical(netlist, tmp_path_factory):
    return operating_point(tmp_path_factory.mktemp("tt"), netlist, "tt", 27)


@pytest.fixture(scope="module")
def hot(netlist, tmp_path_factory):
    return operating_point(tmp_path_factory.mktemp("ff_hot"), netlist, "ff", 125)


@pytest.fixture(scope="module")
def conductances(netlist, tmp_path_factory):
    return small_signal(tmp_path_factory.mktemp("ac"), netlist, AC_POINTS)


@pytest.fixture(scope="module")
def bench(netlist, tmp_path_factory):
    """The dc_out bench on the sized schematic at tt and at ss_hot."""
    found = {}
    for name, (process, temp) in HAND_CORNERS.items():
        done, found[name] = run_dc_out(tmp_path_factory.mktemp(f"dc_out_{name}"), netlist, temp, process)
        assert done.returncode == 0, done.stderr
    return found


def test_a3_from_operating_points_agrees_with_the_schematic(analysis, typical):
    assert analysis.a3 > 1
    assert analysis.a3 == pytest.approx(typical["a3"], rel=ROUT_TOLERANCE)


@pytest.mark.parametrize("corner", sorted(HAND_CORNERS))
def test_hand_rout_agrees_with_the_small_signal_run(analysis, bench, corner):
    # the tolerance is a quarter, so a factor of two in any term of the expression shows
    assert analysis.impedance[corner].rout / 1e6 == pytest.approx(bench[corner]["rout_ac_mohm"], rel=ROUT_TOLERANCE)


@pytest.mark.parametrize("corner", sorted(HAND_CORNERS))
def test_hand_regulation_agrees_with_the_bench(analysis, bench, corner):
    assert analysis.impedance[corner].regulation == pytest.approx(bench[corner]["regulation"], rel=ROUT_TOLERANCE)


def test_bench_rout_agrees_with_a_plain_small_signal_run(bench, conductances):
    assert bench["tt"]["rout_ac_mohm"] == pytest.approx(1 / conductances[-1] / 1e6, rel=1e-4)


def test_regulation_holds_by_hand_where_the_loop_faded(analysis):
    for name, impedance in analysis.impedance.items():
        assert impedance.regulation >= sizing.REGULATION_ROW, name
    lines = {line.name: line for line in analysis.lines}
    for name in sizing.HOT:
        assert lines[f"M3 headroom at {name}, VSD3 - VDsat3"].met


def test_the_sizing_imports_nothing_of_the_blocks():
    # the block's netlist comes from the sizing, so an import the other way would close a circle
    tree = ast.parse(Path(sizing.__file__).read_text())
    modules = [node.module or "" for node in ast.walk(tree) if isinstance(node, ast.ImportFrom)]
    modules += [alias.name for node in ast.walk(tree) if isinstance(node, ast.Import) for alias in node.names]
    assert not [module for module in modules if "blocks" in module]


def test_chord_agrees_with_the_integrated_small_signal_conductance(netlist, conductances, tmp_path):
    # Simpson's rule over 25 mV steps of the conductance gives the fall of Iout from 0.3 V to 0.6 V
    step = AC_POINTS[1] - AC_POINTS[0]
    weights = [1] + [4 if k % 2 else 2 for k in range(1, len(AC_POINTS) - 1)] + [1]
    fall = step / 3 * sum(w * g for w, g in zip(weights, conductances))
    deck = SWEEP.format(header=header(tmp_path), netlist=netlist, top=TOP)
    ngspice.run(deck, tmp_path)
    volts, currents = zip(*(map(float, line.split()) for line in (tmp_path / "sweep.txt").read_text().splitlines()))
    chord = measure.chord_rout(list(volts), list(currents))
    assert chord == pytest.approx(0.3 / fall, rel=CHORD_TOLERANCE)


def test_every_mismatch_term_is_printed(analysis):
    text = report(analysis)
    assert len(analysis.mismatch) == 7
    for name, value in analysis.mismatch.items():
        assert f"{name:<30} {value:.4f} %" in text
    three_sigma = 3 * math.sqrt(sum(v ** 2 for v in analysis.mismatch.values()))
    line = next(line for line in analysis.lines if line.name == "mismatch, three sigma")
    assert line.value == pytest.approx(three_sigma)
    assert line.text() in text


@pytest.mark.parametrize("value, state", [(2.3999, "met"), (2.4001, "UNMET by 0.0001 %")])
def test_a_budget_line_prints_its_shortfall(value, state):
    assert f"at most 2.4  {state}" in Line("mismatch, three sigma", value, 2.4, "%").text()


def test_a_equals_b_at_the_test_point(analysis, typical):
    # X against Y reaches Iout through the Early voltage of M2, inside its line of the gain budget
    early = analysis.points["M2"].early
    assert abs(typical["x"] - typical["y"]) / early * 100 <= GAIN_BUDGET["x_against_y"]
    assert abs(typical["a"] - typical["b"]) < 0.01


def test_well_forward_bias_is_capped(analysis, hot):
    cap = analysis.well_cap
    assert 0 < cap
    for well, source in (("a", "x"), ("b", "y")):
        assert hot[source] - hot[well] <= cap

    # the well-diode line of the gain budget from the schematic's own currents at ff_hot
    early = analysis.points["M2"].early
    share = (abs(hot["iin_well"]) / IIN + abs(hot["a_well"] - hot["b_well"]) / hot["gmb3"] / early) * 100
    assert share <= GAIN_BUDGET["well_diodes"]


@pytest.mark.parametrize("terms, budget, cap", [
    ([0.1, 0.5, 0.9, 1.2] + [2.0] * 37, 0.9, CAP_STEPS[2]),
    ([0.1, 0.5, 0.9, 1.2] + [2.0] * 37, 0.8999, CAP_STEPS[1]),
    ([1.2] * 41, 1.0, math.nan),
])
def test_well_cap_stops_at_the_budget(terms, budget, cap):
    found = well_cap(terms, budget)
    assert found == cap or (math.isnan(cap) and math.isnan(found))


def test_settling_time_constants_fit_the_budget(analysis):
    # finding 3: the gate line, the A, B and IIN wells and the output, each listed in the report
    text = report(analysis)
    assert set(analysis.settling) == {"gate line", "A well", "B well", "IIN well", "output"}
    for name, value in analysis.settling.items():
        assert 0 < value < SETTLING_BUDGET
        assert f"settling, {name}" in text
    assert sum(analysis.settling.values()) <= SETTLING_BUDGET


def test_output_time_constant_by_hand(analysis):
    assert analysis.settling["output"] == pytest.approx(200e-15 * 60e3)


def test_powerdown_lines_fit_the_row_at_ff_hot(analysis):
    # finding 4: subthreshold, junction and gate tunnelling lines from the power-down node voltages
    lines = {line.name: line for line in analysis.lines}
    for name in ("subthreshold", "junction", "gate tunnelling", "total"):
        line = lines[f"power-down at ff_hot, {name}"]
        assert line.text() in report(analysis)
    total = lines["power-down at ff_hot, total"]
    assert total.met, total.text()
    assert total.value == pytest.approx(sum(powerdown_lines(analysis.powerdown).values()) * 1e9)
    assert total.value <= POWERDOWN_ROW * 1e9


def test_powerdown_total_agrees_with_the_schematic(analysis, netlist, tmp_path):
    # the hand lines add up what leaves the nets held at VDD, the run reads the supply itself
    deck = POWERDOWN.format(header=header(tmp_path, "ff", 125), netlist=netlist)
    supply = ngspice.values(ngspice.run(deck, tmp_path), ["ipd"])["ipd"]
    assert sum(powerdown_lines(analysis.powerdown).values()) == pytest.approx(supply, rel=0.1)


def test_input_drop_at_low_bias_by_hand_agrees_with_the_bench(analysis, netlist, tmp_path):
    # the review saw 0.43 V at tt on the first sizing, so the two must agree far inside a factor of 2
    bench = (PROJECT / "benches" / "dc_in.sp").read_text()
    title, body = bench.replace(".param ibias=1u", f".param ibias={sizing.LOW_BIAS:g}").split("\n", 1)
    deck = f"{title}\n.include {header(tmp_path)}\n.include {netlist}\n{body}"
    simulated = ngspice.values(ngspice.run(deck, tmp_path), ["drop_v"])["drop_v"]
    assert analysis.low_bias_forward == pytest.approx(simulated, rel=0.05)


OVERLOAD = """bdrc operating point with the output at VDD
.include {header}
.include {netlist}
{top}
.control
op
print v(xdut.a) @n.xdut.xmc.nsg13_lv_pmos[ids]
.endc
.end
"""


def test_clamp_current_by_hand_agrees_with_the_schematic(analysis, netlist, tmp_path):
    # A sits where the clamp, M3 and IB2, all three saturated, balance, so a 1% difference in the sink moves it by
    # some 60 mV, and the A well's forward bias is held to 0.1 V while the clamp's current is held to 10%
    top = dc_out.wiring(output="dc 1.2")
    deck = OVERLOAD.format(header=header(tmp_path), netlist=netlist, top=top)
    found = ngspice.values(ngspice.run(deck, tmp_path), ["v(xdut.a)", "@n.xdut.xmc.nsg13_lv_pmos[ids]"])
    node, current = analysis.clamp
    assert sizing.VDD - node == pytest.approx(sizing.VDD - found["v(xdut.a)"], abs=0.1)
    assert current == pytest.approx(found["@n.xdut.xmc.nsg13_lv_pmos[ids]"], rel=0.1)


def test_the_clamp_keeps_a_within_the_input_drop_of_x_at_tt(analysis):
    node, current = analysis.clamp
    assert sizing.VDD - node <= 0.40
    assert current > 0


def test_shunt_leakage_is_a_gain_error_line(analysis):
    assert 0 < analysis.gain["shunt_leakage"] <= GAIN_BUDGET["shunt_leakage"]


def test_powerdown_voltages_refuse_a_net_that_is_not_held(analysis, tmp_path):
    # without the pull-up only the replica's diode holds VG, a threshold below VDD
    parts = {name: part for name, part in analysis.sizing.parts.items() if name != "MU"}
    floating = replace(analysis.sizing, parts=parts)
    with pytest.raises(sizing.SizingError, match="VG sits at"):
        sizing.powerdown_voltages(floating, corners()["ff_hot"], tmp_path)


def test_powerdown_terms_refuse_a_missing_node_voltage(analysis):
    with pytest.raises(KeyError):
        sizing.powerdown_terms(analysis.sizing, None, {"VDD": 1.2})
