import argparse
import csv
import hashlib
import math
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass, field
from pathlib import Path
from xml.sax.saxutils import escape, quoteattr

import numpy as np

from . import measure, provenance

PROJECT = Path(__file__).resolve().parents[1]
LIMITS = PROJECT / "signoff" / "bdrc.limits.toml"
RUN = "signoff run signoff/bdrc.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE_COLUMNS = ["seed", "ratio_error_pct"]

# the rows whose values.csv entries show that each bench ran at a corner on the extracted netlist
BENCH_ROWS = {"dc_out": "output_drop", "transfer": "transfer", "enable": "settling"}

# points of the least-squares line through which the local Rout is taken, an odd count centred on each Vout
WINDOW = 9

# a point of the enable transient is left out when it lies this share of the run's spans from the line drawn
DECIMATION = 0.001

HISTOGRAM_BINS = 20

# EN rises from 0 to VDD between 100 ns and 101 ns in benches/enable.sp
ENABLE_NS = 100

COLORS = ("#000000", "#d62728", "#1f77b4", "#9467bd", "#ff7f0e", "#2ca02c", "#8c564b", "#e377c2")

# drawing sizes in pixels
LEFT = 72
TOP = 16
WIDTH = 480
HEIGHT = 300
LEGEND = 150
CAPTION_CHARACTERS = 112
LINE = 15


class PlotError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


@dataclass(frozen=True)
class Axis:
    title: str
    low: float
    high: float
    log: bool = False


@dataclass(frozen=True)
class Series:
    name: str
    xs: np.ndarray
    ys: np.ndarray
    color: str
    dash: str = ""


@dataclass(frozen=True)
class Marker:
    name: str
    color: str
    dash: str
    x: float | None = None
    y: float | None = None


@dataclass(frozen=True)
class Bars:
    name: str
    start: float
    width: float
    counts: tuple[int, ...]
    color: str = "#9ab6d3"


@dataclass
class Plot:
    name: str
    x: Axis
    y: Axis
    caption: str
    series: list[Series] = field(default_factory=list)
    markers: list[Marker] = field(default_factory=list)
    bars: Bars | None = None


def locked_table(path: Path = LIMITS) -> tuple[dict[str, float], dict[str, dict]]:
    """The corners of the locked table with their VDD, and its rows by name."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"the locked table {path.name} is unreadable: {error}") from None
    corners = {}
    for entry in table.get("corner", []):
        vdd = entry.get("vdd")
        if not isinstance(entry.get("name"), str) or not isinstance(vdd, (int, float)) or vdd <= 0:
            raise PlotError(f"a corner of {path.name} has no name or no positive vdd: {entry!r}")
        corners[entry["name"]] = float(vdd)
    if not corners:
        raise PlotError(f"{path.name} has no corners")
    return corners, {entry.get("name"): entry for entry in table.get("spec", [])}


def bound(rows: dict[str, dict], name: str, key: str) -> float:
    value = rows.get(name, {}).get(key)
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise PlotError(f"the locked table has no {key} for row {name}")
    return float(value)


def number(text: str, what: str) -> float:
    try:
        value = float(text)
    except ValueError:
        raise PlotError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value):
        raise PlotError(f"{what} is not finite: {text!r}")
    return value


def read_text(path: Path) -> str:
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    try:
        return path.read_text()
    except (OSError, UnicodeDecodeError) as error:
        raise PlotError(f"{path} is unreadable: {error}") from None


def read_table(path: Path) -> list[list[str]]:
    try:
        return list(csv.reader(read_text(path).splitlines()))
    except csv.Error as error:
        raise PlotError(f"{path} is not a table: {error}") from None


def read_values(path: Path) -> list[Value]:
    """The rows of the sign-off's values.csv, refused unless every line has its five columns and a number."""
    lines = read_table(path)
    if not lines or lines[0] != COLUMNS:
        raise PlotError(f"{path.name} does not begin with the columns {','.join(COLUMNS)}")
    values = []
    for line_number, words in enumerate(lines[1:], 2):
        if len(words) != len(COLUMNS):
            raise PlotError(f"line {line_number} of {path.name} has {len(words)} columns, not {len(COLUMNS)}")
        value = number(words[2], f"the value on line {line_number} of {path.name}")
        values.append(Value(words[0], words[1], value, words[3], words[4]))
    if not values:
        raise PlotError(f"{path.name} has no rows")
    return values


