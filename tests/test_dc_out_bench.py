import math
import os
import subprocess
import sys
from pathlib import Path

import pytest

from cases.bdrc_bench import (PROJECT, dc_out, diode_current, loop_standin, pmos_parameters,
                              run_dc_out, standin_text)
from sahmir import measure, ngspice
from sahmir.study.netlist import resize

BENCH = PROJECT / "benches" / "dc_out.py"


def standin(folder, forward, width=2):
    path = folder / "standin.spice"
    path.write_text(standin_text(forward, width))
    return path


@pytest.fixture(scope="module")
def trj_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    temp = pmos_parameters()["trj"]
    return run_dc_out(folder, standin(folder, 0.8), temp), temp


def test_well_current_follows_the_diode_equation(trj_run):
    # at 0.8 V of forward bias the ideal term is within about 2% of all that PSP adds up, and the IIN well
    # at 0.1 V adds under a picoampere
    (result, figures), temp = trj_run
    assert result.returncode == 0, result.stderr
    expected = diode_current(2e-6, 0.8, temp) * 1e9
    assert figures["well_na"] == pytest.approx(expected, rel=0.05)


def test_standin_figures_by_hand(trj_run):
    # Iout is 10.1 uA (1 - exp(-(VDD - Vout) / 50 mV)), so 99% of the flat line is reached 50 mV ln 100 below
    # VDD, Iout at 0.6 V is 1% high, and rload draws 1 uA while IBIAS comes from its own supply
    (result, figures), _ = trj_run
    assert figures["drop_v"] == pytest.approx(0.05 * math.log(100), abs=1e-3)
    fall = 10.1e-6 * (math.exp(-0.6 / 0.05) - math.exp(-0.9 / 0.05))
    assert figures["rout_mohm"] == pytest.approx(0.3 / fall / 1e6, rel=0.01)
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["ratio_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["bias_ua"] == pytest.approx(1.0, abs=1e-3)


def test_the_bench_sees_every_forward_well(tmp_path):
    # the same stand-in at 0.75 V carries several times less, so a bench that missed A would read near zero
    result, figures = run_dc_out(tmp_path, standin(tmp_path, 0.75), pmos_parameters()["trj"])
    assert result.returncode == 0, result.stderr
    assert figures["well_na"] > 100


def test_missing_environment_exits_two(tmp_path):
    variables = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=PROJECT, env=variables, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_HEADER" in result.stderr


def test_a_broken_netlist_exits_one(tmp_path):
    path = standin(tmp_path, 0.8).read_text().replace("sg13_lv_pmos w=2u", "nosuchmodel w=2u")
    (tmp_path / "broken.spice").write_text(path)
    result, figures = run_dc_out(tmp_path, tmp_path / "broken.spice")
    assert result.returncode == 1
    assert figures == {}


def test_a_netlist_without_a_signal_well_exits_one(tmp_path):
    text = standin(tmp_path, 0.8).read_text().replace("XW_B VDD VDD VDD B", "XW_B VDD VDD VDD VDD")
    (tmp_path / "nowell.spice").write_text(text)
    result, figures = run_dc_out(tmp_path, tmp_path / "nowell.spice")
    assert result.returncode == 1
    assert "bulk on B" in result.stderr


@pytest.mark.parametrize("text, message", [("0 1e-5\n0.005\n", "1 columns, not 2"), ("0 1e-5\n0.005 x\n", "not two numbers")])
def test_a_garbled_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(dc_out.measure.MeasureError, match=message):
        dc_out.read_sweep(path)


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(dc_out.measure.MeasureError, match="missing"):
        dc_out.read_sweep(tmp_path / "sweep.txt")


def test_the_deck_lets_a_sweep_iterate_beyond_the_default_at_its_first_point():
    text = dc_out.deck(Path("header.spice"), Path("bdrc.spice"), {})
    options = [line for line in text.splitlines() if line.startswith(".options")]
    assert options == [f".options reltol=1e-6 itl2={dc_out.SWEEP_ITERATIONS} gminfactor={dc_out.GMIN_DIVISOR}"]
    assert dc_out.SWEEP_ITERATIONS > 50


def test_the_deck_steps_gmin_more_gently_than_the_default():
    assert 1 < dc_out.GMIN_DIVISOR < 10


def halves(folder, upper, lower):
    (folder / dc_out.UPPER).write_text("".join(f" {v!r}  {i!r}\n" for v, i in upper))
    (folder / dc_out.LOWER).write_text("".join(f" {v!r}  {i!r}\n" for v, i in lower))


def test_the_halves_of_the_sweep_join_in_rising_vout(tmp_path):
    halves(tmp_path, [(0.6, 1.0e-05), (0.9, 0.99e-05), (1.2, 0.9e-05)],
           [(0.6, 1.0e-05), (0.3, 1.001e-05), (-3.6203678944e-15, 1.1e-05)])
    volts, currents = dc_out.joined_sweep(tmp_path)
    assert volts == [0.0, 0.3, 0.6, 0.9, 1.2] and currents == [1.1e-05, 1.001e-05, 1.0e-05, 0.99e-05, 0.9e-05]
    assert str(volts[0]) == "0.0"
    assert dc_out.read_sweep(tmp_path / "sweep.txt") == (volts, currents)


@pytest.mark.parametrize("apart, agrees", [(0.99e-4, True), (1.01e-4, False)])
def test_halves_that_disagree_at_0_6_v_fail(tmp_path, apart, agrees):
    halves(tmp_path, [(0.6, 1.0e-05 * (1 + apart)), (1.2, 0.9e-05)], [(0.6, 1.0e-05), (0.0, 1.1e-05)])
    if agrees:
        dc_out.joined_sweep(tmp_path)
    else:
        with pytest.raises(dc_out.measure.MeasureError, match="apart by more than"):
            dc_out.joined_sweep(tmp_path)


@pytest.mark.parametrize("upper, lower, message", [
    ([(0.605, 1.0e-05), (1.2, 0.9e-05)], [(0.6, 1.0e-05), (0.0, 1.1e-05)], "does not begin at 0.6 V"),
    ([(0.6, 1.0e-05), (1.2, 0.9e-05)], [(0.0, 1.1e-05), (0.6, 1.0e-05)], "does not begin at 0.6 V"),
    ([], [(0.6, 1.0e-05), (0.0, 1.1e-05)], "does not begin at 0.6 V"),
])
def test_a_half_that_does_not_begin_at_0_6_v_fails(tmp_path, upper, lower, message):
    halves(tmp_path, upper, lower)
    with pytest.raises(dc_out.measure.MeasureError, match=message):
        dc_out.joined_sweep(tmp_path)


def test_a_missing_or_garbled_half_fails_and_writes_no_sweep(tmp_path):
    (tmp_path / dc_out.UPPER).write_text("0.6 1e-5\n1.2 0.9e-5\n")
    with pytest.raises(dc_out.measure.MeasureError, match="missing"):
        dc_out.joined_sweep(tmp_path)
    (tmp_path / dc_out.LOWER).write_text("0.6 1e-5\n0 x\n")
    with pytest.raises(dc_out.measure.MeasureError, match="not two numbers"):
        dc_out.joined_sweep(tmp_path)
    assert not (tmp_path / "sweep.txt").exists()


@pytest.mark.parametrize("regulation", [2.99, 3.01])
def test_regulation_just_either_side_of_three(tmp_path, regulation):
    # the stand-in's conductances with the well held and with the loop closed are chosen for the regulation
    text, closed = loop_standin(0.3, regulation)
    (tmp_path / "loop.spice").write_text(text)
    result, figures = run_dc_out(tmp_path, tmp_path / "loop.spice")
    assert result.returncode == 0, result.stderr
    assert figures["regulation"] == pytest.approx(regulation, rel=1e-3)
    assert figures["rout_ac_mohm"] == pytest.approx(closed / 1e6, rel=1e-3)


def test_the_held_copy_adds_one_capacitor_inside_the_cell():
    text = standin_text(0.3)
    copy = dc_out.held_copy("* top\n" + text)
    assert copy.splitlines()[-2] == f"{dc_out.HOLD} AH VDD 1e-30"
    assert [line for line in copy.splitlines() if line not in text.splitlines()] == ["* top", f"{dc_out.HOLD} AH VDD 1e-30"]


FOUND = "iout_a = 9.999938558e-06\nsupply_a = 1.4e-05\nconductance_closed = 2e-08\nconductance_held = 8e-08\n"


def test_figures_read_both_conductances():
    volts = [0.005 * k for k in range(241)]
    currents = [10e-6 * (1 - math.exp(-(1.2 - v) / 0.05)) for v in volts]
    figures = dc_out.figures(FOUND + "@n.xdut.xw.nsg13_lv_pmos[ibe] = 1e-12\n", volts, currents, {"XW": "A"}, 1.2)
    assert figures["regulation"] == pytest.approx(4.0)
    assert figures["rout_ac_mohm"] == pytest.approx(50.0)


@pytest.mark.parametrize("text, error, message", [
    (FOUND.replace("conductance_held = 8e-08\n", ""), ngspice.SimulationError, "conductance_held"),
    (FOUND.replace("conductance_held = 8e-08", "conductance_held = 8e-O8"), ngspice.SimulationError, "not a number"),
    (FOUND.replace("conductance_closed = 2e-08", "conductance_closed = -2e-08"), measure.MeasureError, "positive"),
])
def test_figures_refuse_a_missing_or_garbled_small_signal_result(text, error, message):
    volts = [0.005 * k for k in range(241)]
    currents = [10e-6 * (1 - math.exp(-(1.2 - v) / 0.05)) for v in volts]
    with pytest.raises(error, match=message):
        dc_out.figures(text + "@n.xdut.xw.nsg13_lv_pmos[ibe] = 1e-12\n", volts, currents, {"XW": "A"}, 1.2)


def test_figures_refuse_an_operating_point_that_is_not_the_sweep_at_0_6_v():
    volts = [0.005 * k for k in range(241)]
    currents = [10e-6 * (1 - math.exp(-(1.2 - v) / 0.05)) for v in volts]
    text = FOUND.replace("iout_a = 9.999938558e-06", "iout_a = 1.01e-05")
    with pytest.raises(measure.MeasureError, match="1.01e-05 A and the sweep 9.99993"):
        dc_out.figures(text + "@n.xdut.xw.nsg13_lv_pmos[ibe] = 1e-12\n", volts, currents, {"XW": "A"}, 1.2)


def test_a_netlist_without_a_held_well_exits_one(tmp_path):
    text = standin_text(0.8).replace("XW_HOLD IOUT IOUT IOUT AH", "XW_HOLD VDD VDD VDD AH")
    (tmp_path / "nohold.spice").write_text(text)
    result, figures = run_dc_out(tmp_path, tmp_path / "nohold.spice")
    assert result.returncode == 1
    assert "on IOUT have bulks none" in result.stderr


@pytest.mark.xfail(strict=True, reason="with M3 at 0.15 um by 10 um the loop has little gain, yet A falls to "
                   "0.092 V at tt on the schematic, where the junctions of M1 carry 731 nA from X into the A well "
                   "and tie A to X, so the figure reads 3.28")
def test_regulation_is_below_three_without_an_amplifier(tmp_path):
    netlist = tmp_path / "bdrc.spice"
    netlist.write_text(resize((PROJECT / "netlist" / "bdrc.spice").read_text(), "M3",
                              {"w": "0.15u", "l": "10u", "ng": "1"}))
    result, figures = run_dc_out(tmp_path, netlist)
    assert result.returncode == 0, result.stderr
    assert figures["regulation"] < 3


@pytest.mark.parametrize("vdd", ["nan", "0", "-1.2"])
def test_a_supply_that_is_not_a_positive_voltage_exits_one(tmp_path, vdd):
    result, figures = run_dc_out(tmp_path, standin(tmp_path, 0.8), SIGNOFF_VDD=vdd)
    assert result.returncode == 1
    assert "not a positive voltage" in result.stderr
    assert "drop_v" not in figures


@pytest.mark.parametrize("ibias, message", [("0.8u", "not a number"), ("0", "not a positive current"),
                                            ("nan", "not a positive current")])
def test_a_garbled_bias_current_exits_one(tmp_path, ibias, message):
    result, figures = run_dc_out(tmp_path, standin(tmp_path, 0.8), SIGNOFF_IBIAS=ibias)
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}


@pytest.mark.parametrize("ibias, printed", [(8e-7, "8e-07"), (1.2e-6, "1.2e-06")])
def test_the_deck_carries_the_bias_current_of_the_run(ibias, printed):
    text = dc_out.deck(PROJECT / "header.spice", PROJECT / "cell.spice", {"XW": "A"}, ibias)
    assert f"ibias vbias_supply ibias {printed}\n" in text
