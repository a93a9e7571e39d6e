import re
from pathlib import Path
from types import SimpleNamespace

import pytest

from sahmir.sizing.bdrc import SIGNAL_WELLS, Impedance, Targets
from sahmir.study.report import (attempts, bias_range, crossings, extracted_corners, extracted_crossings,
                                 extracted_junctions, extracted_mismatch, extracted_netlist, extracted_transfer,
                                 introduction, operating_window, overload_clamp, smallest_m3, sweep, table,
                                 transfer_range, worst)
from sahmir.study.runs import NEGATIVE, POINTS, REFUSED, VDD, Corner, Limit, StudyError
from sahmir.study.study import (BIAS_ATTEMPTS, BIAS_LEVELS, CI_SAMPLES, CLAMP_CASES, CROSSINGS, DESIGN, DIODE_CLAMP,
                                EXTRACTED, LANDED_CLAMP,
                                JUNCTIONS, LEVELS, SAMPLES, TRANSFER_LEVELS, Attempt, Results, Variant, job_name,
                                level_name, transfer_cases, window_cases)

DROP = Limit("output_drop", "drop_v", "V", upper=0.4)
ROUT = Limit("rout", "rout_mohm", "MOhm", lower=2.0)
GAIN = Limit("gain_error", "gain_error_pct", "%", upper=3.0)
MISMATCH = Limit("mismatch", "ratio_error_pct", "%", upper=3.0, statistic="3sigma")
WELL = Limit("well_current", "well_na", "nA", upper=100)
REGULATION = Limit("regulation", "regulation", "", lower=3.0, own=True)
TRANSFER = Limit("transfer", "transfer_error_pct", "%", upper=3.0, stretch=True, own=True)
LIMITS = {row.figure: row for row in (DROP, ROUT, GAIN, MISMATCH, WELL, REGULATION)}
CORNERS = {"tt": Corner("tt", "tt", 27), "ss_hot": Corner("ss_hot", "ss", 125, "wcs", "wcs")}
FIRST = Attempt("first_sizing", "the first sizing", Targets(well_xy=0.25, well_ab=0.15, sink_width=500))
BUILT = Attempt(DESIGN, "the design as built", Targets())


def dc(**figures) -> dict[str, float]:
    """dc_out figures that meet every row, with the given ones in their place."""
    return {"drop_v": 0.2, "rout_mohm": 5.0, "gain_error_pct": 1.0, "ratio_error_pct": 0.0, "well_na": 10.0,
            "bias_ua": 3.0, "regulation": 4.0, "rout_ac_mohm": 6.0, **figures}


def study(figures: dict[str, dict[str, float]], names: list[str], analysis=None,
          attempted: tuple[Attempt, ...] = (FIRST, BUILT)) -> Results:
    titles = {DESIGN: "as built", FIRST.name: FIRST.title}
    cases = {name: Variant(name, titles.get(name, name.replace("_", " ")), "") for name in names}
    return Results(Path("bdrc.spice"), "0" * 12, cases, CORNERS, LIMITS, TRANSFER, attempted, figures, analysis,
                   commit="0123456789ab", date="2026-01-01 00:00 UTC")


def hand(held: dict[str, float]):
    """A sizing analysis that holds only its output resistance with node A held, in MOhm by corner."""
    return SimpleNamespace(impedance={name: Impedance(10 * value * 1e6, value * 1e6, 5.0, 5.0)
                                      for name, value in held.items()})


def smallest(rout: dict[str, tuple[float, float]], gain: dict[str, float] | None = None,
             regulation: dict[str, float] | None = None, narrow: dict[str, float] | None = None,
             held: dict[str, float] | None = None) -> Results:
    """A study of two corners, with Rout as built, with the smallest M3 and with the narrow M3 at each corner."""
    gain, regulation, narrow = gain or {}, regulation or {}, narrow or {}
    figures = {}
    for corner, (built, small) in rout.items():
        figures[job_name(DESIGN, corner, "dc_out")] = dc(rout_mohm=built)
        figures[job_name("m3_smallest", corner, "dc_out")] = dc(rout_mohm=small, gain_error_pct=gain.get(corner, 1.0),
                                                                regulation=regulation.get(corner, 1.0))
        figures[job_name("m3_narrow", corner, "dc_out")] = dc(rout_mohm=narrow.get(corner, 9.0), regulation=2.0)
    for case in (DESIGN, "m3_smallest", "m3_narrow"):
        figures[job_name(case, "tt", "op")] = {"a3": 10.0, "a": 0.6 if case == DESIGN else 0.25}
    return study(figures, [DESIGN, "m3_smallest", "m3_narrow"], hand(held or {"tt": 8.0, "ss_hot": 7.0}))


def flat(parts: list[str]) -> list[str]:
    return [" ".join(part.split()) for part in parts]


def closing(results: Results, start: str) -> str:
    """The paragraph of a section that begins with the given words, on one line."""
    found = [part for part in flat(smallest_m3(results)) if part.startswith(start)]
    assert len(found) == 1
    return found[0]


def summary(results: Results) -> str:
    return closing(results, "As built, Rout is lowest")


def rows_of(parts: list[str], header: str) -> dict[str, str]:
    """The rows of the one table whose header line holds the given words, by their first word."""
    found = [part for part in parts if part.startswith("=") and header in part.splitlines()[1]]
    assert len(found) == 1
    lines = found[0].splitlines()[3:-1]
    return {line.split()[0]: line for line in lines}


@pytest.mark.parametrize("values, expected", [
    ({"tt": 5.0, "ss_hot": 4.0}, "ss_hot"),
    ({"tt": 4.0, "ss_hot": 5.0}, "tt"),
])
def test_the_least_or_greatest_by_the_sense_of_the_row_in_both_orders(values, expected):
    assert worst(ROUT, values) == (expected, 4.0)
    greatest = next(name for name in values if name != expected)
    assert worst(DROP, values) == (greatest, 5.0)
    with pytest.raises(StudyError, match="no value of rout_mohm"):
        worst(ROUT, {})


@pytest.mark.parametrize("rout, built, small", [
    ({"tt": (5.0, 4.0), "ss_hot": (8.0, 3.0)}, "tt with 5 MOhm", "ss_hot with 3 MOhm"),
    ({"tt": (8.0, 3.0), "ss_hot": (5.0, 4.0)}, "ss_hot with 5 MOhm", "tt with 3 MOhm"),
])
def test_least_rout_and_its_corner_in_both_orders(rout, built, small):
    text = summary(smallest(rout))
    assert f"As built, Rout is lowest at {built}, 2.5 times the limit" in text
    assert f"With the smallest M3, Rout is lowest at {small}," in text


def test_rout_just_past_the_limit_counts_at_one_corner():
    text = summary(smallest({"tt": (2.001, 1.999), "ss_hot": (1.999, 2.001)}))
    assert "As built, Rout is lowest at ss_hot with 2 MOhm" in text
    assert "the rout row is met at 1 of 2 corners. With the smallest M3" in text
    assert "With the smallest M3, Rout is lowest at tt with 2 MOhm, the rout row is met at 1 of 2 corners" in text


def test_rout_and_regulation_states_in_the_corner_table():
    results = smallest({"tt": (2.001, 1.999), "ss_hot": (1.999, 2.001)}, regulation={"tt": 3.001, "ss_hot": 2.999})
    rows = rows_of(smallest_m3(results), "Rout as built")
    assert re.search(r"\b2 +met +2 +unmet +3 +met\b", rows["tt"])
    assert re.search(r"\b2 +unmet +2 +met +3 +unmet\b", rows["ss_hot"])


