import math
import os
import subprocess
import sys

import pytest

from cases.bdrc_bench import PROJECT, diode_current, environment, pmos_parameters, standin_text
from sahmir import measure

sys.path.insert(0, str(PROJECT / "benches"))
import overload  # noqa: E402

BENCH = PROJECT / "benches" / "overload.py"
STEP = overload.STEP_AT
STOP = overload.STOP
TAU = 100e-9

# Iout follows VDD - Vout through a 100 ns RC, so it is zero with the output at VDD and reaches 10 uA after the step
RECOVERING = """et TS VSS VDD IOUT 1
rt TS T 1meg
ct T VSS 100f
bout VDD IOUT i = 10u * v(T) / 0.6"""


def recovering_standin(forward: float) -> str:
    text = standin_text(forward)
    line = next(line for line in text.splitlines() if line.startswith("bout "))
    return text.replace(line, RECOVERING)


def run_overload(folder, netlist, temp=27, **extra):
    variables = {**os.environ, "OMP_NUM_THREADS": "1", **environment(folder, netlist, temp), **extra}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=PROJECT, env=variables, capture_output=True,
                            text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


@pytest.fixture(scope="module")
def standin_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("overload")
    netlist = folder / "standin.spice"
    netlist.write_text(recovering_standin(0.8))
    temp = pmos_parameters()["trj"]
    return run_overload(folder, netlist, temp), temp


def test_recovery_of_the_stand_in_by_hand(standin_run):
    # the 1 ns edge starts the RC half a nanosecond late on average, and 1% of the final value is left after
    # tau ln 100
    (result, figures), _ = standin_run
    assert result.returncode == 0, result.stderr
    expected = (TAU * math.log(100) + overload.EDGE / 2) * 1e9
    assert figures["recovery_ns"] == pytest.approx(expected, rel=0.01)


def test_overload_well_current_follows_the_diode_equation(standin_run):
    (result, figures), temp = standin_run
    assert result.returncode == 0, result.stderr
    assert figures["well_na"] == pytest.approx(diode_current(2e-6, 0.8, temp) * 1e9, rel=0.05)


def line(points):
    return [t for t, _ in points], [i for _, i in points]


def test_a_band_left_twice_gives_the_last_exit():
    times, currents = line([(0, 0), (100e-9, 0), (200e-9, 10e-6), (300e-9, 10.5e-6), (400e-9, 10e-6),
                            (500e-9, 10e-6), (600e-9, 10.3e-6), (700e-9, 10e-6), (2.1e-6, 10e-6)])
    # the second excursion of 3% crosses the 1% band two thirds of the way back down
    assert measure.recovery(times, currents, 100e-9, 2.1e-6) == pytest.approx(600e-9 + 200e-9 / 3 - 100e-9)


@pytest.mark.parametrize("first, second", [(10.5e-6, 10.2e-6), (10.2e-6, 10.5e-6)])
def test_the_later_exit_wins_whichever_excursion_is_larger(first, second):
    times, currents = line([(0, 0), (100e-9, 0), (200e-9, first), (300e-9, 10e-6), (400e-9, second),
                            (500e-9, 10e-6), (2.1e-6, 10e-6)])
    excess = second / 10e-6 - 1
    share = (excess - 0.01) / excess
    assert measure.recovery(times, currents, 100e-9, 2.1e-6) == pytest.approx(400e-9 + share * 100e-9 - 100e-9)


@pytest.mark.parametrize("peak, inside", [(10.099e-6, True), (10.101e-6, False)])
def test_a_point_just_either_side_of_the_band(peak, inside):
    times, currents = line([(0, 0), (100e-9, 0), (110e-9, 10e-6), (800e-9, peak), (900e-9, 10e-6),
                            (2.1e-6, 10e-6)])
    found = measure.recovery(times, currents, 100e-9, 2.1e-6)
    if inside:
        assert found == pytest.approx(9.9e-9)
    else:
        assert 700e-9 < found < 800e-9