def at_corners(values: list[Value], row: str, corners: dict[str, float]) -> dict[str, float]:
    """The row's value at each corner, refused unless the run gave one on the extracted netlist at every corner."""
    found = {}
    for corner in corners:
        entries = [value for value in values if value.row == row and value.where == corner]
        if len(entries) != 1:
            raise PlotError(f"values.csv has {len(entries)} values of {row} at {corner}, not one")
        if entries[0].netlist != "layout":
            raise PlotError(f"{row} at {corner} ran on the {entries[0].netlist} netlist, not the extracted one")
        found[corner] = entries[0].value
    return found


def read_columns(path: Path) -> tuple[np.ndarray, np.ndarray]:
    """The two columns of an ngspice wrdata file, refused unless the first rises and both are finite."""
    first, second = [], []
    for line_number, line in enumerate(read_text(path).splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise PlotError(f"line {line_number} of {path} has {len(words)} columns, not 2")
        first.append(number(words[0], f"line {line_number} of {path}"))
        second.append(number(words[1], f"line {line_number} of {path}"))
    if len(first) < 2:
        raise PlotError(f"{path} has {len(first)} points, too few to draw")
    if any(b <= a for a, b in zip(first, first[1:])):
        raise PlotError(f"the first column of {path} does not rise")
    return np.array(first), np.array(second)


def read_samples(path: Path) -> np.ndarray:
    """The ratio errors in percent of the study's samples, one seed each."""
    lines = read_table(path)
    if not lines or lines[0] != SAMPLE_COLUMNS:
        raise PlotError(f"{path.name} does not begin with the columns {','.join(SAMPLE_COLUMNS)}")
    seeds, errors = set(), []
    for line_number, words in enumerate(lines[1:], 2):
        if len(words) != 2:
            raise PlotError(f"line {line_number} of {path.name} has {len(words)} columns, not 2")
        if not words[0].strip().isdigit():
            raise PlotError(f"the seed on line {line_number} of {path.name} is not a whole number: {words[0]!r}")
        if int(words[0]) in seeds:
            raise PlotError(f"seed {int(words[0])} appears twice in {path.name}")
        seeds.add(int(words[0]))
        errors.append(number(words[1], f"the ratio error on line {line_number} of {path.name}"))
    if len(errors) < 2:
        raise PlotError(f"{path.name} has {len(errors)} samples, too few for a sigma")
    return np.array(errors)


def digest(path: Path) -> str:
    if not path.is_file():
        raise PlotError(f"{path} is missing")
    return hashlib.sha256(path.read_bytes()).hexdigest()[:12]


def local_rout(volts: np.ndarray, currents: np.ndarray, window: int = WINDOW) -> tuple[np.ndarray, np.ndarray]:
    """Rout = -dVout/dIout in ohms at each Vout with a whole window, through the least-squares slope of Iout."""
    if window < 3 or window % 2 == 0:
        raise PlotError(f"the window of {window} points is not an odd count of at least 3")
    if len(volts) < window:
        raise PlotError(f"the sweep has {len(volts)} points, fewer than the window of {window}")
    spans = np.lib.stride_tricks.sliding_window_view(volts, window)
    levels = np.lib.stride_tricks.sliding_window_view(currents, window)
    offsets = spans - spans.mean(axis=1, keepdims=True)
    slopes = (offsets * (levels - levels.mean(axis=1, keepdims=True))).sum(axis=1) / (offsets ** 2).sum(axis=1)
    with np.errstate(divide="ignore"):
        return volts[window // 2:len(volts) - window // 2], -1 / slopes


def decimated(times: np.ndarray, values: np.ndarray, tolerance: float = DECIMATION) -> tuple[np.ndarray, np.ndarray]:
    """The points of a waveform that its line needs, each left-out point within the tolerance of that line.

    Distances are taken with both axes scaled to their spans, so the tolerance is a share of the plot.
    """
    if len(times) < 3:
        return times, values
    x = (times - times[0]) / (times[-1] - times[0])
    height = values.max() - values.min()
    y = (values - values.min()) / height if height > 0 else np.zeros_like(values)
    keep = np.zeros(len(times), dtype=bool)
    keep[[0, -1]] = True

    # split each stretch at its farthest point until every point lies near the chord of its stretch
    stretches = [(0, len(times) - 1)]
    while stretches:
        first, last = stretches.pop()
        if last - first < 2:
            continue
        across, up = x[last] - x[first], y[last] - y[first]
        inner = slice(first + 1, last)
        distance = np.abs(up * (x[inner] - x[first]) - across * (y[inner] - y[first])) / math.hypot(across, up)
        farthest = int(np.argmax(distance))
        if distance[farthest] > tolerance:
            middle = first + 1 + farthest
            keep[middle] = True
            stretches += [(first, middle), (middle, last)]
    return times[keep], values[keep]


def histogram(samples: np.ndarray, bins: int = HISTOGRAM_BINS) -> tuple[float, float, tuple[int, ...]]:
    """The first edge, the width and the counts of bins of a round width over the samples, every sample counted."""
    low, high = float(samples.min()), float(samples.max())
    if high == low:
        raise PlotError(f"all {len(samples)} samples are {low:g}, so they show no mismatch")
    width = step((high - low) / bins)

    # bins are counted by the floor of each sample over the width, so that the least sample falls in the first
    first = math.floor(low / width)
    places = np.floor(samples / width).astype(int) - first
    counts = np.bincount(places)
    return first * width, width, tuple(int(count) for count in counts)


def step(raw: float) -> float:
    """The least of 1, 2 and 5 times a power of ten that is at least raw."""
    magnitude = 10 ** math.floor(math.log10(raw))
    return next(m * magnitude for m in (1, 2, 5, 10) if m * magnitude >= raw * (1 - 1e-9))


def spacing(axis: Axis) -> float:
    """The round distance between the ticks of a linear axis, for at most 9 of them."""
    return step((axis.high - axis.low) / 8)


def ticks(axis: Axis) -> list[float]:
    if axis.log:
        return [10.0 ** k for k in range(round(math.log10(axis.low)), round(math.log10(axis.high)) + 1)]
    distance = spacing(axis)
    first = math.ceil(axis.low / distance - 1e-9)
    last = math.floor(axis.high / distance + 1e-9)
    return [k * distance for k in range(first, last + 1)]


def label(value: float, axis: Axis) -> str:
    if axis.log:
        return f"{value:g}"
    places = max(0, -math.floor(math.log10(spacing(axis))))
    text = f"{value:.{places}f}"
    return "0" if float(text) == 0 else text


def span(values: list[float], log: bool = False) -> tuple[float, float]:
    """An axis range in round numbers that holds every value, whole decades on a log axis."""
    low, high = min(values), max(values)
    if log:
        if low <= 0:
            raise PlotError(f"a log axis cannot hold {low:g}")
        return 10.0 ** math.floor(math.log10(low)), 10.0 ** math.ceil(math.log10(high))
    if high == low:
        high, low = high + abs(high) * 0.1 + 1e-12, low - abs(low) * 0.1 - 1e-12
    distance = step((high - low) / 6)
    return math.floor(low / distance + 1e-9) * distance, math.ceil(high / distance - 1e-9) * distance


def render(plot: Plot) -> str:
    """The plot as a standalone SVG document, refused when it would be empty."""
    drawn = [s for s in plot.series if (np.isfinite(s.xs) & np.isfinite(s.ys)).sum() >= 2]
    if not drawn and not (plot.bars and sum(plot.bars.counts)):
        raise PlotError(f"the plot {plot.name} has nothing to draw")
    for axis in (plot.x, plot.y):
        if not axis.high > axis.low or axis.log and axis.low <= 0:
            raise PlotError(f"the {axis.title} axis of {plot.name} runs from {axis.low:g} to {axis.high:g}")

    def scale(value, axis, length):
        if axis.log:
            with np.errstate(divide="ignore", invalid="ignore"):
                return (np.log10(value) - math.log10(axis.low)) / math.log10(axis.high / axis.low) * length
        return (np.asarray(value, dtype=float) - axis.low) / (axis.high - axis.low) * length

    def across(value):
        return LEFT + scale(value, plot.x, WIDTH)

    def down(value):
        return TOP + HEIGHT - scale(value, plot.y, HEIGHT)

    caption = textwrap.wrap(plot.caption, CAPTION_CHARACTERS)
    caption_top = TOP + HEIGHT + 56
    total_width = LEFT + WIDTH + LEGEND
    total_height = caption_top + LINE * len(caption)
    parts = [
        f'<svg xmlns="http://www.w3.org/2000/svg" width="{total_width}" height="{total_height}" '
        f'viewBox="0 0 {total_width} {total_height}" font-family="sans-serif" font-size="11">',
        f'<rect width="{total_width}" height="{total_height}" fill="white"/>',
    ]

    # grid, ticks and tick labels
    for value in ticks(plot.x):
        x = float(across(value))
        parts.append(f'<line x1="{x:.1f}" y1="{TOP}" x2="{x:.1f}" y2="{TOP + HEIGHT}" stroke="#e4e4e4"/>')
        parts.append(f'<line x1="{x:.1f}" y1="{TOP + HEIGHT}" x2="{x:.1f}" y2="{TOP + HEIGHT + 4}" stroke="black"/>')
        parts.append(f'<text x="{x:.1f}" y="{TOP + HEIGHT + 16}" text-anchor="middle">{label(value, plot.x)}</text>')
    for value in ticks(plot.y):
        y = float(down(value))
        parts.append(f'<line x1="{LEFT}" y1="{y:.1f}" x2="{LEFT + WIDTH}" y2="{y:.1f}" stroke="#e4e4e4"/>')
        parts.append(f'<line x1="{LEFT - 4}" y1="{y:.1f}" x2="{LEFT}" y2="{y:.1f}" stroke="black"/>')
        parts.append(f'<text x="{LEFT - 7}" y="{y + 4:.1f}" text-anchor="end">{label(value, plot.y)}</text>')
    if plot.y.log:
        for decade in ticks(plot.y)[:-1]:
            for multiple in range(2, 10):
                y = float(down(decade * multiple))
                parts.append(f'<line x1="{LEFT - 2}" y1="{y:.1f}" x2="{LEFT}" y2="{y:.1f}" stroke="black"/>')

    # axis titles
    parts.append(f'<text x="{LEFT + WIDTH / 2:.1f}" y="{TOP + HEIGHT + 34}" text-anchor="middle" '
                 f'font-size="12">{escape(plot.x.title)}</text>')
    middle = TOP + HEIGHT / 2
    parts.append(f'<text x="18" y="{middle:.1f}" text-anchor="middle" font-size="12" '
                 f'transform="rotate(-90 18 {middle:.1f})">{escape(plot.y.title)}</text>')

    # data; the axes' spans hold every point, so the plot needs no clip path, which SVG Tiny viewers lack
    if plot.bars:
        bars = plot.bars
        bottom = TOP + HEIGHT
        for k, count in enumerate(bars.counts):
            if count:
                left = float(across(bars.start + k * bars.width))
                right = float(across(bars.start + (k + 1) * bars.width))
                top = float(down(count))
                parts.append(f'<rect x="{left:.1f}" y="{top:.1f}" width="{right - left:.1f}" '
                             f'height="{bottom - top:.1f}" fill="{bars.color}" stroke="#4a6a8a" stroke-width="0.5"/>')
    for series in drawn:
        parts.append(polyline(across(series.xs), down(series.ys), series.color, series.dash))
    for marker in plot.markers:
        if marker.x is not None:
            x = float(across(marker.x))
            ends = (x, TOP, x, TOP + HEIGHT)
        else:
            y = float(down(marker.y))
            ends = (LEFT, y, LEFT + WIDTH, y)
        parts.append('<line x1="{:.1f}" y1="{:.1f}" x2="{:.1f}" y2="{:.1f}"'.format(*ends)
                     + f' stroke="{marker.color}" stroke-width="1.2"{dashing(marker.dash)}/>')
    parts.append(f'<rect x="{LEFT}" y="{TOP}" width="{WIDTH}" height="{HEIGHT}" fill="none" stroke="black"/>')

    # legend
    entries = [(s.name, s.color, s.dash) for s in drawn] + [(m.name, m.color, m.dash) for m in plot.markers]
    if plot.bars:
        entries.insert(0, (plot.bars.name, plot.bars.color, "bar"))
    entries = list(dict.fromkeys(entries))
    for k, (name, color, dash) in enumerate(entries):
        x, y = LEFT + WIDTH + 14, TOP + 10 + 16 * k
        if dash == "bar":
            parts.append(f'<rect x="{x}" y="{y - 5}" width="22" height="10" fill="{color}" stroke="#4a6a8a"/>')
        else:
            parts.append(f'<line x1="{x}" y1="{y}" x2="{x + 22}" y2="{y}" stroke="{color}" stroke-width="1.5"'
                         f'{dashing(dash)}/>')
        parts.append(f'<text x="{x + 28}" y="{y + 4}">{escape(name)}</text>')

    # caption
    for k, text in enumerate(caption):
        parts.append(f'<text x="8" y="{caption_top + LINE * k}">{escape(text)}</text>')
    parts.append("</svg>")
    return "\n".join(parts) + "\n"


def dashing(dash: str) -> str:
    return f" stroke-dasharray={quoteattr(dash)}" if dash else ""


def polyline(xs: np.ndarray, ys: np.ndarray, color: str, dash: str) -> str:
    """A polyline through the finite points, a point that rounds to the one before it left out."""
    points, last = [], None
    for x, y in zip(xs, ys):
        if not (math.isfinite(x) and math.isfinite(y)):
            continue
        text = f"{x:.1f},{y:.1f}"
        if text != last:
            points.append(text)
            last = text
    return (f'<polyline points="{" ".join(points)}" fill="none" stroke="{color}" stroke-width="1.2"'
            f'{dashing(dash)}/>')


def color(index: int) -> str:
    return COLORS[index % len(COLORS)]


def corner_list(corners) -> str:
    names = list(corners)
    return ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]


@dataclass(frozen=True)
class Runs:
    """What the sign-off run left for the plots, read and checked."""
    corners: dict[str, float]
    rows: dict[str, dict]
    sweeps: dict[str, tuple[np.ndarray, np.ndarray]]
    drops: dict[str, float]
    transfers: dict[str, tuple[np.ndarray, np.ndarray]]
    enables: dict[str, tuple[np.ndarray, np.ndarray]]
    samples: np.ndarray
    netlist: str
    samples_digest: str
    run_date: str
    run_commit: str
    study: str

    @property
    def provenance(self) -> str:
        return (f"From {RUN} of {self.run_date} at commit {self.run_commit}, on its extracted netlist bdrc.spice, "
                f"sha256 {self.netlist}, a digest that changes with every extraction.")


def study_stamp(path: Path) -> str:
    """The date and commit of the make study run that a stamp file of the study names."""
    try:
        commit, started = provenance.read_stamp(path)
    except provenance.ProvenanceError as error:
        raise PlotError(str(error)) from None
    return f"the make study run of {started} at commit {commit}"


def gather(build: Path, limits: Path = LIMITS, project: Path = PROJECT) -> Runs:
    corners, rows = locked_table(limits)
    root = build / "signoff" / "bdrc"
    try:
        run_date = provenance.date(root / "report.json")
        run_commit = provenance.run_commit(project, root / "report.json")
    except provenance.ProvenanceError as error:
        raise PlotError(str(error)) from None
    spec = root / "spec"
    values = read_values(spec / "values.csv")
    listed = {bench: at_corners(values, row, corners) for bench, row in BENCH_ROWS.items()}

    sweeps, drops = {}, {}
    for corner, vdd in corners.items():
        path = spec / "dc_out" / corner / "sweep.txt"
        sweeps[corner] = read_columns(path)
        try:
            drops[corner] = measure.output_drop(*map(list, sweeps[corner]), vdd)
        except measure.MeasureError as error:
            raise PlotError(f"{path}: {error}") from None

        # values.csv holds the bench's figure to six digits
        if abs(drops[corner] - listed["dc_out"][corner]) > 1e-5:
            raise PlotError(f"the sweep at {corner} gives an output drop of {drops[corner]:.6g} V and values.csv "
                            f"{listed['dc_out'][corner]:.6g} V, so they come from different runs")

    transfers = {corner: read_columns(spec / "transfer" / corner / "transfer.txt") for corner in corners}
    enables = {}
    for corner in corners:
        path = spec / "enable" / corner / "enable.txt"
        enables[corner] = read_columns(path)
        times = enables[corner][0]
        if not times[0] < ENABLE_NS * 1e-9 < times[-1]:
            raise PlotError(f"{path} runs from {times[0]:g} s to {times[-1]:g} s, not across EN at {ENABLE_NS} ns")

    samples_path = build / "study" / "extracted_samples.csv"
    return Runs(corners, rows, sweeps, drops, transfers, enables, read_samples(samples_path),
                digest(root / "netlists" / "bdrc.spice"), digest(samples_path), run_date, run_commit,
                study_stamp(build / "study" / provenance.STUDY_STAMP))


def median_step(values: np.ndarray) -> float:
    return float(np.median(np.diff(values)))


def output_plot(runs: Runs) -> Plot:
    volts = [v for xs, _ in runs.sweeps.values() for v in (xs.min(), xs.max())]
    microamps = [0.0] + [i * 1e6 for _, ys in runs.sweeps.values() for i in (ys.min(), ys.max())]
    first = next(iter(runs.sweeps.values()))[0]
    return Plot(
        "iout_vout",
        Axis("Vout (V)", *span(volts)),
        Axis("Iout (uA)", *span(microamps)),
        f"Iout against Vout at Iin = 10 uA and IBIAS = 1 uA, the dc_out bench's sweep from {first[0]:g} V to "
        f"{first[-1]:g} V in steps of {median_step(first) * 1e3:.3g} mV at {corner_list(runs.corners)}. "
        + runs.provenance,
        [Series(corner, xs, ys * 1e6, color(k)) for k, (corner, (xs, ys)) in enumerate(runs.sweeps.items())],
    )


def rout_plot(runs: Runs) -> Plot:
    limit = bound(runs.rows, "rout", "min")
    series, lowest = [], math.inf
    for k, (corner, (xs, ys)) in enumerate(runs.sweeps.items()):
        volts, ohms = local_rout(xs, ys)
        inside = volts <= runs.corners[corner] - runs.drops[corner]
        if not inside.any():
            raise PlotError(f"no Vout at {corner} with a whole window of {WINDOW} points is inside compliance")
        megohms = ohms[inside] / 1e6
        bad = ~np.isfinite(megohms) | (megohms <= 0)
        if bad.any():
            raise PlotError(f"the local Rout at {corner} is not positive at Vout = {volts[inside][bad][0]:g} V, "
                            f"so the sweep is too noisy for a window of {WINDOW} points")
        series.append(Series(corner, volts[inside], megohms, color(k)))
        lowest = min(lowest, float(volts[inside][0]))
    sweep_volts = [v for xs, _ in runs.sweeps.values() for v in (xs.min(), xs.max())]
    levels = [limit] + [m for s in series for m in (s.ys.min(), s.ys.max())]
    first = next(iter(runs.sweeps.values()))[0]
    drops = list(runs.drops.values())
    return Plot(
        "rout_vout",
        Axis("Vout (V)", *span(sweep_volts)),
        Axis("Rout (MOhm)", *span(levels, log=True), log=True),
        f"Local Rout = -dVout/dIout of the sweeps of Iout against Vout, each point the inverse slope of the "
        f"least-squares line through the {WINDOW} points ({(WINDOW - 1) * median_step(first) * 1e3:.3g} mV) centred "
        f"on it, drawn from {lowest:g} V up to VDD less each corner's output drop ({min(drops):.3f} V to "
        f"{max(drops):.3f} V, from the same sweeps). The dashed line is the rout row's limit of {limit:g} MOhm, "
        f"which the row applies to the chord from 0.3 V to 0.6 V. " + runs.provenance,
        series,
        [Marker(f"limit {limit:g} MOhm", "#d62728", "6 4", y=limit)],
    )


def transfer_plot(runs: Runs) -> Plot:
    microamps = [0.0] + [value * 1e6 for xs, ys in runs.transfers.values()
                         for value in (xs.min(), xs.max(), ys.min(), ys.max())]
    low, high = span(microamps)
    first = next(iter(runs.transfers.values()))[0]
    ideal = np.array([low, high])
    series = [Series(corner, xs * 1e6, ys * 1e6, color(k)) for k, (corner, (xs, ys)) in
              enumerate(runs.transfers.items())]
    series.append(Series("Iout = Iin", ideal, ideal, "#808080", "6 4"))
    return Plot(
        "iout_iin",
        Axis("Iin (uA)", low, high),
        Axis("Iout (uA)", low, high),
        f"Iout against Iin at Vout = 0.6 V and IBIAS = 1 uA, the transfer bench's sweep from {first[0] * 1e6:g} uA "
        f"to {first[-1] * 1e6:g} uA in steps of {median_step(first) * 1e6:.3g} uA at {corner_list(runs.corners)}. "
        f"The dashed line is Iout = Iin. " + runs.provenance,
        series,
    )


def enable_plot(runs: Runs) -> Plot:
    series, kept, total = [], 0, 0
    for k, (corner, (times, currents)) in enumerate(runs.enables.items()):
        times_kept, currents_kept = decimated(times, currents)
        kept += len(times_kept)
        total += len(times)
        series.append(Series(corner, times_kept * 1e9, currents_kept * 1e6, color(k)))
    nanoseconds = [t for s in series for t in (s.xs.min(), s.xs.max())]
    microamps = [0.0] + [i for s in series for i in (s.ys.min(), s.ys.max())]
    return Plot(
        "enable",
        Axis("time (ns)", *span(nanoseconds)),
        Axis("Iout (uA)", *span(microamps)),
        f"Iout into 200 fF in parallel with 60 kOhm at Iin = 10 uA after EN rises from 0 to VDD at {ENABLE_NS} ns "
        f"(dashed line), the enable bench's transient at {corner_list(runs.corners)}. The lines keep {kept} of the "
        f"{total} points, and every point left out lies within {DECIMATION:.1%} of its line, with both axes scaled to "
        f"the run's spans. "
        + runs.provenance,
        series,
        [Marker("EN rises", "#808080", "6 4", x=ENABLE_NS)],
    )


def mismatch_plot(runs: Runs) -> Plot:
    limit = bound(runs.rows, "mismatch", "max")
    if runs.rows["mismatch"].get("statistic") != "3sigma":
        raise PlotError("the mismatch row of the locked table does not judge three sigma")
    samples = runs.samples
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    start, width, counts = histogram(samples)

    # the lines at the limit and at three sigma stand clear of the frame, and the highest bar below the top
    reach = [start, start + width * len(counts), -1.1 * limit, 1.1 * limit, mean - 3.3 * sigma, mean + 3.3 * sigma]
    return Plot(
        "ratio_error",
        Axis("Iout/Iin - 1 (%)", *span(reach)),
        Axis("samples", 0, span([0, 1.1 * max(counts)])[1]),
        f"Ratio error Iout/Iin - 1 of the {len(samples)} mismatch samples that {runs.study} ran on its extracted "
        f"netlist at tt (extracted_samples.csv, {len(samples)} rows, sha256 {runs.samples_digest}), in bins of {width:g} %. "
        f"Mean {mean:.3f} %, sigma {sigma:.3f} % (n - 1), mean - 3 sigma {mean - 3 * sigma:.3f} % and "
        f"mean + 3 sigma {mean + 3 * sigma:.3f} % (dotted lines). The dashed lines at -{limit:g} % and +{limit:g} % "
        f"are the mismatch row's limit of {limit:g} %.",
        markers=[Marker("mean - 3 sigma", "#1f77b4", "2 3", x=mean - 3 * sigma),
                 Marker("mean + 3 sigma", "#1f77b4", "2 3", x=mean + 3 * sigma),
                 Marker(f"limit +/-{limit:g} %", "#d62728", "6 4", x=-limit),
                 Marker(f"limit +/-{limit:g} %", "#d62728", "6 4", x=limit)],
        bars=Bars("samples", start, width, counts),
    )


def plots(build: Path, limits: Path = LIMITS, project: Path = PROJECT) -> dict[str, str]:
    """Every plot's SVG text by file name, all drawn before any is written."""
    runs = gather(build, limits, project)
    drawn = [output_plot(runs), rout_plot(runs), transfer_plot(runs), enable_plot(runs), mismatch_plot(runs)]
    return {f"{plot.name}.svg": render(plot) for plot in drawn}


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sahmir.plots")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--output", type=Path, default=Path("doc") / "plots")
    parser.add_argument("--project", type=Path, default=PROJECT)
    arguments = parser.parse_args(argv)
    try:
        drawn = plots(arguments.build, project=arguments.project)
    except PlotError as error:
        print(f"plots: {error}", file=sys.stderr)
        return 1
    arguments.output.mkdir(parents=True, exist_ok=True)
    for name, text in drawn.items():
        path = arguments.output / name
        path.write_text(text)
        print(f"plots: wrote {path}, {len(text.encode())} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