def test_gain_error_just_past_the_limit_is_missed_at_one_corner():
    text = summary(smallest({"tt": (5.0, 5.0), "ss_hot": (5.0, 5.0)}, {"tt": 2.999, "ss_hot": 3.001}))
    assert "and the gain error row is missed at 1 of 2." in text


@pytest.mark.parametrize("narrow, corner", [({"tt": 9.0, "ss_hot": 6.0}, "ss_hot"), ({"tt": 6.0, "ss_hot": 9.0}, "tt")])
def test_the_narrow_m3_at_its_least_rout_in_both_orders(narrow, corner):
    results = smallest({"tt": (5.0, 4.0), "ss_hot": (8.0, 3.0)}, narrow=narrow)
    assert f"With M3 at 0.15 um by 10 um, Rout is lowest at {corner} with 6 MOhm" in summary(results)
    fault = [line for line in smallest_m3(results)[-2].splitlines() if line.startswith("the M3 of")]
    assert re.match(rf"the M3 of 0.15 um by 10 um +6 +{corner} +met", fault[0])


@pytest.mark.parametrize("held, corner", [({"tt": 8.0, "ss_hot": 7.0}, "ss_hot"), ({"tt": 7.0, "ss_hot": 8.0}, "tt")])
def test_the_hand_rout_with_a3_at_zero_at_its_least_in_both_orders(held, corner):
    results = smallest({"tt": (50.0, 40.0), "ss_hot": (50.0, 30.0)}, narrow={"tt": 20.0, "ss_hot": 20.0}, held=held)
    fault = [line for line in smallest_m3(results)[-2].splitlines() if line.startswith("the hand Rout")]
    assert re.match(rf"the hand Rout with A3 = 0 +7 +{corner} +met +sizing analysis, as built, tt and ss_hot",
                    fault[0])
    text = " ".join(smallest_m3(results)[-1].split())
    assert text.startswith(f"None of the three takes Rout below the row. The least is 7 MOhm, 3.5 times the limit, "
                           f"from the hand Rout with A3 = 0 at {corner}.")
    given = " and ".join(f"{value:g} MOhm at {name}" for name, value in held.items())
    assert " ".join(smallest_m3(results)[-3].split()).endswith(f"at its least over tt and ss_hot, where it gives "
                                                               f"{given}.")


def test_an_attempt_below_the_rout_row_is_named():
    results = smallest({"tt": (5.0, 4.0), "ss_hot": (8.0, 3.0)}, narrow={"tt": 9.0, "ss_hot": 1.5})
    text = " ".join(smallest_m3(results)[-1].split())
    assert text.startswith("The M3 of 0.15 um by 10 um (1.5 MOhm at ss_hot) takes Rout below the row")
    fault = [line for line in smallest_m3(results)[-2].splitlines() if line.startswith("the M3 of")]
    assert re.match(r"the M3 of 0.15 um by 10 um +1.5 +ss_hot +unmet", fault[0])


@pytest.mark.parametrize("regulation, expected", [
    ({"tt": 1.0, "ss_hot": 2.999}, "misses the regulation row at every corner, with a regulation of 1 at tt to 3 "
                                   "at ss_hot."),
    ({"tt": 2.999, "ss_hot": 1.0}, "misses the regulation row at every corner, with a regulation of 1 at ss_hot to 3 "
                                   "at tt."),
    ({"tt": 1.0, "ss_hot": 3.001}, "misses the regulation row at 1 of 2 corners, tt, and meets it at the others, up "
                                   "to 3 at ss_hot."),
    ({"tt": 3.001, "ss_hot": 3.5}, "meets the regulation row at every corner, its least regulation 3 at tt."),
])
def test_whether_the_smallest_m3_misses_the_regulation_row_at_every_corner(regulation, expected):
    results = smallest({"tt": (5.0, 4.0), "ss_hot": (8.0, 3.0)}, regulation=regulation)
    assert " ".join(smallest_m3(results)[-1].split()).endswith(f"The smallest M3 {expected}")


def test_a_missing_run_or_analysis_is_refused():
    results = smallest({"tt": (5.0, 4.0), "ss_hot": (8.0, 3.0)})
    del results.figures[job_name("m3_smallest", "ss_hot", "dc_out")]
    with pytest.raises(StudyError, match="m3_smallest_ss_hot_dc_out"):
        smallest_m3(results)
    results = smallest({"tt": (5.0, 4.0), "ss_hot": (8.0, 3.0)})
    results.analysis = None
    with pytest.raises(StudyError, match="no sizing analysis"):
        smallest_m3(results)


def test_the_crossings_show_the_regulation_against_its_own_row():
    figures = {job_name(DESIGN, corner.name, "dc_out"): dc(regulation=3.5) for corner in CROSSINGS}
    figures[job_name(DESIGN, "sf_hot", "dc_out")] = dc(regulation=2.999)
    section = crossings(study(figures, [DESIGN]))
    assert re.search(r"^regulation +regulation +at least 3 +own, binding$", section[2], re.M)
    rows = rows_of(section, "crossing")
    assert re.search(r" 3.5 met +dc_out", rows["sf_cold"])
    assert re.search(r" 3 unmet +dc_out", rows["sf_hot"])
    assert " ".join(section[-1].split()) == "The crossings miss regulation at sf_hot."


def spread_of(three_sigma: float) -> list[float]:
    """Thirty samples about a zero mean whose sample deviation is a third of the given value."""
    step = three_sigma / 3 * ((CI_SAMPLES - 1) / CI_SAMPLES) ** 0.5
    return [step if seed % 2 else -step for seed in range(1, CI_SAMPLES + 1)]


def attempted(per_corner: dict[str, dict[str, dict[str, float]]], sigma: dict[str, float] | None = None) -> Results:
    """Two attempts at two corners, each corner's figures given by attempt, and the three sigma of each one's
    samples."""
    sigma = sigma or {}
    figures = {}
    for name in (FIRST.name, DESIGN):
        for corner in CORNERS:
            figures[job_name(name, corner, "dc_out")] = dc(**per_corner.get(name, {}).get(corner, {}))
        for seed, value in enumerate(spread_of(sigma.get(name, 2.0)), 1):
            figures[job_name(name, "tt", "dc_out", seed)] = dc(ratio_error_pct=value)
    return study(figures, [DESIGN, FIRST.name])


def attempt_cells(results: Results, title: str) -> list[str]:
    section = attempts(results)
    lines = [line for line in section[2].splitlines() if line.startswith(title)]
    assert len(lines) == 1
    return re.split(r"\s{2,}", lines[0])


@pytest.mark.parametrize("regulation, corner", [({"tt": 2.9, "ss_hot": 3.5}, "tt"), ({"tt": 3.5, "ss_hot": 2.9}, "ss_hot")])
def test_the_least_regulation_of_an_attempt_in_both_orders(regulation, corner):
    per_corner = {FIRST.name: {name: {"regulation": value} for name, value in regulation.items()}}
    results = attempted(per_corner)
    cells = attempt_cells(results, "the first sizing")
    assert cells[4] == f"2.9 at {corner}, unmet"
    text = " ".join(attempts(results)[-1].split())
    assert f"The others were left on their figures: the first sizing misses regulation (2.9 at {corner})." in text


@pytest.mark.parametrize("drop, corner", [({"tt": 0.41, "ss_hot": 0.3}, "tt"), ({"tt": 0.3, "ss_hot": 0.41}, "ss_hot")])
def test_the_worst_drop_of_an_attempt_in_both_orders(drop, corner):
    per_corner = {DESIGN: {name: {"drop_v": value} for name, value in drop.items()}}
    results = attempted(per_corner)
    assert attempt_cells(results, "the design as built")[5] == f"0.410 at {corner}, unmet"
    assert f"It misses output_drop (0.410 at {corner})." in " ".join(attempts(results)[-1].split())