def test_a_run_that_stops_short_of_its_end_fails():
    times, currents = line([(0, 0), (100e-9, 0), (200e-9, 10e-6), (1e-6, 10e-6)])
    with pytest.raises(measure.MeasureError, match="before its stop time"):
        measure.recovery(times, currents, 100e-9, 2.1e-6)


def test_a_current_still_moving_at_the_end_fails():
    times, currents = line([(0, 0), (100e-9, 0), (1.9e-6, 9e-6), (2.1e-6, 10e-6)])
    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.recovery(times, currents, 100e-9, 2.1e-6)


def test_a_current_that_never_leaves_its_band_fails():
    times, currents = line([(0, 10e-6), (100e-9, 10e-6), (2.1e-6, 10e-6)])
    with pytest.raises(measure.MeasureError, match="never leaves"):
        measure.recovery(times, currents, 100e-9, 2.1e-6)


def test_a_last_exit_before_the_step_fails():
    times, currents = line([(0, 0), (50e-9, 10e-6), (100e-9, 10e-6), (2.1e-6, 10e-6)])
    with pytest.raises(measure.MeasureError, match="before the step"):
        measure.recovery(times, currents, 100e-9, 2.1e-6)


@pytest.mark.parametrize("times, currents, message", [
    ([0, 1e-6], [0, 1e-5], "2 times"),
    ([0, 1e-6, 2e-6], [0, 1e-5], "3 times and 2 values"),
    ([0, 2e-6, 1e-6], [0, 1e-5, 1e-5], "do not rise"),
    ([0, 1e-6, 2.1e-6], [0, math.nan, 1e-5], "not finite"),
])
def test_a_garbled_waveform_fails(times, currents, message):
    with pytest.raises(measure.MeasureError, match=message):
        measure.recovery(times, currents, 100e-9, 2.1e-6)


@pytest.mark.parametrize("text, message", [("0 1e-5\n1e-9\n", "1 columns, not 2"), ("0 1e-5\n1e-9 x\n", "not two numbers")])
def test_a_garbled_waveform_file_fails(tmp_path, text, message):
    path = tmp_path / "recovery.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError, match=message):
        overload.read_sweep(path)


def test_a_missing_waveform_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="missing"):
        overload.read_sweep(tmp_path / "recovery.txt")


def test_missing_environment_exits_two():
    variables = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=PROJECT, env=variables, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_HEADER" in result.stderr


def test_a_broken_netlist_exits_one(tmp_path):
    text = recovering_standin(0.8).replace("sg13_lv_pmos w=2u", "nosuchmodel w=2u")
    (tmp_path / "broken.spice").write_text(text)
    result, figures = run_overload(tmp_path, tmp_path / "broken.spice")
    assert result.returncode == 1
    assert figures == {}


@pytest.mark.parametrize("ibias, message", [("0.8u", "not a number"), ("-8e-07", "not a positive current")])
def test_a_garbled_bias_current_exits_one(tmp_path, ibias, message):
    (tmp_path / "standin.spice").write_text(recovering_standin(0.8))
    result, figures = run_overload(tmp_path, tmp_path / "standin.spice", SIGNOFF_IBIAS=ibias)
    assert result.returncode == 1
    assert message in result.stderr
    assert figures == {}


def test_the_deck_holds_the_output_at_vdd_before_the_step():
    text = overload.deck(PROJECT / "header.spice", PROJECT / "cell.spice", {"XW": "A"}, 1.2, 8e-7)
    assert "vout iout 0 pwl(0 1.2 1e-07 1.2 1.01e-07 0.6)" in text
    assert "ibias vbias_supply ibias 8e-07" in text
    assert text.index("\nop\n") < text.index("\ntran ")


def test_a_point_past_the_stop_time_is_not_judged():
    # the run goes on past its stop time and leaves the band there, which must not move the exit
    times, currents = line([(0, 0), (100e-9, 0), (300e-9, 10.2e-6), (500e-9, 10e-6), (2.1e-6, 10e-6),
                            (2.2e-6, 12e-6)])
    assert measure.recovery(times, currents, 100e-9, 2.1e-6) == pytest.approx(300e-9 + 100e-9 - 100e-9)


