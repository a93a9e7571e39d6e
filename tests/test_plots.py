import hashlib
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import numpy as np
import pytest

from cases.plots_build import BENCHES, ROUT, SAMPLES, SWEEP, VALUES, enable, project_of, write_build
from sahmir import plots, provenance
from sahmir.plots import PlotError

SVG = "{http://www.w3.org/2000/svg}"
NAMES = ["iout_vout.svg", "rout_vout.svg", "iout_iin.svg", "enable.svg", "ratio_error.svg"]


def texts(document: bytes) -> list[str]:
    return [element.text for element in ElementTree.fromstring(document).iter(f"{SVG}text")]


def gathered(folder):
    return plots.gather(folder, project=project_of(folder))


def line(figure, name: str):
    """The one line of a figure's plot with the given label or gid."""
    found = [drawn for drawn in figure.axes[0].lines if name in (drawn.get_label(), drawn.get_gid())]
    assert len(found) == 1, f"{len(found)} lines named {name}"
    return found[0]


@pytest.fixture
def build(tmp_path):
    folder = tmp_path / "build"
    corners = write_build(folder)
    return folder, corners


# values.csv

def test_values_are_read():
    values = plots.read_values(VALUES)
    assert len(values) == 8
    assert values[3] == plots.Value("mismatch", "tt, 3sigma of 30 samples", -1.5, "%", "layout")
    assert values[7].unit == ""