def test_the_rows_of_an_attempt_just_past_each_limit():
    per_corner = {DESIGN: {"tt": {"regulation": 3.001, "rout_mohm": 2.001, "gain_error_pct": 2.999, "well_na": 99.9},
                           "ss_hot": {"regulation": 3.5, "rout_mohm": 3.0, "gain_error_pct": 1.0, "well_na": 50}},
                  FIRST.name: {"tt": {"regulation": 3.5, "rout_mohm": 1.999, "gain_error_pct": 3.001, "well_na": 100.1},
                               "ss_hot": {"regulation": 2.999}}}
    results = attempted(per_corner, {DESIGN: 2.999, FIRST.name: 3.001})
    assert attempt_cells(results, "the design as built")[4:10] == [
        "3 at tt, met", "0.200 at tt, met", "2 at tt, met", "3 at tt, met", "99.9 at tt, met", "3.00, met"]
    assert attempt_cells(results, "the first sizing")[4:10] == [
        "3 at ss_hot, unmet", "0.200 at tt, met", "2 at tt, unmet", "3 at tt, unmet", "100 at tt, unmet", "3.00, unmet"]
    text = " ".join(attempts(results)[-1].split())
    assert "It meets every row, its least regulation 3 at tt and its three sigma 3.00%." in text
    assert ("the first sizing misses regulation (3 at ss_hot), rout (2 at tt), gain_error (3 at tt), well_current "
            "(100 at tt) and mismatch (three sigma 3.00%, from -3.00% to 3.00%).") in text


def test_an_attempt_that_meets_every_row_is_set_against_the_design():
    per_corner = {DESIGN: {"ss_hot": {"regulation": 3.3}}, FIRST.name: {"tt": {"regulation": 3.1}}}
    results = attempted(per_corner, {DESIGN: 2.5, FIRST.name: 2.0})
    text = " ".join(attempts(results)[-1].split())
    assert text.startswith("Of the 2 attempts, the design as built is the one built, with X and Y well bias 0.24 V, "
                           "A and B well bias 0.35 V and sink width 300 nm.")
    assert ("the first sizing meets every row, with a least regulation of 3.1 at tt, below the design's 3.3, and a "
            "three sigma of 2.00%, below the design's 2.50%.") in text


def test_the_attempts_show_only_the_targets_that_differ():
    section = attempts(attempted({}))
    headers = section[2].splitlines()[1]
    assert headers.startswith("attempt")
    assert "X and Y well bias (V)  A and B well bias (V)  sink width (nm)  least regulation" in headers
    assert "overdrive" not in headers
    assert "Every attempt keeps the same overdrive 0.25 V and input cascode drop 0.06 V." in " ".join(
        section[1].split())
    assert re.search(r"^the first sizing +4 met +4 met +dc_out, the first sizing, the 2 locked corners$", section[4],
                     re.M)


def test_a_missing_sample_or_design_is_refused():
    results = attempted({})
    del results.figures[job_name(FIRST.name, "tt", "dc_out", 30)]
    with pytest.raises(StudyError, match="first_sizing_tt_seed_030_dc_out"):
        attempts(results)
    results = attempted({})
    results.attempts = (FIRST,)
    with pytest.raises(StudyError, match="0 attempts named built"):
        attempts(results)


def points(gate: float, errors: dict[int, float], forward: dict[int, float], wells: dict[int, float],
           largest: str = "B") -> dict[str, float]:
    """What a transfer_op run gives, from the errors in percent, forward biases in volts and well currents in nA
    at the input currents."""
    found = {}
    for current in POINTS:
        found[f"iout_{current}u"] = current * 1e-6 * (1 + errors.get(current, 0.0) / 100)
        found[f"iin_{current}u"] = VDD - forward.get(current, 0.2)
        found[f"vg_{current}u"] = found[f"gate_{current}u"] = gate
        found[f"well_{current}u"] = wells.get(current, 1.0) * 1e-9
        for well in SIGNAL_WELLS:
            found[f"well_{well.lower()}_{current}u"] = found[f"well_{current}u"] if well == largest else 0.0
    return found


# the gate levels from the highest overdrive down: errors at 2, 7 and 11 uA, forward bias and wells at 11 uA
FALLING = [(150.0, 40.0, 1.0, 0.20, 0.01), (100.0, 20.0, -0.5, 0.30, 1.0), (60.0, 2.5, -1.0, 0.45, 200.0),
           (30.0, -1.0, -2.0, 0.60, 900.0)]


def transferred(levels=FALLING, built=(250.0, 19.0, -0.3, 0.34, 130.0), first=(230.0, 14.0, -0.1, 0.38, 100.0),
                corners=None, bench=None) -> Results:
    """The transfer cases at tt, each given as its errors at 2, 7 and 11 uA, its forward bias and its wells at 11 uA,
    the transfer bench giving the worst end of the window unless told otherwise, and the design at the corners."""
    names = [level_name(level) for level in sorted(TRANSFER_LEVELS)]
    gates = {**dict(zip(names, sorted(TRANSFER_LEVELS))), DESIGN: 0.608, FIRST.name: 0.607}
    rows = {**dict(zip(names, levels)), DESIGN: built, FIRST.name: first}
    assert set(rows) == set(transfer_cases())
    figures = {}
    for name, (low, seven, eleven, forward, wells) in rows.items():
        figures[job_name(name, "tt", "transfer_op")] = points(gates[name], {2: low, 7: seven, 11: eleven},
                                                              {11: forward}, {7: wells, 11: wells})
        figures[job_name(name, "tt", "transfer")] = {"transfer_error_pct": max(abs(seven), abs(eleven))}
    for corner, value in (corners or {"ss_hot": 21.0}).items():
        figures[job_name(DESIGN, corner, "transfer")] = {"transfer_error_pct": value}
    for name, value in (bench or {}).items():
        figures[job_name(name, "tt", "transfer")] = {"transfer_error_pct": value}
    return study(figures, list(rows))


def transfer_text(results: Results) -> str:
    return " ".join(" ".join(transfer_range(results)).split())


def test_the_gate_levels_set_the_range_when_every_step_agrees():
    text = transfer_text(transferred())
    assert "the gate overdrive VDD - VG runs from 0.650 V to 0.500 V, falling at every step." in text
    assert "Iout at Iin = 2 uA goes from 5 uA to 2.6 uA, falling at every step" in text
    assert "Iout/Iin - 1 at 7 uA from 40% to -1%, falling at every step." in text
    assert "A lower gate overdrive so lowers the current of M2 and M5 close to zero bulk bias" in text
    assert ("The forward bias of the IIN well and the current into the signal wells at the high end grow at every "
            "step as the overdrive falls.") in text
    assert ("The transfer row is met with the gates at 0.65 V, where the signal wells draw 200 nA at 7 uA and 200 nA "
            "at 11 uA, which the well_current row, at most 100 nA at 10 uA, would fail.") in text
    assert "met with the gates at 0.70 V, where the signal wells draw 900 nA" in text


def test_a_step_against_the_trend_is_said():
    levels = list(FALLING)
    levels[2] = (110.0, 25.0, -1.0, 0.25, 0.5)
    text = transfer_text(transferred(levels))
    assert "The low end of the range does not fall with the overdrive at every step." in text
    assert ("The forward bias of the IIN well and the current into the signal wells at the high end do not grow at "
            "every step as the overdrive falls.") in text
    assert "The transfer row is met with the gates at 0.70 V, where the signal wells draw 900 nA" in text