def test_a_last_point_outside_the_band_before_the_stop_time_is_not_settled():
    # the last point before the stop time is 10% off and the next one lies past it, so the band is left just
    # before the stop time, towards the value there
    times, currents = line([(0, 0), (100e-9, 0), (2.09e-6, 11e-6), (2.2e-6, 10e-6)])
    with pytest.raises(measure.MeasureError, match="has not settled"):
        measure.recovery(times, currents, 100e-9, 2.1e-6)


TAIL_TAU = 5e-6


def stepped(share: float, tau: float = TAIL_TAU) -> tuple[list[float], list[float]]:
    """Iout stepped at 100 ns towards 10 uA with 20 ns, held above it by a share that fades with tau, every 1 ns."""
    times = [k * 1e-9 for k in range(2101)]
    currents = [10e-6 * (1 - math.exp(-max(t - 100e-9, 0) / 20e-9)) * (1 + share * math.exp(-max(t - 100e-9, 0) / tau))
                for t in times]
    return times, currents


@pytest.mark.parametrize("share", [0.03, 0.015])
def test_a_slow_tail_is_refused(share):
    # before the guard these gave 187 ns and 201 ns, where the tail alone leaves 1% of the settled value at
    # tau ln(100 share), 5.5 us and 2.0 us after the step
    fading = [math.exp(-(t - 100e-9) / TAIL_TAU) for t in (1.68e-6, 2.1e-6)]
    moved = share * (fading[0] - fading[1]) / (0.01 * (1 + share * fading[1]))
    with pytest.raises(measure.MeasureError, match="has not settled") as refused:
        measure.recovery(*stepped(share), 100e-9, 2.1e-6)
    found = float(str(refused.value).split("moves by ")[1].split("%")[0])
    assert found == pytest.approx(100 * moved, abs=0.05)


def test_a_clean_exponential_is_measured():
    # 20 ns ln 100 from the step, within the 1 ns spacing of the points
    assert measure.recovery(*stepped(0), 100e-9, 2.1e-6) == pytest.approx(20e-9 * math.log(100), abs=0.5e-9)


@pytest.mark.parametrize("percent, refused", [(4.99, False), (5.01, True)])
def test_a_drift_just_inside_and_just_outside_the_share(percent, refused):
    # a rise of r over the last fifth, from 1.68 us to 2.1 us, ends at 10 uA + r, so r = 0.1 uA p / (100 - p / 100)
    rise = 0.1e-6 * percent / (100 - percent / 100)
    times, currents = line([(0, 0), (100e-9, 0), (200e-9, 10e-6), (1.68e-6, 10e-6), (2.1e-6, 10e-6 + rise)])
    if refused:
        with pytest.raises(measure.MeasureError, match="moves by 5.0% of its band"):
            measure.recovery(times, currents, 100e-9, 2.1e-6)
    else:
        # the band is around 10 uA + r, which the ramp reaches (99 ns)(1 + r / 10 uA) after the step
        assert measure.recovery(times, currents, 100e-9, 2.1e-6) == pytest.approx(99e-9 * (1 + rise / 10e-6))


@pytest.mark.parametrize("first, second", [(10.02e-6, 10.01e-6), (10.01e-6, 10.02e-6)])
def test_the_drift_is_the_widest_swing_whichever_comes_first(first, second):
    # 0.02 uA of swing over the window is 20% of the band around 10 uA, whether the larger excursion is first or last
    times, currents = line([(0, 0), (100e-9, 0), (200e-9, 10e-6), (1.7e-6, 10e-6), (1.8e-6, first), (1.9e-6, 10e-6),
                            (2.0e-6, second), (2.05e-6, 10e-6), (2.1e-6, 10e-6)])
    with pytest.raises(measure.MeasureError, match="moves by 20.0% of its band"):
        measure.recovery(times, currents, 100e-9, 2.1e-6)