def test_missing_values_fail(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_values(tmp_path / "values.csv")


@pytest.mark.parametrize("text, reason", [
    ("", "columns"),
    ("row,where,value,unit\noutput_drop,tt,0.3,V\n", "columns"),
    ("row,where,value,unit,netlist\n", "no rows"),
    ("row,where,value,unit,netlist\noutput_drop,tt,0.3,V\n", "4 columns"),
    ("row,where,value,unit,netlist\noutput_drop,tt,fast,V,layout\n", "not a number"),
    ("row,where,value,unit,netlist\noutput_drop,tt,nan,V,layout\n", "not finite"),
])
def test_garbled_values_fail(tmp_path, text, reason):
    path = tmp_path / "values.csv"
    path.write_text(text)
    with pytest.raises(PlotError, match=reason):
        plots.read_values(path)


def test_every_corner_must_have_run_on_the_layout():
    values = plots.read_values(VALUES)
    assert plots.at_corners(values, "output_drop", {"tt": 1.2, "ss_hot": 1.2}) == {"tt": 0.3125, "ss_hot": 0.2875}
    with pytest.raises(PlotError, match="0 values of output_drop at ff_cold"):
        plots.at_corners(values, "output_drop", {"tt": 1.2, "ff_cold": 1.2})
    schematic = [plots.Value("output_drop", "tt", 0.3, "V", "schematic")]
    with pytest.raises(PlotError, match="schematic netlist"):
        plots.at_corners(schematic, "output_drop", {"tt": 1.2})
    twice = values + [plots.Value("output_drop", "tt", 0.3, "V", "layout")]
    with pytest.raises(PlotError, match="2 values"):
        plots.at_corners(twice, "output_drop", {"tt": 1.2})


# wrdata files

def test_columns_are_read():
    volts, currents = plots.read_columns(SWEEP)
    assert list(volts) == [0, 0.005, 0.01, 0.015]
    assert currents[1] == pytest.approx(10.00395e-6, rel=1e-12)


def test_two_points_are_enough(tmp_path):
    path = tmp_path / "sweep.txt"
    path.write_text("\n".join(SWEEP.read_text().splitlines()[:2]) + "\n")
    assert len(plots.read_columns(path)[0]) == 2


@pytest.mark.parametrize("text, reason", [
    ("", "0 points"),
    ("\n\n", "0 points"),
    (" 0.0  1e-5 \n", "1 points"),
    (" 0.0  1e-5 \n 0.005  1e-5  3 \n", "3 columns"),
    (" 0.0  1e-5 \n 0.005  ten \n", "line 2"),
    (" 0.0  1e-5 \n 0.005  inf \n", "not finite"),
    (" 0.0  1e-5 \n 0.0  1e-5 \n", "does not rise"),
    (" 0.005  1e-5 \n 0.0  1e-5 \n", "does not rise"),
])
def test_garbled_columns_fail(tmp_path, text, reason):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(PlotError, match=reason):
        plots.read_columns(path)


def test_missing_columns_fail(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_columns(tmp_path / "sweep.txt")


# samples

def test_samples_are_read():
    samples = plots.read_samples(SAMPLES)
    assert len(samples) == 12
    assert samples[0] == -0.412 and samples[-1] == 0.592


def test_two_samples_are_enough_and_one_is_not(tmp_path):
    path = tmp_path / "samples.csv"
    path.write_text("seed,ratio_error_pct\n1,0.1\n2,-0.2\n")
    assert list(plots.read_samples(path)) == [0.1, -0.2]
    path.write_text("seed,ratio_error_pct\n1,0.1\n")
    with pytest.raises(PlotError, match="1 samples"):
        plots.read_samples(path)


@pytest.mark.parametrize("text, reason", [
    ("", "columns"),
    ("seed,ratio_error\n1,0.1\n2,0.2\n", "columns"),
    ("seed,ratio_error_pct\n1,0.1\n1,0.2\n", "seed 1 appears twice"),
    ("seed,ratio_error_pct\n1,0.1\nx,0.2\n", "not a whole number"),
    ("seed,ratio_error_pct\n1,0.1\n2,-\n", "not a number"),
    ("seed,ratio_error_pct\n1,0.1\n2,0.2,0.3\n", "3 columns"),
])
def test_garbled_samples_fail(tmp_path, text, reason):
    path = tmp_path / "samples.csv"
    path.write_text(text)
    with pytest.raises(PlotError, match=reason):
        plots.read_samples(path)


def test_missing_samples_fail(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_samples(tmp_path / "extracted_samples.csv")


@pytest.mark.parametrize("reader", [plots.read_values, plots.read_columns, plots.read_samples])
def test_binary_files_fail(tmp_path, reader):
    path = tmp_path / "binary"
    path.write_bytes(b"\x89PNG\r\n\x1a\n\xff\xfe\x00\x01")
    with pytest.raises(PlotError, match="unreadable"):
        reader(path)


def test_a_garbled_locked_table_fails(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text('[[corner]]\nname = "tt"\n')
    with pytest.raises(PlotError, match="no positive vdd"):
        plots.locked_table(path)
    path.write_text("[[corner]\n")
    with pytest.raises(PlotError, match="unreadable"):
        plots.locked_table(path)


# local Rout

def test_rout_of_a_ten_megohm_line():
    # Iout falls by 0.5 nA in each 5 mV step, so Rout is 5 mV / 0.5 nA = 10 MOhm everywhere
    volts = np.arange(241) * 0.005
    currents = 10e-6 - volts / 10e6
    centres, ohms = plots.local_rout(volts, currents)
    assert list(centres) == list(volts[4:-4])
    assert ohms == pytest.approx(np.full(len(centres), 10e6), rel=1e-9)


def test_rout_of_a_parabola_at_its_centre():
    # Iout = 10 uA - 1 uA/V2 Vout2 has the slope -2 uA/V2 Vout, which a symmetric least-squares line through a
    # parabola gives exactly, so Rout at 0.5 V is 1 MOhm and at 0.25 V 2 MOhm
    volts = np.arange(201) * 0.005
    centres, ohms = plots.local_rout(volts, 10e-6 - 1e-6 * volts ** 2)
    assert ohms[np.isclose(centres, 0.5)][0] == pytest.approx(1e6, rel=1e-9)
    assert ohms[np.isclose(centres, 0.25)][0] == pytest.approx(2e6, rel=1e-9)


def test_rout_window_limits():
    volts = np.arange(9) * 0.005
    centres, ohms = plots.local_rout(volts, 10e-6 - volts / 10e6)
    assert len(centres) == 1
    with pytest.raises(PlotError, match="fewer than the window"):
        plots.local_rout(volts[:8], 10e-6 - volts[:8] / 10e6)
    with pytest.raises(PlotError, match="odd count"):
        plots.local_rout(volts, 10e-6 - volts / 10e6, window=4)


def test_a_rising_current_in_compliance_fails(build):
    # 5 nA more at 0.2 V turns the slope positive in the windows that hold it two to four points above their
    # centre, against the line's 0.1 nA a step, so the lowest such centre is 0.18 V
    folder, _ = build
    runs = gathered(folder)
    _, currents = runs.sweeps["ss_hot"]
    currents[40] += 5e-9
    with pytest.raises(PlotError, match="not positive at Vout = 0.18 V"):
        plots.rout_plot(runs)


# histogram

def test_histogram_counts_every_sample():
    samples = np.random.default_rng(7).normal(0.1, 0.6, 300)
    start, width, counts = plots.histogram(samples)
    assert sum(counts) == 300
    assert width in (0.1, 0.2, 0.5)
    assert start <= samples.min() and samples.max() < start + width * len(counts)
    assert plots.histogram(samples[::-1]) == (start, width, counts)


def test_a_sample_on_the_top_edge_is_counted():
    start, width, counts = plots.histogram(np.array([0.0, 0.5, 2.0]))
    assert (start, width, sum(counts)) == (0.0, 0.1, 3)
    assert counts[20] == 1 and len(counts) == 21


def test_equal_samples_fail():
    with pytest.raises(PlotError, match="no mismatch"):
        plots.histogram(np.full(5, 0.25))


def test_the_mismatch_plot_marks_three_sigma(build):
    folder, _ = build
    figure = plots.mismatch_plot(gathered(folder))
    samples = plots.read_samples(SAMPLES)
    sigma = np.std(samples, ddof=1)
    lines = sorted(drawn.get_xdata()[0] for drawn in figure.axes[0].lines)
    assert lines == pytest.approx([-3, samples.mean() - 3 * sigma, samples.mean() + 3 * sigma, 3])
    caption = figure.texts[0].get_text().replace("\n", " ")
    assert "12 rows" in caption
    assert hashlib.sha256(SAMPLES.read_bytes()).hexdigest()[:12] in caption
    assert "at tt with Iin = 10 uA, IBIAS = 1 uA and Vout = 0.6 V" in caption


def test_the_histogram_bars_hold_every_sample(build):
    folder, _ = build
    figure = plots.mismatch_plot(gathered(folder))
    heights = [bar.get_height() for bar in figure.axes[0].patches]
    assert sum(heights) == 12 and len(heights) == len(plots.histogram(plots.read_samples(SAMPLES))[2])


def test_a_mismatch_row_of_another_statistic_fails(build):
    folder, _ = build
    runs = plots.gather(folder, project=project_of(folder))
    runs.rows["mismatch"] = {**runs.rows["mismatch"], "statistic": "sigma"}
    with pytest.raises(PlotError, match="three sigma"):
        plots.mismatch_plot(runs)


# decks

@pytest.mark.parametrize("text, value", [
    ("10u", 10e-6), ("1e-05", 10e-6), ("200f", 200e-15), ("60k", 60e3), ("1meg", 1e6), ("1m", 1e-3),
    ("0.05u", 50e-9), ("1.5", 1.5), ("10uA", 10e-6), ("{vdd}", 1.2),
])
def test_spice_numbers(text, value):
    assert plots.spice_number(text, "a value", {"vdd": 1.2}) == pytest.approx(value, rel=1e-12)


@pytest.mark.parametrize("text, reason", [
    ("ten", "not a SPICE number"), ("1.2.3", "not a SPICE number"), ("", "not a SPICE number"),
    ("{vbias}", "parameter vbias, which the deck does not set"),
])
def test_garbled_spice_numbers_fail(text, reason):
    with pytest.raises(PlotError, match=reason):
        plots.spice_number(text, "a value", {"vdd": 1.2})


def test_the_enable_bench_is_read():
    deck = plots.read_deck(BENCHES / "enable.sp", 1.2)
    assert (deck.value("iin"), deck.value("cload"), deck.value("rload")) == pytest.approx((10e-6, 200e-15, 60e3))
    assert np.ravel(deck.pwl("ven")) == pytest.approx([0, 0, 100e-9, 0, 101e-9, 1.2])


def test_the_transfer_and_dc_out_benches_are_read(build):
    folder, _ = build
    transfer = plots.read_deck(BENCHES / "transfer.sp", 1.2)
    assert sorted(transfer.finds("ratio_error")) == pytest.approx([7e-6, 11e-6])
    assert transfer.value("vout") == 0.6
    dc_out = plots.read_deck(folder / "signoff/bdrc/spec/dc_out/tt/dc_out.sp", 1.2)
    assert (dc_out.value("iin"), dc_out.value("ibias"), dc_out.value("vout")) == pytest.approx((10e-6, 1e-6, 0.6))


def test_a_deck_sets_its_own_parameters_and_joins_its_lines(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("title\n.param vdd=1.0\nven en 0 pwl(0 0 10n 0\n+ 11n {vdd})\n* iin iin 0 5u\niin iin 0 dc 2u\n")
    deck = plots.read_deck(path, 1.2)
    assert list(deck.pwl("ven")[-1]) == pytest.approx([11e-9, 1.0])
    assert deck.value("iin") == 2e-6


def test_the_title_line_is_not_an_element(tmp_path):
    path = tmp_path / "run.sp"
    path.write_text("iin iin 0 5u\nvout iout 0 0.6\n")
    deck = plots.read_deck(path, 1.2)
    assert "iin" not in deck.elements and deck.value("vout") == 0.6


@pytest.mark.parametrize("text, name, reason", [
    ("title\nvout iout 0\n", "vout", "has no value"),
    ("title\nvout iout 0 dc\n", "vout", "has no value"),
    ("title\nvout iout 0 0.6\n", "iin", "has no element iin"),
    ("title\nven en 0 1.2\n", "ven", "not a pwl source"),
    ("title\nven en 0 pwl(0 0 1n)\n", "ven", "3 numbers"),
    ("title\nven en 0 pwl(0 0 1n 1.2 1n 0)\n", "ven", "do not rise"),
    ("title\nven en 0 pwl(0 0 2n 0 1n 1.2)\n", "ven", "do not rise"),
])
def test_garbled_elements_fail(tmp_path, text, name, reason):
    path = tmp_path / "run.sp"
    path.write_text(text)
    deck = plots.read_deck(path, 1.2)
    with pytest.raises(PlotError, match=reason):
        deck.pwl(name) if name == "ven" else deck.value(name)


def test_a_missing_or_empty_deck_fails(tmp_path):
    with pytest.raises(PlotError, match="missing"):
        plots.read_deck(tmp_path / "run.sp", 1.2)
    (tmp_path / "run.sp").write_text("title\n* only a comment\n.control\nop\n.endc\n")
    with pytest.raises(PlotError, match="no elements"):
        plots.read_deck(tmp_path / "run.sp", 1.2)


def test_the_edge_is_the_first_rise_through_the_level():
    # EN rises from 0 to 1.2 V over 100 ns to 101 ns, so it crosses 0.6 V at 100.5 ns
    edge = plots.rising_edge([(0, 0), (100e-9, 0), (101e-9, 1.2)], 0.6)
    assert (edge.start, edge.end, edge.crossing) == pytest.approx((100e-9, 101e-9, 100.5e-9), rel=1e-12)
    twice = [(0, 0), (10e-9, 1.2), (20e-9, 0), (30e-9, 1.2)]
    assert plots.rising_edge(twice, 0.3).crossing == pytest.approx(2.5e-9)
    falling_first = [(0, 1.2), (10e-9, 0), (20e-9, 1.2)]
    assert plots.rising_edge(falling_first, 0.3).crossing == pytest.approx(12.5e-9)


def test_a_pwl_that_never_rises_through_the_level_fails():
    with pytest.raises(PlotError, match="never rises"):
        plots.rising_edge([(0, 1.2), (10e-9, 0)], 0.6)
    with pytest.raises(PlotError, match="never rises"):
        plots.rising_edge([(0, 0), (10e-9, 0.5)], 0.6)


def test_quantities():
    assert [plots.quantity(value, unit) for value, unit in [
        (60e3, "Ohm"), (200e-15, "F"), (10e-6, "A"), (50e-9, "A"), (1e6, "Ohm"), (0.6, "V"), (0, "A"), (999e-9, "A"),
        (999.9e-9, "A"),
    ]] == ["60 kOhm", "200 fF", "10 uA", "50 nA", "1 MOhm", "0.6 V", "0 A", "999 nA", "1 uA"]


def test_corners_whose_decks_differ_fail(build):
    folder, _ = build
    path = folder / "signoff/bdrc/spec/transfer/sf/run.sp"
    path.write_text(path.read_text().replace("ibias vbias_supply ibias 1u", "ibias vbias_supply ibias 1.2u"))
    with pytest.raises(PlotError, match="decks of the corners differ"):
        plots.transfer_plot(gathered(folder))


def test_a_missing_deck_fails(build):
    folder, _ = build
    (folder / "signoff/bdrc/spec/enable/ss_cold/run.sp").unlink()
    with pytest.raises(PlotError, match="enable/ss_cold/run.sp is missing"):
        gathered(folder)


def test_the_samples_come_from_the_typical_corner_only(build):
    folder, _ = build
    study = folder / "study"
    first = study / "extracted_tt_seed_001_dc_out"
    (study / "extracted_fs_seed_001_dc_out").mkdir()
    assert gathered(folder).sample_corner == "tt"
    shutil.rmtree(first)
    with pytest.raises(PlotError, match="no first extracted mismatch sample at the typical corner tt"):
        gathered(folder)


# the whole script

def test_the_script_writes_every_plot(build, tmp_path):
    folder, corners = build
    output = tmp_path / "plots"
    assert plots.main(["--build", str(folder), "--output", str(output), "--project", str(project_of(folder))]) == 0
    assert sorted(path.name for path in output.iterdir()) == sorted(NAMES)
    netlist = hashlib.sha256((folder / "signoff/bdrc/netlists/bdrc.spice").read_bytes()).hexdigest()[:12]
    commit = (folder / "commit").read_text()
    date = provenance.date(folder / "signoff/bdrc/report.json")
    for name in NAMES:
        document = (output / name).read_bytes()
        assert len(document) < 150_000
        assert b"<dc:date>" not in document
        words = " ".join(texts(document))
        if name == "ratio_error.svg":
            assert "the make study run of 2026-01-01 00:00 UTC at commit 0123456789ab" in words
            assert netlist not in words
        else:
            assert (f"signoff run signoff/bdrc.toml of {date} at commit {commit}, on its extracted netlist "
                    f"bdrc.spice, sha256 {netlist}, a digest that changes with every extraction.") in words
            assert set(corners) <= set(texts(document))


def test_a_plot_drawn_twice_gives_the_same_bytes(build):
    folder, _ = build
    first = plots.svg(plots.enable_plot(gathered(folder)))
    second = plots.svg(plots.enable_plot(gathered(folder)))
    assert first == second
    assert first.startswith(b"<?xml")


def test_the_captions_take_the_bench_conditions_from_the_run(build):
    folder, _ = build
    runs = gathered(folder)
    captions = {draw.__name__: draw(runs).texts[0].get_text().replace("\n", " ")
                for draw in (plots.output_plot, plots.transfer_plot, plots.enable_plot)}
    assert "at Iin = 10 uA and IBIAS = 1 uA, the dc_out bench's sweep from 0 V to 1.2 V in steps of 5 mV" \
        in captions["output_plot"]
    assert "at Vout = 0.6 V and IBIAS = 1 uA, the transfer bench's sweep from 2 uA to 20 uA in steps of 50 nA" \
        in captions["transfer_plot"]
    assert "Iout into 200 fF in parallel with 60 kOhm at Iin = 10 uA after EN rises from 0 V to 1.2 V between " \
        "100 ns and 101 ns" in captions["enable_plot"]
    assert "EN crossing VDD/2 at 100.5 ns" in captions["enable_plot"]


def test_the_rout_plot_reads_the_synthetic_line(build):
    folder, _ = build
    tt = line(plots.rout_plot(gathered(folder)), "tt")
    volts, megohms = tt.get_xdata(), tt.get_ydata()
    assert megohms[volts <= 0.3] == pytest.approx(ROUT / 1e6, rel=1e-3)


# limit lines read back from the figures

def test_the_drawn_rout_limit_is_the_locked_table(build):
    folder, _ = build
    _, rows = plots.locked_table()
    limit = line(plots.rout_plot(gathered(folder)), "rout_limit")
    assert list(limit.get_ydata()) == [rows["rout"]["min"]] * 2
    assert list(limit.get_xdata()) == [0.3, 0.6]


def test_the_other_limit_lines_are_their_rows(build):
    # 0.40 V below VDD, 100.5 ns plus 500 ns, 3 % of 7 uA and 11 uA, and 3 %
    folder, _ = build
    runs = gathered(folder)
    assert line(plots.output_plot(runs), "output_drop_limit_1").get_xdata()[0] == pytest.approx(0.8)
    assert line(plots.enable_plot(runs), "settling_limit").get_xdata()[0] == pytest.approx(600.5)
    band = line(plots.transfer_plot(runs), "transfer_limit_high")
    assert list(band.get_xdata()) == pytest.approx([7, 11]) and list(band.get_ydata()) == pytest.approx([7.21, 11.33])
    assert list(line(plots.transfer_plot(runs), "transfer_limit_low").get_ydata()) == pytest.approx([6.79, 10.67])
    mismatch = plots.mismatch_plot(runs)
    assert line(mismatch, "mismatch_limit_low").get_xdata()[0] == -3
    assert line(mismatch, "mismatch_limit_high").get_xdata()[0] == 3


def test_a_limit_line_moves_with_its_row(build):
    folder, _ = build
    runs = gathered(folder)
    runs.rows["rout"] = {**runs.rows["rout"], "min": 5}
    runs.rows["settling"] = {**runs.rows["settling"], "max": 400}
    assert list(line(plots.rout_plot(runs), "rout_limit").get_ydata()) == [5, 5]
    assert line(plots.enable_plot(runs), "settling_limit").get_xdata()[0] == pytest.approx(500.5)


def test_a_row_without_its_limit_fails(build):
    folder, _ = build
    runs = gathered(folder)
    runs.rows["transfer"] = {key: value for key, value in runs.rows["transfer"].items() if key != "max"}
    with pytest.raises(PlotError, match="no max for row transfer"):
        plots.transfer_plot(runs)


def test_a_configuration_that_repeats_a_locked_row_fails(build, tmp_path):
    folder, _ = build
    config = tmp_path / "bdrc.toml"
    config.write_text(plots.CONFIG.read_text() + '\n[[spec]]\nname = "rout"\nfigure = "dc_out.rout_mohm"\nmin = 1\n')
    with pytest.raises(PlotError, match="repeats the locked rows rout"):
        plots.gather(folder, project=project_of(folder), config=config)


def run_script(folder, output):
    return subprocess.run([sys.executable, "-m", "sahmir.plots", "--build", str(folder), "--output", str(output),
                           "--project", str(project_of(folder))],
                          cwd=plots.PROJECT, capture_output=True, text=True, timeout=120)


def fails(folder, output, reason):
    result = run_script(folder, output)
    assert result.returncode == 1
    assert result.stderr.count("\n") == 1 and reason in result.stderr
    assert not output.exists()


def test_a_missing_corner_file_fails(build, tmp_path):
    folder, _ = build
    (folder / "signoff/bdrc/spec/transfer/ff_hot/transfer.txt").unlink()
    fails(folder, tmp_path / "plots", "transfer/ff_hot/transfer.txt is missing")


def test_a_corner_missing_from_values_fails(build, tmp_path):
    folder, _ = build
    path = folder / "signoff/bdrc/spec/values.csv"
    path.write_text("".join(line for line in path.read_text().splitlines(True) if not line.startswith("settling,fs,")))
    fails(folder, tmp_path / "plots", "0 values of settling at fs")


def test_an_empty_sweep_fails(build, tmp_path):
    folder, _ = build
    (folder / "signoff/bdrc/spec/dc_out/tt/sweep.txt").write_text("")
    fails(folder, tmp_path / "plots", "0 points")


def test_a_sweep_of_another_run_fails(build, tmp_path):
    folder, _ = build
    path = folder / "signoff/bdrc/spec/values.csv"
    lines = [line if not line.startswith("output_drop,sf,") else "output_drop,sf,0.2,V,layout"
             for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    fails(folder, tmp_path / "plots", "so they come from different runs")


def test_a_missing_netlist_or_samples_file_fails(build, tmp_path):
    folder, _ = build
    (folder / "study/extracted_samples.csv").unlink()
    fails(folder, tmp_path / "plots", "extracted_samples.csv is missing")
    (folder / "study/extracted_samples.csv").write_bytes(SAMPLES.read_bytes())
    (folder / "signoff/bdrc/netlists/bdrc.spice").unlink()
    fails(folder, tmp_path / "plots", "bdrc.spice is missing")


def test_an_enable_run_that_misses_the_edge_fails(build, tmp_path):
    folder, _ = build
    times, currents = enable()
    late = times >= 200e-9
    (folder / "signoff/bdrc/spec/enable/sf/enable.txt").write_text(
        "".join(f" {t:.10e}  {i:.10e} \n" for t, i in zip(times[late], currents[late])))
    fails(folder, tmp_path / "plots", "not across EN at VDD/2 at 100.5 ns")


# provenance

def test_a_run_without_its_report_fails(build):
    folder, _ = build
    (folder / "signoff/bdrc/report.json").unlink()
    with pytest.raises(PlotError, match="report.json is missing"):
        plots.gather(folder, project=project_of(folder))


def test_a_run_of_another_netlist_fails(build):
    folder, _ = build
    (project_of(folder) / "netlist" / "bdrc.spice").write_text("* changed since the run\n")
    with pytest.raises(PlotError, match="differ from commit"):
        plots.gather(folder, project=project_of(folder))


@pytest.mark.parametrize("text", ["commit 0123456789ab\n", "commit 0123456789ab\ndate\n", "date 2026\nwhen now\n"])
def test_a_garbled_study_stamp_fails(build, text):
    folder, _ = build
    (folder / "study" / "run.txt").write_text(text)
    with pytest.raises(PlotError, match="one commit line and one date line"):
        plots.gather(folder, project=project_of(folder))


def test_the_samples_are_those_of_the_typical_corner_beside_others(build):
    folder, corners = build
    first = folder / "study" / plots.job_name(plots.EXTRACTED, "tt", "dc_out", 1)
    for corner in ("ff_hot", "ff_cold"):
        shutil.copytree(first, folder / "study" / plots.job_name(plots.EXTRACTED, corner, "dc_out", 1))
    corner, _ = plots.sample_run(folder / "study", corners)
    assert corner == "tt"


def test_a_study_without_the_typical_corners_first_sample_fails(build):
    folder, corners = build
    shutil.rmtree(folder / "study" / plots.job_name(plots.EXTRACTED, "tt", "dc_out", 1))
    with pytest.raises(plots.PlotError, match="no first extracted mismatch sample at the typical corner tt"):
        plots.sample_run(folder / "study", corners)