def test_a_level_within_the_well_row_passes_it():
    levels = list(FALLING)
    levels[3] = (30.0, -1.0, -2.0, 0.60, 99.0)
    assert "99 nA at 11 uA, which the well_current row, at most 100 nA at 10 uA, would pass." in transfer_text(
        transferred(levels))


@pytest.mark.parametrize("built, first, words", [
    ((250.0, 19.0, -0.3, 0.34, 130.0), (230.0, 14.0, -0.1, 0.38, 100.0), ("raises", "lowers")),
    ((230.0, 14.0, -0.1, 0.38, 100.0), (250.0, 19.0, -0.3, 0.34, 130.0), ("lowers", "raises")),
])
def test_the_design_against_the_first_sizing_in_both_orders(built, first, words):
    text = transfer_text(transferred(built=built, first=first))
    assert (f"transfer error is {built[1]:g}% against {first[1]:g}%, set at the 7 uA end in both.") in text
    assert (f"The design's sizing so {words[0]} the transfer error against the first sizing, and {words[1]} the "
            "forward bias that the IIN well needs at 11 uA.") in text
    assert f"most of it into the B well in both ({built[4]:g} nA against {first[4]:g} nA)" in text


@pytest.mark.parametrize("corners, least, greatest", [
    ({"tt": 2.999, "ss_hot": 3.001}, "tt with 3%", "ss_hot with 3%"),
    ({"tt": 3.001, "ss_hot": 2.999}, "ss_hot with 3%", "tt with 3%"),
])
def test_the_design_at_the_corners_in_both_orders(corners, least, greatest):
    results = transferred(corners=corners, built=(250.0, 2.0, -0.3, 0.34, 130.0))
    text = transfer_text(results)
    assert f"The row is met at 1 of 2 corners; the error is least at {least} and greatest at {greatest}." in text
    rows = rows_of(transfer_range(results), "conditions")
    assert re.search(r" 3 +met ", rows["tt" if corners["tt"] < 3 else "ss_hot"])
    assert re.search(r" 3 +unmet ", rows["ss_hot" if corners["tt"] < 3 else "tt"])


def test_a_transfer_bench_below_its_own_window_ends_is_refused():
    with pytest.raises(StudyError, match="the transfer bench gives 10.000% for built, below the 19.000%"):
        transfer_range(transferred(bench={DESIGN: 10.0}))
    results = transferred()
    del results.figures[job_name(FIRST.name, "tt", "transfer_op")]
    with pytest.raises(StudyError, match="first_sizing_tt_transfer_op"):
        transfer_range(results)
    results = transferred()
    del results.figures[job_name(DESIGN, "tt", "transfer_op")]["well_b_7u"]
    with pytest.raises(StudyError, match="gives no well_b_7u"):
        transfer_range(results)


def test_a_row_too_short_or_too_long_or_unnamed_is_refused():
    headers = ["case", "value"]
    assert table(headers, [["a", "1"]]).splitlines()[1] == "case  value"
    for row in (["a"], ["a", "1", "2"], ["", "1"]):
        with pytest.raises(StudyError, match="does not fit its 2 columns"):
            table(headers, [["b", "2"], row])


OWN_ROWS = {
    "gain_error_bias": Limit("gain_error_bias", "gain_error_pct", "%", upper=3.0, own=True),
    "well_current_bias": Limit("well_current_bias", "well_na", "nA", upper=100, own=True),
    "iin_well_powerdown": Limit("iin_well_powerdown", "iin_well_max_v", "V", upper=0.40, own=True),
    "overload_well_na": Limit("overload_well_na", "well_na", "nA", upper=100, own=True),
    "recovery_ns": Limit("recovery_ns", "recovery_ns", "ns", upper=500, own=True),
    "settling": Limit("settling", "settle_ns", "ns", upper=500),
}


def interface(names: list[str], changed: dict[str, dict[str, float]] | None = None) -> Results:
    """A study of two corners whose runs of the bias range, enable and overload meet every row, with some changed."""
    figures = {}
    for name in names:
        for corner in CORNERS:
            figures[job_name(name, corner, "dc_out")] = dc()
            for ibias in BIAS_LEVELS:
                figures[job_name(name, corner, "dc_out", ibias=ibias)] = dc()
            figures[job_name(name, corner, "enable")] = {"settle_ns": 300.0, "iin_well_max_v": 0.35}
            figures[job_name(name, corner, "overload")] = {"well_na": 50.0, "recovery_ns": 200.0}
            figures[job_name(name, corner, "transfer")] = {"transfer_error_pct": 2.0}
    for run, values in (changed or {}).items():
        figures[run] = {**figures[run], **values}
    results = study(figures, names)
    results.rows = OWN_ROWS
    return results


BIAS_CASES = [DESIGN, *(name for name, _, _ in BIAS_ATTEMPTS)]
CLAMPS = [DESIGN, LANDED_CLAMP, DIODE_CLAMP, *(name for name, _, _ in CLAMP_CASES)]


def bias_line(results: Results, start: str) -> list[str]:
    tables = [part for part in bias_range(results) if part.startswith("=")]
    return next(line for line in tables[0].splitlines() if line.startswith(start)).split()


@pytest.mark.parametrize("low, high, expected", [(3.1, 2.0, ["3.1", "(tt)"]), (2.0, 3.1, ["3.1", "(ss_hot)"])])
def test_the_worst_gain_error_at_low_bias_in_both_orders(low, high, expected):
    run = job_name(DESIGN, "tt", "dc_out", ibias=0.8e-6)
    other = job_name(DESIGN, "ss_hot", "dc_out", ibias=0.8e-6)
    results = interface(BIAS_CASES, {run: {"gain_error_pct": low}, other: {"gain_error_pct": high}})
    assert bias_line(results, "gain_error_bias at 0.8 uA")[4:6] == expected


@pytest.mark.parametrize("value, missed", [(100.1, True), (99.9, False)])
def test_the_well_current_at_high_bias_just_either_side_of_its_row(value, missed):
    run = job_name("split_gate_line", "ss_hot", "dc_out", ibias=1.2e-6)
    results = interface(BIAS_CASES, {run: {"well_na": value}})
    closing_words = " ".join(flat(bias_range(results))[-2:])
    said = "Split gate line misses well_current_bias at 1.2 uA." in closing_words
    assert said == missed


def test_a_negative_gain_error_counts_by_its_magnitude():
    run = job_name(DESIGN, "ss_hot", "dc_out", ibias=1.2e-6)
    results = interface(BIAS_CASES, {run: {"gain_error_pct": -3.5}})
    assert "As built misses gain_error_bias at 1.2 uA." in " ".join(flat(bias_range(results)))


def test_a_refused_run_of_an_attempt_is_a_miss_shown_with_its_corner():
    run = job_name("replica_on_copy", "ss_hot", "dc_out", ibias=0.8e-6)
    results = interface(BIAS_CASES)
    results.figures[run] = {REFUSED: 1.0, NEGATIVE: 0.0}
    words = " ".join(" ".join(flat(bias_range(results))).split())
    assert "Replica on copy misses gain_error_bias at 0.8 uA and well_current_bias at 0.8 uA." in words
    line = " ".join(bias_line(results, "gain_error_bias at 0.8 uA"))
    assert "refused at ss_hot" in line


