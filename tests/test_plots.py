import hashlib
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

import numpy as np
import pytest

from cases.plots_build import ROUT, SAMPLES, SWEEP, VALUES, enable, project_of, write_build
from sahmir import plots, provenance
from sahmir.plots import Axis, Bars, Marker, Plot, PlotError, Series

SVG = "{http://www.w3.org/2000/svg}"
NAMES = ["iout_vout.svg", "rout_vout.svg", "iout_iin.svg", "enable.svg", "ratio_error.svg"]


def texts(document: str) -> list[str]:
    return [element.text for element in ElementTree.fromstring(document).iter(f"{SVG}text")]


def small_plot(caption: str = "a caption", points: int = 3) -> Plot:
    xs = np.linspace(0, 1, points)
    return Plot("small", Axis("Vout (V)", 0, 1), Axis("Iout (uA)", 0, 10), caption,
                [Series("tt", xs, 5 + xs, "#000000")])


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
    runs = plots.gather(folder, project=project_of(folder))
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
    plot = plots.mismatch_plot(plots.gather(folder, project=project_of(folder)))
    samples = plots.read_samples(SAMPLES)
    sigma = np.std(samples, ddof=1)
    lines = sorted(marker.x for marker in plot.markers)
    assert lines == pytest.approx([-3, samples.mean() - 3 * sigma, samples.mean() + 3 * sigma, 3])
    assert "12 rows" in plot.caption
    assert hashlib.sha256(SAMPLES.read_bytes()).hexdigest()[:12] in plot.caption


def test_a_mismatch_row_of_another_statistic_fails(build):
    folder, _ = build
    runs = plots.gather(folder, project=project_of(folder))
    runs.rows["mismatch"] = {**runs.rows["mismatch"], "statistic": "sigma"}
    with pytest.raises(PlotError, match="three sigma"):
        plots.mismatch_plot(runs)


# axes

def test_span_takes_least_and_greatest_in_either_order():
    assert plots.span([-0.4, 10.004]) == (-2, 12)
    assert plots.span([10.004, -0.4]) == (-2, 12)
    assert plots.span([45.0, 2.0, 0.6], log=True) == (0.1, 100)
    assert plots.span([0.6, 45.0, 2.0], log=True) == (0.1, 100)
    with pytest.raises(PlotError, match="log axis"):
        plots.span([0.0, 1.0], log=True)


def test_ticks_and_labels():
    axis = Axis("Vout (V)", 0, 1.2)
    assert [plots.label(value, axis) for value in plots.ticks(axis)] == ["0", "0.2", "0.4", "0.6", "0.8", "1.0", "1.2"]
    decades = Axis("Rout (MOhm)", 0.1, 100, log=True)
    assert [plots.label(value, decades) for value in plots.ticks(decades)] == ["0.1", "1", "10", "100"]


# enable decimation

def test_decimation_keeps_the_edge():
    times = np.arange(30000) * 1e-10
    currents = np.where(times < 100.05e-9, 0.0, 10e-6)
    edge = int(np.argmax(currents > 0))
    kept_times, kept_currents = plots.decimated(times, currents)
    assert times[edge - 1] in kept_times and times[edge] in kept_times
    assert len(kept_times) == 4
    assert kept_currents[list(kept_times).index(times[edge])] == 10e-6


def test_decimation_keeps_the_kink_of_a_settling_edge_within_its_tolerance():
    times, currents = enable(30001)
    kept_times, kept_currents = plots.decimated(times, currents)
    assert len(kept_times) < 300
    assert np.isclose(kept_times, 100.5e-9, rtol=0, atol=1e-15).any()

    # each point left out lies within the tolerance of the chord between the kept points around it, with both
    # axes scaled to their spans
    x = times / times[-1]
    y = currents / currents.max()
    kept = np.searchsorted(times, kept_times)
    after = np.clip(np.searchsorted(kept, np.arange(len(times))), 1, len(kept) - 1)
    first, last = kept[after - 1], kept[after]
    across, up = x[last] - x[first], y[last] - y[first]
    distance = np.abs(up * (x - x[first]) - across * (y - y[first])) / np.hypot(across, up)
    assert distance.max() <= plots.DECIMATION


# SVG writer

def test_svg_is_well_formed_with_its_caption():
    caption = ("Iout against Vout at Iin = 10 uA & IBIAS < 2 uA, the dc_out bench's sweep from 0 V to 1.2 V in steps "
               "of 5 mV. From signoff run signoff/bdrc.toml on the extracted netlist bdrc.spice, sha256 0123456789ab.")
    document = plots.render(small_plot(caption))
    root = ElementTree.fromstring(document)
    assert root.tag == f"{SVG}svg"
    assert " ".join(texts(document)[-2:]) == caption
    assert len(root.findall(f"{SVG}polyline")) == 1
    assert {"Vout (V)", "Iout (uA)", "tt"} <= set(texts(document))


def test_an_empty_plot_fails():
    plot = small_plot(points=1)
    with pytest.raises(PlotError, match="nothing to draw"):
        plots.render(plot)
    plot.series = []
    with pytest.raises(PlotError, match="nothing to draw"):
        plots.render(plot)
    plot.bars = Bars("samples", 0, 0.1, (0, 0))
    with pytest.raises(PlotError, match="nothing to draw"):
        plots.render(plot)


def test_a_reversed_axis_fails():
    plot = small_plot()
    plot.x = Axis("Vout (V)", 1, 0)
    with pytest.raises(PlotError, match="runs from 1 to 0"):
        plots.render(plot)


def test_bars_and_markers_are_drawn():
    plot = Plot("bars", Axis("error (%)", -4, 4), Axis("samples", 0, 10), "bars",
                markers=[Marker("limit", "#d62728", "6 4", x=3), Marker("limit", "#d62728", "6 4", x=-3)],
                bars=Bars("samples", -1, 0.5, (1, 0, 4, 2)))
    root = ElementTree.fromstring(plots.render(plot))
    assert len([rect for rect in root.iter(f"{SVG}rect") if rect.get("stroke-width") == "0.5"]) == 3
    assert texts(plots.render(plot)).count("limit") == 1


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
        document = (output / name).read_text()
        assert len(document.encode()) < 60_000
        words = " ".join(texts(document))
        if name == "ratio_error.svg":
            assert "the make study run of 2026-01-01 00:00 UTC at commit 0123456789ab" in words
            assert netlist not in words
        else:
            assert (f"signoff run signoff/bdrc.toml of {date} at commit {commit}, on its extracted netlist "
                    f"bdrc.spice, sha256 {netlist}, a digest that changes with every extraction.") in words
            assert set(corners) <= set(texts(document))


def test_the_rout_plot_reads_the_synthetic_line(build):
    folder, _ = build
    plot = plots.rout_plot(plots.gather(folder, project=project_of(folder)))
    tt = next(series for series in plot.series if series.name == "tt")
    assert tt.ys[tt.xs <= 0.3] == pytest.approx(ROUT / 1e6, rel=1e-3)
    assert plot.markers[0].y == 2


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
    fails(folder, tmp_path / "plots", "not across EN at 100 ns")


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
