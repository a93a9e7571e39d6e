import math

import pytest

from cases.bdrc_bench import PROJECT, run_deck
from cases.enable_bench import (ENABLE_NS, ENDS_AT_ZERO, LEAKAGE, RAMP, TAIL_TAU_NS, TWICE, bump, cell, exponential,
                                garbled, pwl, tail, well)
from sahmir import ngspice

BENCH = PROJECT / "benches" / "enable.sp"
FIGURES = ["settle_ns", "iin_well_max_v"]


def run(folder, standin):
    return ngspice.values(run_deck(BENCH, folder, standin), FIGURES)


def printed(text):
    return [match.group(1) for match in map(ngspice.VALUE.match, text.splitlines()) if match]


def fails_without_figures(folder, standin):
    with pytest.raises(ngspice.SimulationError):
        run(folder, standin)
    assert printed((folder / "run.log").read_text()) == []


def test_settling_of_an_exponential_by_hand(tmp_path):
    # 20 ns from the EN crossing to within 1% of 10 uA is 20 ns ln 100
    text = run_deck(BENCH, tmp_path, cell(exponential(20)))
    assert printed(text) == FIGURES
    assert ngspice.values(text, FIGURES)["settle_ns"] == pytest.approx(20 * math.log(100), abs=1e-3)


@pytest.mark.parametrize("height, settle_ns", [
    (0.0099, 199.5 - ENABLE_NS),
    (0.0101, 540 - 20 * 0.01 / 0.0101 - ENABLE_NS),
])
def test_bump_just_inside_and_just_outside_the_band(tmp_path, height, settle_ns):
    # the ramp enters the band at 199.5 ns, and the falling side of a 1.01% bump is back inside at 540 ns - 20 ns / 1.01
    assert run(tmp_path, cell(bump(height)))["settle_ns"] == pytest.approx(settle_ns, abs=1e-3)


def test_band_left_twice_counts_the_last_exit(tmp_path):
    # the dip to 2% below 10 uA at 1020 ns is back inside the band at 1030 ns
    assert run(tmp_path, cell(TWICE))["settle_ns"] == pytest.approx(1030 - ENABLE_NS, abs=1e-3)


@pytest.mark.parametrize("peak", [0.399, 0.401])
def test_iin_well_peak_on_either_side_of_the_limit(tmp_path, peak):
    found = run(tmp_path, cell(exponential(20), well(peak)))["iin_well_max_v"]
    assert found == pytest.approx(peak, abs=1e-6)
    assert (found < 0.40) == (peak < 0.40)


def test_without_the_cell_fails(tmp_path):
    fails_without_figures(tmp_path, cell(exponential(20)).replace(".subckt bdrc", ".subckt other"))


def test_iout_that_carries_no_current_fails(tmp_path):
    fails_without_figures(tmp_path, cell())


def test_final_iout_of_zero_fails(tmp_path):
    fails_without_figures(tmp_path, cell(ENDS_AT_ZERO))


def test_final_iout_not_a_number_fails(tmp_path):
    # acos(2) is not a number, and ngspice stops the transient on it
    fails_without_figures(tmp_path, cell(garbled("1u * acos(2)")))


def test_iout_that_never_enters_the_band_fails(tmp_path):
    # 10 uA from the start is inside the band before the EN crossing and never crosses it after
    fails_without_figures(tmp_path, cell(pwl((0, 10))))


def test_final_iout_divided_by_zero_fails(tmp_path):
    # ngspice adds 1e-32 to the divisor of a B-source, so 1u/0 is a finite 1e26 A, which the drift guard refuses
    fails_without_figures(tmp_path, cell(garbled("1u / 0")))


@pytest.mark.xfail(strict=True, reason="the bench sets no floor under the final Iout, so a leakage of picoamperes "
                                       "that steps at EN settles into its own 1% band")
def test_mirror_that_only_leaks_fails(tmp_path):
    fails_without_figures(tmp_path, cell(LEAKAGE))


def refusal(text):
    return [line for line in text.splitlines() if line.startswith("enable refused:")]


@pytest.mark.parametrize("share", [0.03, 0.015])
def test_slow_tail_is_refused(tmp_path, share):
    # the tail moves Iout by share (e^-(2400 - t0)/tau - e^-(3000 - t0)/tau) over the window, against 1% of Iout at 3 us
    fading = [math.exp(-(ns - ENABLE_NS) / TAIL_TAU_NS) for ns in (2400, 3000)]
    moved = 100 * share * (fading[0] - fading[1]) / (0.01 * (1 + share * fading[1]))
    fails_without_figures(tmp_path, cell(tail(share)))
    lines = refusal((tmp_path / "run.log").read_text())
    assert len(lines) == 1
    assert float(lines[0].split("moves by ")[1].split("%")[0]) == pytest.approx(moved, rel=1e-3)


def test_clean_exponential_holds_still_over_the_last_fifth(tmp_path):
    text = run_deck(BENCH, tmp_path, cell(exponential(100)))
    assert refusal(text) == []
    assert ngspice.values(text, FIGURES)["settle_ns"] == pytest.approx(100 * math.log(100), abs=1e-2)


@pytest.mark.parametrize("rise, refused", [(0.0050, False), (0.0051, True)])
def test_drift_just_inside_and_just_outside_the_share(tmp_path, rise, refused):
    # a rise of r uA over the last fifth ends at 10 uA + r, 100 r / (0.1 + 0.01 r) percent of the band: 4.9975%
    # and 5.0974%; ngspice reads a PWL value to six digits, so r has few
    percent = 100 * rise / (0.01 * (10 + rise))
    standin = cell(pwl(*RAMP, (2400, 10), (3000, 10 + rise)))
    if refused:
        fails_without_figures(tmp_path, standin)
        found = refusal((tmp_path / "run.log").read_text())[0].split("moves by ")[1].split("%")[0]
        assert float(found) == pytest.approx(percent, abs=1e-3)
    else:
        # the band is around 10 uA + r, which the ramp reaches 99 ns (1 + r / 10) after the EN crossing
        assert run(tmp_path, standin)["settle_ns"] == pytest.approx(99 * (1 + rise / 10), abs=1e-3)