def test_an_enable_run_refused_as_drifting_is_a_miss_of_both_its_rows():
    results = interface(BIAS_CASES)
    results.figures[job_name("replica_on_copy", "ss_hot", "enable")] = {REFUSED: 1.0, NEGATIVE: 0.0}
    words = " ".join(" ".join(flat(bias_range(results))).split())
    assert "settling" in words.split("Replica on copy misses ")[1].split(".")[0]
    assert "iin_well_powerdown" in words.split("Replica on copy misses ")[1].split(".")[0]
    assert "refused at ss_hot" in " ".join(bias_line(results, "settling"))


def test_a_run_refused_at_every_corner_reads_refused():
    results = interface(BIAS_CASES)
    for corner in CORNERS:
        results.figures[job_name("all_on_copy", corner, "dc_out", ibias=1.2e-6)] = {REFUSED: 1.0, NEGATIVE: 0.0}
    assert "refused at tt and ss_hot" in " ".join(bias_line(results, "gain_error_bias at 1.2 uA"))


def test_the_bias_range_refuses_a_missing_run():
    results = interface(BIAS_CASES)
    del results.figures[job_name("all_on_copy", "tt", "enable")]
    with pytest.raises(StudyError, match="all_on_copy_tt_enable"):
        bias_range(results)


@pytest.mark.parametrize("slow, corner", [("tt", "tt"), ("ss_hot", "ss_hot")])
def test_the_slowest_recovery_of_a_clamp_in_both_orders(slow, corner):
    runs = {job_name("long_clamp", name, "overload"): {"recovery_ns": 400.0 if name == slow else 100.0}
            for name in CORNERS}
    results = interface(CLAMPS, runs)
    rows = [part for part in overload_clamp(results) if part.startswith("=")][0]
    line = next(line for line in rows.splitlines() if line.startswith("long clamp"))
    assert line.split()[4:6] == ["400", f"({corner})"]


@pytest.mark.parametrize("value, missed", [(100.1, True), (99.9, False)])
def test_the_overload_well_current_just_either_side_of_its_row(value, missed):
    results = interface(CLAMPS, {job_name("no_clamp", "ss_hot", "overload"): {"well_na": value}})
    said = "No clamp misses overload_well_na." in " ".join(flat(overload_clamp(results)))
    assert said == missed


def swept(refused: dict[float, float]) -> Results:
    """A sweep of every gate level that meets the dc_out rows, with the given levels refused by the bench."""
    figures = {job_name(DESIGN, "tt", "dc_out"): dc(), job_name(DESIGN, "tt", "op"): {"a3": 10.0, "vg": 0.6, "a": 0.6}}
    for level in LEVELS:
        name = level_name(level)
        figures[job_name(name, "tt", "op")] = {"a3": 5.0, "vg": 0.6, "a": 0.3}
        figures[job_name(name, "tt", "dc_out")] = (
            {REFUSED: 1.0, NEGATIVE: refused[level]} if level in refused else dc())
    return study(figures, [DESIGN, *(level_name(level) for level in LEVELS)])


@pytest.mark.parametrize("negative, words", [
    (1.0, "At 0.70 V the dc_out bench refused the run, because the output conductance came out negative. A sits "
          "at 0.300 V there"),
    (0.0, "At 0.70 V the dc_out bench refused the run for the reason that its log gives."),
])
def test_a_refused_gate_level_is_said_and_not_counted(negative, words):
    parts = sweep(swept({LEVELS[-1]: negative}))
    text = " ".join(flat(parts))
    assert words in text
    assert "0.65 V meet" in text and "0.70 V meet" not in text and ", 0.70" not in text.split("meet")[0]
    rows = [part for part in parts if part.startswith("=")][0]
    line = next(line for line in rows.splitlines() if line.startswith("0.70"))
    assert line.split()[1:4] == ["refused"] * 3


def test_the_node_a_of_the_narrow_m3_is_set_against_the_design():
    text = summary(smallest({"tt": (40.0, 3.0), "ss_hot": (30.0, 4.0)}))
    assert "At tt node A sits at 0.250 V with this M3, against 0.600 V as built" in text


EXTRACTED_TEXT = (Path(__file__).parent / "cases" / "study_extracted.spice").read_text()
DRAWN_WELLS = {"A": (74_370_000, 34_900), "X": (235_852_800, 84_320), "VDD": (201_308_800, 64_880)}
JUNCTION_ROWS = {"settling": Limit("settling", "settle_ns", "ns", upper=500),
                 "powerdown": Limit("powerdown", "ipd_na", "nA", upper=10)}
JUNCTION_FIGURES = {"enable": {"settle_ns": 240.0, "iin_well_max_v": 0.34}, "dc_out": dc(regulation=3.7, well_na=26.0),
                    "powerdown": {"ipd_na": 4.0}}


def alternating(three_sigma: float, count: int = SAMPLES) -> list[float]:
    """Samples about a zero mean whose sample deviation is a third of the given value."""
    step = three_sigma / 3 * ((count - 1) / count) ** 0.5
    return [step if seed % 2 else -step for seed in range(1, count + 1)]


def extracted(samples: dict[int, float | None] | None = None, three_sigma: float = 2.0,
              crossing: dict[str, dict[str, float]] | None = None, transfer: dict[str, float] | None = None,
              junctions: dict[str, dict[str, float]] | None = None) -> Results:
    """A study of the extracted netlist whose samples spread to the given three sigma, some given by seed and None
    for a run that failed, its crossings meeting every row unless told otherwise, its transfer error at each corner,
    and its junction runs at ss_hot changed as given."""
    figures = {}
    for seed, value in enumerate(alternating(1.8), 1):
        figures[job_name(DESIGN, "tt", "dc_out", seed)] = dc(ratio_error_pct=value)
    for seed, value in enumerate(alternating(three_sigma), 1):
        figures[job_name(EXTRACTED, "tt", "dc_out", seed)] = dc(ratio_error_pct=value)
    for seed, value in (samples or {}).items():
        figures[job_name(EXTRACTED, "tt", "dc_out", seed)] = (
            {REFUSED: 1.0, NEGATIVE: 0.0} if value is None else dc(ratio_error_pct=value))
    for corner in CROSSINGS:
        figures[job_name(EXTRACTED, corner.name, "dc_out")] = dc(**(crossing or {}).get(corner.name, {}))
    for corner in CORNERS:
        figures[job_name(DESIGN, corner, "transfer")] = {"transfer_error_pct": 19.0}
        figures[job_name(EXTRACTED, corner, "transfer")] = {"transfer_error_pct": (transfer or {}).get(corner, 20.0)}
    for case in (EXTRACTED, JUNCTIONS):
        for bench, values in JUNCTION_FIGURES.items():
            run = job_name(case, "ss_hot", bench)
            figures[run] = {**values, **(junctions or {}).get(run, {})}
    results = study(figures, [DESIGN])
    results.cases[EXTRACTED] = Variant(EXTRACTED, "extracted", EXTRACTED_TEXT)
    results.extracted = Path("build/study/extracted/bdrc.spice")
    results.extracted_digest = "abcdef012345"
    results.wells = dict(DRAWN_WELLS)
    results.rows = {**OWN_ROWS, **JUNCTION_ROWS}
    return results


def extracted_sections(results: Results) -> list[str]:
    return [*extracted_netlist(results), *extracted_mismatch(results), *extracted_crossings(results),
            *extracted_transfer(results), *extracted_junctions(results)]


