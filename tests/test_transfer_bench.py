import pytest

from cases.bdrc_bench import PROJECT, run_deck
from cases.transfer_bench import GARBLED, UNKNOWN_MODEL, cell, linear, vertices
from sahmir import ngspice

BENCH = PROJECT / "benches" / "transfer.sp"
FIGURE = "transfer_error_pct"
SWEEP = "dc iin 2u 20u 0.05u"


def run(folder, standin, bench=BENCH):
    return ngspice.values(run_deck(bench, folder, standin), [FIGURE])[FIGURE]


def printed(text):
    return [match.group(1) for match in map(ngspice.VALUE.match, text.splitlines()) if match]


def fails_without_figures(folder, standin, bench=BENCH):
    with pytest.raises(ngspice.SimulationError):
        run(folder, standin, bench)
    assert printed((folder / "run.log").read_text()) == []


def with_sweep(folder, sweep):
    text = BENCH.read_text()
    assert SWEEP in text
    path = folder / "transfer.sp"
    path.write_text(text.replace(SWEEP, sweep))
    return path


def test_only_the_figure_is_printed(tmp_path):
    assert printed(run_deck(BENCH, tmp_path, cell(linear(1.01)))) == [FIGURE]


@pytest.mark.parametrize("gain, offset_ua, expected", [
    # 2% less 0.1 uA / Iin is 0.571% at 7 uA and 1.091% at 11 uA, and -3% at 2 uA
    (1.02, -0.1, 2 - 10 / 11),
    # 0.1 uA / Iin is 1.429% at 7 uA and 0.909% at 11 uA, and 5% at 2 uA
    (1.0, 0.1, 10 / 7),
    # -3% plus 0.25 uA / Iin is 0.571% at 7 uA and -0.727% at 11 uA
    (0.97, 0.25, 3 - 25 / 11),
    # 2% less 0.2 uA / Iin is -0.857% at 7 uA and 0.182% at 11 uA
    (1.02, -0.2, 20 / 7 - 2),
])
def test_worst_end_of_the_window_by_hand(tmp_path, gain, offset_ua, expected):
    assert run(tmp_path, cell(linear(gain, offset_ua))) == pytest.approx(expected, abs=1e-5)


@pytest.mark.parametrize("gain, above", [(1.02999, False), (1.03001, True), (0.97001, False), (0.96999, True)])
def test_error_on_either_side_of_the_limit(tmp_path, gain, above):
    found = run(tmp_path, cell(linear(gain)))
    assert found == pytest.approx(abs(gain - 1) * 100, abs=1e-6)
    assert (found > 3) == above


def test_peak_inside_the_window(tmp_path):
    standin = cell(vertices((2, 0), (7, 0.5), (9, 2.2), (11, -0.5), (20, 0)))
    assert run(tmp_path, standin) == pytest.approx(2.2, abs=1e-6)


@pytest.mark.parametrize("points", [
    ((2, -10), (3, 1), (20, 1)),
    ((2, 1), (19, 1), (20, 10)),
    ((2, 1), (6.95, 8), (7, 1), (11, 1), (11.05, -8), (20, 1)),
], ids=["at_2ua", "at_20ua", "next_to_the_window"])
def test_error_outside_the_window_does_not_count(tmp_path, points):
    assert run(tmp_path, cell(vertices(*points))) == pytest.approx(1, abs=1e-6)


@pytest.mark.parametrize("sweep", ["dc iin 2u 10u 0.05u", "dc iin 8u 20u 0.05u", "dc iin 12u 20u 0.05u"],
                         ids=["short_of_11ua", "above_7ua", "above_the_window"])
def test_sweep_that_misses_the_window_fails(tmp_path, sweep):
    fails_without_figures(tmp_path, cell(linear(1.01)), with_sweep(tmp_path, sweep))


def test_unknown_model_fails(tmp_path):
    fails_without_figures(tmp_path, cell(UNKNOWN_MODEL))


def test_without_the_cell_fails(tmp_path):
    fails_without_figures(tmp_path, cell(linear(1.01)).replace(".subckt bdrc", ".subckt other"))


def test_sweep_stopped_by_a_garbled_iout_fails(tmp_path):
    fails_without_figures(tmp_path, cell(GARBLED))


def test_committed_netlist_prints_a_figure(tmp_path):
    run(tmp_path, (PROJECT / "netlist" / "bdrc.spice").read_text())