def test_the_extracted_sections_render_with_fake_figures():
    parts = extracted_sections(extracted())
    headings = [part.splitlines()[0] for part in parts if len(part.splitlines()) > 1 and
                set(part.splitlines()[1]) <= {"-", "~"}]
    assert headings == ["Extracted netlist", "Mismatch on the extracted netlist",
                        "Corner crossings on the extracted netlist", "Transfer on the extracted netlist",
                        "Well junctions"]
    text = " ".join(flat(parts))
    assert ("``build/study/extracted/bdrc.spice`` (sha256 ``abcdef012345``), which this study run extracts from the "
            "built layout with ``signoff extract signoff/bdrc.toml bdrc``") in text
    assert text.count("sha256 ``abcdef012345``") == 4
    assert f"All {SAMPLES} runs ran." in text
    assert "Three sigma is 2.000% on the extracted netlist against 1.800% on the schematic." in text
    assert "Each of them meets both limits." in text
    assert "Every row of the bench is met at every crossing." in text


def mismatch_rows(results: Results) -> dict[str, str]:
    section = extracted_mismatch(results)
    return {line.split("  ")[0]: line for line in section[4].splitlines()[3:-1]}


@pytest.mark.parametrize("three_sigma, row, architecture", [
    (2.399, "met", "met"), (2.401, "met", "unmet"), (2.999, "met", "unmet"), (3.001, "unmet", "unmet")])
def test_the_ends_of_three_sigma_just_either_side_of_both_limits(three_sigma, row, architecture):
    rows = mismatch_rows(extracted(three_sigma=three_sigma))
    for end in ("Mean - 3 sigma", "Mean + 3 sigma"):
        assert re.search(rf" {row} +{architecture}$", rows[end])
    assert re.search(r" met +met$", rows["Mean"])


@pytest.mark.parametrize("samples, seed, value", [({5: -2.9, 6: 2.5}, 5, "-2.900"), ({5: 2.5, 6: -2.9}, 6, "-2.900"),
                                                  ({5: 2.5, 6: 2.9}, 6, "2.900")])
def test_the_worst_extracted_sample_in_both_orders(samples, seed, value):
    results = extracted(samples)
    rows = mismatch_rows(results)
    line = rows[f"The worst sample, seed {seed}"]
    assert re.match(rf"The worst sample, seed {seed} +{re.escape(value)} +met +unmet$", line)
    text = " ".join(flat(extracted_mismatch(results)))
    assert f"The worst sample, seed {seed}, misses the architecture's three sigma." in text


def test_a_failed_sample_is_named_and_left_out():
    results = extracted({7: None, 9: None})
    text = " ".join(flat(extracted_mismatch(results)))
    assert f"2 of the {SAMPLES} runs failed, seeds 7 and 9, and are left out of the figures and of the file." in text
    table_rows = extracted_mismatch(results)[2].splitlines()
    assert re.match(rf"extracted +{SAMPLES - 2} ", table_rows[4])
    assert f"1 of the {SAMPLES} runs failed, seed 7, and is left out" in " ".join(
        flat(extracted_mismatch(extracted({7: None}))))


def test_mismatch_with_fewer_than_two_samples_run_is_refused():
    with pytest.raises(StudyError, match="1 samples give no deviation"):
        extracted_mismatch(extracted({seed: None for seed in range(2, SAMPLES + 1)}))


@pytest.mark.parametrize("first, second, corner", [(4.0, 6.0, "sf_cold"), (6.0, 4.0, "sf_hot")])
def test_the_least_rout_over_the_extracted_crossings_in_both_orders(first, second, corner):
    results = extracted(crossing={"sf_cold": {"rout_mohm": first, "drop_v": 0.3},
                                  "sf_hot": {"rout_mohm": second, "drop_v": 0.35}})
    text = " ".join(flat(extracted_crossings(results)))
    assert f"rout 4 MOhm at {corner}" in text
    assert "output_drop 0.350 V at sf_hot" in text


def test_an_extracted_crossing_just_past_a_limit_is_missed():
    results = extracted(crossing={"fs_hot": {"regulation": 2.999}, "fs_cold": {"regulation": 3.0}})
    section = extracted_crossings(results)
    rows = rows_of(section, "crossing")
    assert re.search(r" 3 unmet +dc_out, extracted, fs 125 C", rows["fs_hot"])
    assert re.search(r" 3 met +dc_out, extracted, fs -40 C", rows["fs_cold"])
    assert " ".join(flat(section)).count("The crossings miss regulation at fs_hot.") == 1


@pytest.mark.parametrize("transfer, least, greatest", [({"tt": 2.999, "ss_hot": 3.001}, "tt", "ss_hot"),
                                                      ({"tt": 3.001, "ss_hot": 2.999}, "ss_hot", "tt")])
def test_the_extracted_transfer_at_the_corners_in_both_orders(transfer, least, greatest):
    section = extracted_transfer(extracted(transfer=transfer))
    rows = rows_of(section, "schematic")
    assert re.search(r" 3 +met +19 +transfer, extracted", rows[least])
    assert re.search(r" 3 +unmet +19 +transfer, extracted", rows[greatest])
    assert (f"The row is met at 1 of 2 corners; the error is least at {least} with 3% and greatest at {greatest} "
            "with 3%.") in " ".join(flat(section))


def junction_rows(results: Results) -> dict[str, str]:
    return rows_of(extracted_junctions(results), "without")


def test_the_junctions_give_each_figure_with_and_without_and_the_change():
    changed = {job_name(JUNCTIONS, "ss_hot", "enable"): {"settle_ns": 500.1},
               job_name(JUNCTIONS, "ss_hot", "dc_out"): {"regulation": 3.0, "well_na": 25.0},
               job_name(JUNCTIONS, "ss_hot", "powerdown"): {"ipd_na": 5.0}}
    results = extracted(junctions=changed)
    rows = junction_rows(results)
    assert re.search(r"^settle_ns +settling +at most 500 ns +240 +met +500 +unmet +\+260 \(\+108%\) +enable, ",
                     rows["settle_ns"])
    assert re.search(r" 3.7 +met +3 +met +-0.7 \(-18.9%\) +dc_out, ", rows["regulation"])
    assert re.search(r" 26 +met +25 +met +-1 \(-3.85%\) ", rows["well_na"])
    assert re.search(r" 4 +met +5 +met +\+1 \(\+25%\) +powerdown, extracted and extracted with the well junctions, "
                     r"ss 125 C, wcs passives$", rows["ipd_na"])
    text = " ".join(flat(extracted_junctions(results)))
    assert "The junctions take settle_ns from 240 ns to 500 ns, regulation from 3.7 to 3" in text
    assert "The extracted netlist misses settling with them." in text


def test_the_junction_wells_in_metres_and_at_the_architectures_capacitance():
    rows = rows_of(extracted_junctions(extracted()), "node")

    # 0.07 fF/um2 times 74.37 um2 and 0.47 fF/um times 34.9 um are 5.21 fF and 16.4 fF
    assert rows["A"].split() == ["A", "a__w_4016_14284t1", "74.4", "34.9", "7.437e-11", "3.49e-05", "21.6"]
    assert rows["VDD"].split()[1] == "VDD"


def test_an_extracted_section_without_its_input_is_refused():
    results = extracted()
    results.extracted = None
    with pytest.raises(StudyError, match="no extracted netlist"):
        extracted_netlist(results)
    for run in (job_name(EXTRACTED, "tt", "dc_out", 150), job_name(EXTRACTED, "fs_cold", "dc_out"),
                job_name(EXTRACTED, "ss_hot", "transfer"), job_name(JUNCTIONS, "ss_hot", "powerdown")):
        results = extracted()
        del results.figures[run]
        with pytest.raises(StudyError, match=f"no result of run {run}"):
            extracted_sections(results)
    results = extracted()
    results.figures[job_name(EXTRACTED, "tt", "dc_out", 3)] = {"rout_mohm": 5.0}
    with pytest.raises(StudyError, match="sample 3 of the extracted netlist has no ratio_error_pct"):
        extracted_mismatch(results)
    results = extracted()
    results.wells = {}
    with pytest.raises(StudyError, match="no wells for the junctions"):
        extracted_junctions(results)
    results = extracted()
    results.wells["B"] = (110_916_600, 43_700)
    with pytest.raises(StudyError, match="no node of the well B"):
        extracted_junctions(results)
    results = extracted()
    del results.rows["powerdown"]
    with pytest.raises(StudyError, match="no row on powerdown.ipd_na"):
        extracted_junctions(results)


def test_the_introduction_names_the_commit_and_start_of_the_run():
    text = " ".join(" ".join(introduction(study({}, []))).split())
    assert "started at 2026-01-01 00:00 UTC at commit 0123456789ab" in text
    assert "changes with every extraction" in text


@pytest.mark.parametrize("commit, date", [("", "2026-01-01 00:00 UTC"), ("0123456789ab", "")])
def test_a_run_without_its_commit_or_start_is_refused(commit, date):
    results = study({}, [])
    results.commit, results.date = commit, date
    with pytest.raises(StudyError, match="no commit or start time"):
        introduction(results)


MISMATCH_ROWS = {"regulation_mismatch": Limit("regulation_mismatch", "regulation", "", lower=3.0, own=True),
                 "output_drop_mismatch": Limit("output_drop_mismatch", "drop_v", "V", upper=0.40, own=True)}
REFUSAL = {REFUSED: 1.0, NEGATIVE: 0.0}


def windowed(changes: dict[str, dict[str, float] | None] | None = None) -> Results:
    """The design and the mismatch attempts at two corners, nominal and over the samples, every figure meeting both
    rows unless a run's figures are changed as given, None for a run refused."""
    figures = {}
    for case in window_cases():
        for corner in CORNERS:
            figures[job_name(case, corner, "dc_out")] = dc(x_v=0.96, a_v=0.61)
            for seed in range(1, CI_SAMPLES + 1):
                figures[job_name(case, corner, "dc_out", seed)] = dc(x_v=0.96, a_v=0.6)
        for bench, found in OTHER_FIGURES.items():
            for corner in CORNERS:
                figures[job_name(case, corner, bench)] = dict(found)
    for run, change in (changes or {}).items():
        figures[run] = REFUSAL if change is None else {**figures[run], **change}
    results = study(figures, window_cases())
    results.rows = {**MISMATCH_ROWS, **OWN_ROWS, **JUNCTION_ROWS}
    return results


OTHER_FIGURES = {"enable": {"settle_ns": 240.0, "iin_well_max_v": 0.34}, "powerdown": {"ipd_na": 4.0},
                 "overload": {"well_na": 60.0, "recovery_ns": 230.0}}


def attempt_table(results: Results) -> dict[str, str]:
    """The lines of the table of the other rows by case."""
    parts = operating_window(results)
    lines = [part for part in parts if part.startswith("=") and "settling (ns)" in part][0].splitlines()[3:-1]
    return {line.split()[0].strip("`"): line for line in lines}


@pytest.mark.parametrize("slow, corner", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_the_slowest_settling_of_an_attempt_is_picked_in_both_orders(slow, corner):
    results = windowed({job_name(SAMPLE, slow, "enable"): {"settle_ns": 600.0},
                        job_name(SAMPLE, corner, "enable"): {"settle_ns": 300.0}})
    line = attempt_table(results)[SAMPLE]
    assert f"600 ({slow})" in line
    assert f"``{SAMPLE}`` misses settling." in window_text(results)


@pytest.mark.parametrize("value, met", [(10.0, True), (10.01, False)])
def test_an_attempt_just_past_the_powerdown_limit_misses_it(value, met):
    results = windowed({job_name(SAMPLE, "ss_hot", "powerdown"): {"ipd_na": value}})
    said = f"``{SAMPLE}`` meets all five." in window_text(results)
    assert said == met


def test_a_refused_overload_run_of_an_attempt_misses_both_of_its_rows():
    results = windowed({job_name(SAMPLE, "tt", "overload"): None})
    line = attempt_table(results)[SAMPLE]
    assert "refused at tt" in line
    assert f"``{SAMPLE}`` misses overload_well_na and recovery_ns." in window_text(results)


def test_an_attempt_without_its_power_down_run_fails():
    results = windowed()
    del results.figures[job_name(SAMPLE, "tt", "powerdown")]
    with pytest.raises(StudyError, match="no result of run"):
        operating_window(results)


def window_cells(results: Results, case: str) -> dict[str, list[str]]:
    """The cells of the case's table by corner."""
    parts = operating_window(results)
    start = [k for k, part in enumerate(parts) if part.startswith(f"``{case}``,")]
    assert len(start) == 1
    lines = parts[start[0] + 1].splitlines()[3:-1]
    return {line.split()[0]: re.split(r"\s{2,}", line) for line in lines}


def window_text(results: Results) -> str:
    return " ".join(flat(operating_window(results)))


def verdict(results: Results) -> str:
    return next(part for part in flat(operating_window(results)) if part.endswith("in every sample at every corner."))


SAMPLE = "gate_line_m3"


def test_the_window_counts_a_sample_just_past_each_limit_and_not_one_at_it():
    seeds = {3: {"regulation": 3.0}, 4: {"regulation": 2.999}, 5: {"drop_v": 0.40}, 6: {"drop_v": 0.401}}
    results = windowed({job_name(SAMPLE, "ss_hot", "dc_out", seed): change for seed, change in seeds.items()})
    cells = window_cells(results, SAMPLE)
    assert cells["ss_hot"][2:6] == ["3", "1", "0.401", "1"]
    assert cells["tt"][2:6] == ["4", "0", "0.200", "0"]
    assert (f"``{SAMPLE}`` misses regulation_mismatch in 1 of {2 * CI_SAMPLES} samples (1 at ss_hot) and "
            f"output_drop_mismatch in 1 of {2 * CI_SAMPLES} samples (1 at ss_hot).") in window_text(results)
    assert f"``{SAMPLE}``" not in verdict(results)


def test_samples_at_both_limits_hold_both_rows():
    seeds = {3: {"regulation": 3.0}, 5: {"drop_v": 0.40}}
    results = windowed({job_name(SAMPLE, "ss_hot", "dc_out", seed): change for seed, change in seeds.items()})
    assert window_cells(results, SAMPLE)["ss_hot"][2:6] == ["3", "0", "0.400", "0"]
    assert f"``{SAMPLE}`` holds both rows in every sample that ran." in window_text(results)
    cases = " and ".join([", ".join(f"``{case}``" for case in window_cases()[:-1]), f"``{window_cases()[-1]}``"])
    assert verdict(results) == f"{cases} hold both rows in every sample at every corner."


@pytest.mark.parametrize("first, second", [(7, 8), (8, 7)])
def test_the_least_and_greatest_of_the_samples_in_both_orders(first, second):
    changes = {first: {"regulation": 3.1, "a_v": 0.55, "drop_v": 0.33, "well_na": 60.0},
               second: {"regulation": 3.2, "a_v": 0.70, "drop_v": 0.31, "well_na": 40.0}}
    results = windowed({job_name(SAMPLE, "tt", "dc_out", seed): change for seed, change in changes.items()})
    cells = window_cells(results, SAMPLE)["tt"]
    assert cells[1:12] == ["4", "3.1", "0", "0.330", "0", "60", "0.610", "0.350", "0.550", "0.700", "0"]


def test_the_greatest_well_current_takes_the_nominal_run_too():
    results = windowed({job_name(SAMPLE, "tt", "dc_out"): {"well_na": 80.0},
                        job_name(SAMPLE, "tt", "dc_out", 2): {"well_na": 70.0}})
    assert window_cells(results, SAMPLE)["tt"][6] == "80"


def test_refused_runs_read_refused_and_hold_no_row():
    results = windowed({job_name(SAMPLE, "ss_hot", "dc_out"): None, job_name(SAMPLE, "ss_hot", "dc_out", 9): None,
                        job_name(SAMPLE, "tt", "dc_out", 12): None})
    cells = window_cells(results, SAMPLE)
    assert [cells["ss_hot"][k] for k in (1, 7, 8, 11)] == ["refused", "refused", "refused", "2"]
    assert cells["ss_hot"][2] == "4" and cells["tt"][11] == "1"
    assert (f"``{SAMPLE}`` holds both rows in every sample that ran. The bench refused 3 of its runs (1 at tt and 2 "
            "at ss_hot).") in window_text(results)
    assert f"``{SAMPLE}``" not in verdict(results) and "``built``" in verdict(results)


def test_a_corner_where_every_run_was_refused_reads_refused():
    changes = {job_name(SAMPLE, "tt", "dc_out", seed): None for seed in (None, *range(1, CI_SAMPLES + 1))}
    cells = window_cells(windowed(changes), SAMPLE)["tt"]
    assert cells[1:12] == ["refused", "refused", "0", "refused", "0", "refused", "refused", "refused", "refused",
                           "refused", str(CI_SAMPLES + 1)]


def test_the_window_refuses_a_missing_run_figure_or_row():
    results = windowed()
    del results.figures[job_name(SAMPLE, "ss_hot", "dc_out", CI_SAMPLES)]
    with pytest.raises(StudyError, match="no result of run gate_line_m3_ss_hot_seed_030_dc_out"):
        operating_window(results)
    results = windowed()
    del results.figures[job_name(DESIGN, "tt", "dc_out", 4)]["a_v"]
    with pytest.raises(StudyError, match="run built_tt_seed_004_dc_out gives no a_v"):
        operating_window(results)
    results = windowed()
    del results.rows["output_drop_mismatch"]
    with pytest.raises(StudyError, match="no row output_drop_mismatch"):
        operating_window(results)


def test_no_case_holding_is_said():
    results = windowed({job_name(case, "tt", "dc_out", 1): {"regulation": 2.9} for case in window_cases()})
    assert verdict(results) == "No case holds both rows in every sample at every corner."


THREE = {"tt": Corner("tt", "tt", 27), "ff_cold": Corner("ff_cold", "ff", -40, "bcs", "bcs"),
         "ff_hot": Corner("ff_hot", "ff", 125, "wcs", "wcs")}


def three_corners(changes: dict[str, dict[str, float] | None] | None = None) -> Results:
    """The extracted samples at tt, ff_cold and ff_hot, A spread about 0.6 V with a sigma of 10 mV and the drop
    about 0.3 V with a sigma of 20 mV, each run changed as given, None for a void one."""
    figures = {}
    for corner in THREE:
        for seed, (a, drop) in enumerate(zip(alternating(0.03), alternating(0.06)), 1):
            figures[job_name(EXTRACTED, corner, "dc_out", seed)] = dc(x_v=0.96, a_v=0.6 + a, drop_v=0.3 + drop)
    for run, change in (changes or {}).items():
        figures[run] = REFUSAL if change is None else {**figures[run], **change}
    results = study(figures, [])
    results.locked = THREE
    results.rows = dict(MISMATCH_ROWS)
    return results


def corner_cells(results: Results) -> dict[str, list[str]]:
    lines = extracted_corners(results)[2].splitlines()[3:-1]
    return {line.split()[0]: re.split(r"\s{2,}", line) for line in lines}


def test_the_three_corners_give_the_mean_and_sigma_of_a_and_the_drop():
    cells = corner_cells(three_corners())
    assert list(cells) == ["tt", "ff_cold", "ff_hot"]
    for corner, row in cells.items():
        assert row[1] == THREE[corner].label
        assert row[2:6] == [str(SAMPLES), "0", "0", "0"]
        assert row[10:14] == ["0.600", "10.0", "0.300", "20.0"]
    assert "At ff_hot, 0 of the 300 samples that ran fall under 3 and 0 exceed 0.40 V." in " ".join(
        flat(extracted_corners(three_corners())))


def test_a_sample_just_past_each_limit_is_counted_at_its_corner_and_one_at_it_is_not():
    changes = {10: {"regulation": 3.0}, 11: {"regulation": 2.999}, 12: {"drop_v": 0.40}, 13: {"drop_v": 0.401}}
    results = three_corners({job_name(EXTRACTED, "ff_cold", "dc_out", seed): change
                             for seed, change in changes.items()})
    cells = corner_cells(results)
    assert cells["ff_cold"][4:10] == ["1", "1", "3", "11", "0.401", "13"]
    assert cells["tt"][4:6] == ["0", "0"] and cells["ff_hot"][4:6] == ["0", "0"]
    assert "At ff_cold, 1 of the 300 samples that ran fall under 3 and 1 exceed 0.40 V." in " ".join(
        flat(extracted_corners(results)))


@pytest.mark.parametrize("regulation, drop, least, greatest", [
    ((2.5, 2.0), (0.45, 0.5), 21, 21), ((2.0, 2.5), (0.45, 0.5), 20, 21), ((2.0, 2.5), (0.5, 0.45), 20, 20),
    ((2.0, 2.0), (0.5, 0.5), 20, 20)])
def test_the_least_regulation_and_the_greatest_drop_with_their_seeds_in_both_orders(regulation, drop, least,
                                                                                      greatest):
    changes = {seed: {"regulation": value, "drop_v": high} for seed, value, high in zip((20, 21), regulation, drop)}
    results = three_corners({job_name(EXTRACTED, "ff_hot", "dc_out", seed): change
                             for seed, change in changes.items()})
    assert corner_cells(results)["ff_hot"][4:10] == ["2", "2", "2", str(least), "0.500", str(greatest)]


def test_a_void_sample_is_counted_apart_and_left_out():
    results = three_corners({job_name(EXTRACTED, "ff_hot", "dc_out", seed): None for seed in (5, 6)})
    assert corner_cells(results)["ff_hot"][2:6] == [str(SAMPLES - 2), "2", "0", "0"]
    assert "At ff_hot, 0 of the 298 samples that ran fall under 3 and 0 exceed 0.40 V, and 2 were void." in " ".join(
        flat(extracted_corners(results)))


def test_the_three_corners_refuse_a_missing_run_corner_or_row():
    results = three_corners()
    del results.figures[job_name(EXTRACTED, "ff_cold", "dc_out", SAMPLES)]
    with pytest.raises(StudyError, match="no result of run extracted_ff_cold_seed_300_dc_out"):
        extracted_corners(results)
    results = three_corners()
    del results.figures[job_name(EXTRACTED, "tt", "dc_out", 8)]["regulation"]
    with pytest.raises(StudyError, match="run extracted_tt_seed_008_dc_out gives no regulation"):
        extracted_corners(results)
    results = three_corners()
    results.locked = {name: corner for name, corner in THREE.items() if name != "ff_hot"}
    with pytest.raises(StudyError, match="no corner ff_hot for the extracted samples"):
        extracted_corners(results)
    results = three_corners({job_name(EXTRACTED, "tt", "dc_out", seed): None for seed in range(2, SAMPLES + 1)})
    with pytest.raises(StudyError, match="1 extracted samples ran at tt, too few"):
        extracted_corners(results)
    results = three_corners()
    results.rows = {}
    with pytest.raises(StudyError, match="no row regulation_mismatch"):
        extracted_corners(results)
