import argparse
import csv
import functools
import hashlib
import io
import math
import re
import statistics
import sys
import textwrap
import tomllib
from dataclasses import dataclass
from pathlib import Path

import matplotlib
import numpy as np
from matplotlib.figure import Figure

from . import measure, provenance
from .study.study import EXTRACTED, job_name

matplotlib.use("Agg")

PROJECT = Path(__file__).resolve().parents[1]
LIMITS = PROJECT / "signoff" / "bdrc.limits.toml"
CONFIG = PROJECT / "signoff" / "bdrc.toml"
RUN = "signoff run signoff/bdrc.toml"
COLUMNS = ["row", "where", "value", "unit", "netlist"]
SAMPLE_COLUMNS = ["seed", "ratio_error_pct"]

# the rows whose values.csv entries show that each bench ran at a corner on the extracted netlist
BENCH_ROWS = {"dc_out": "output_drop", "transfer": "transfer", "enable": "settling"}

# the deck that each bench leaves in its run folder
DECKS = {"dc_out": "dc_out.sp", "transfer": "run.sp", "enable": "run.sp"}

# points of the least-squares line through which the local Rout is taken, an odd count centred on each Vout
WINDOW = 9

HISTOGRAM_BINS = 20

SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
SPICE_NUMBER = re.compile(r"([+-]?(?:\d+\.?\d*|\.\d+)(?:e[+-]?\d+)?)(meg|[fpnumkgt])?[a-z]*", re.IGNORECASE)
PREFIXES = ((1e6, "M"), (1e3, "k"), (1.0, ""), (1e-3, "m"), (1e-6, "u"), (1e-9, "n"), (1e-12, "p"), (1e-15, "f"))

# text stays text in the SVG, and the hash salt fixes the ids of clip paths, so that equal figures give equal bytes
STYLE = {
    "svg.fonttype": "none",
    "svg.hashsalt": "sahmir",
    "font.family": "DejaVu Sans",
    "font.size": 9,
    "axes.grid": True,
    "axes.axisbelow": True,
    "grid.color": "#e4e4e4",
    "lines.linewidth": 1.2,
    "legend.fontsize": 8,
    "legend.frameon": False,
}
CORNER_COLORS = ("#000000", "#1f77b4", "#ff7f0e", "#2ca02c", "#9467bd", "#8c564b", "#e377c2", "#17becf")
LIMIT_COLOR = "#d62728"
GUIDE_COLOR = "#808080"

# figure sizes in inches
WIDTH = 7.5
PANEL = 3.0
ABOVE = 0.15
BELOW = 0.6
CAPTION_LINE = 0.16
CAPTION_CHARACTERS = 118


class PlotError(ValueError):
    pass


@dataclass(frozen=True)
class Value:
    row: str
    where: str
    value: float
    unit: str
    netlist: str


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


def own_rows(path: Path = CONFIG) -> dict[str, dict]:
    """The rows that the sign-off configuration adds to the locked table, by name."""
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise PlotError(f"the configuration {path.name} is unreadable: {error}") from None
    return {entry.get("name"): entry for entry in table.get("spec", [])}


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


def spice_number(text: str, what: str, parameters: dict[str, float]) -> float:
    """A SPICE number with its scale suffix, or a braced parameter of the deck."""
    braced = re.fullmatch(r"\{(\w+)\}", text)
    if braced:
        name = braced.group(1).lower()
        if name not in parameters:
            raise PlotError(f"{what} is the parameter {name}, which the deck does not set")
        return parameters[name]
    match = SPICE_NUMBER.fullmatch(text)
    if not match:
        raise PlotError(f"{what} is not a SPICE number: {text!r}")
    return float(match.group(1)) * SCALES.get((match.group(2) or "").lower(), 1.0)


@dataclass(frozen=True)
class Deck:
    """The element lines, parameters and control lines of a deck that a bench ran, in lower case."""
    path: Path
    elements: dict[str, list[str]]
    parameters: dict[str, float]
    control: tuple[str, ...]

    def words(self, name: str) -> list[str]:
        if name not in self.elements:
            raise PlotError(f"{self.path} has no element {name}")
        return self.elements[name]

    def value(self, name: str) -> float:
        """The DC value of a source or the value of a resistor or capacitor, after its two nodes."""
        words = self.words(name)[2:]
        if words[:1] == ["dc"]:
            words = words[1:]
        if not words:
            raise PlotError(f"the element {name} of {self.path} has no value")
        return spice_number(words[0], f"the value of {name} in {self.path}", self.parameters)

    def pwl(self, name: str) -> list[tuple[float, float]]:
        """The time and value pairs of a piecewise linear source, refused unless time rises."""
        match = re.search(r"pwl\s*\(([^)]*)\)", " ".join(self.words(name)[2:]))
        if not match:
            raise PlotError(f"the element {name} of {self.path} is not a pwl source")
        what = f"the pwl of {name} in {self.path}"
        numbers = [spice_number(word, what, self.parameters) for word in match.group(1).replace(",", " ").split()]
        if len(numbers) < 4 or len(numbers) % 2:
            raise PlotError(f"{what} has {len(numbers)} numbers, not two or more pairs")
        points = list(zip(numbers[::2], numbers[1::2]))
        if any(later[0] <= earlier[0] for earlier, later in zip(points, points[1:])):
            raise PlotError(f"the times of {what} do not rise")
        return points

    def finds(self, vector: str) -> list[float]:
        """The points at which the control block's meas lines find a vector."""
        pattern = re.compile(rf"meas\s+\w+\s+\w+\s+find\s+{re.escape(vector)}\s+at\s*=\s*(\S+)")
        return [spice_number(match.group(1), f"a meas of {vector} in {self.path}", self.parameters)
                for match in map(pattern.match, self.control) if match]


def read_deck(path: Path, vdd: float) -> Deck:
    """A deck after its title line, with continuation lines joined and {vdd} set unless the deck sets it."""
    lines = [line.strip() for line in measure.joined(read_text(path).lower())[1:]]
    lines = [line for line in lines if line and not line.startswith("*")]
    elements, parameters, control, inside = {}, {"vdd": vdd}, [], False
    for line in lines:
        words = line.split()
        if words[0] == ".control":
            inside = True
        elif words[0] == ".endc":
            inside = False
        elif inside:
            control.append(line)
        elif words[0] == ".param":
            for name, text in re.findall(r"(\w+)\s*=\s*(\S+)", line):
                parameters[name] = spice_number(text, f"the parameter {name} of {path}", parameters)
        elif not words[0].startswith("."):
            elements[words[0]] = words[1:]
    if not elements:
        raise PlotError(f"{path} has no elements")
    return Deck(path, elements, parameters, tuple(control))


def agreed(decks: dict[str, Deck], read) -> float:
    """A bench condition that every corner's deck gives alike, refused when two corners differ."""
    found = {corner: read(deck) for corner, deck in decks.items()}
    if len(set(found.values())) != 1:
        raise PlotError(f"the decks of the corners differ: {found}")
    return next(iter(found.values()))


def quantity(value: float, unit: str) -> str:
    """A value with the SI prefix that leaves between 1 and 1000 in front, volts kept in volts."""
    value = float(f"{value:.3g}")
    if value == 0 or unit == "V":
        return f"{value:g} {unit}"
    scale, prefix = next(((s, p) for s, p in PREFIXES if abs(value) >= s * (1 - 1e-9)), PREFIXES[-1])
    return f"{value / scale:.3g} {prefix}{unit}"


def corner_list(corners) -> str:
    names = list(corners)
    return ", ".join(names[:-1]) + f" and {names[-1]}" if len(names) > 1 else names[0]


@dataclass(frozen=True)
class Edge:
    start: float
    end: float
    low: float
    high: float
    crossing: float


def rising_edge(points: list[tuple[float, float]], level: float) -> Edge:
    """The first segment of a pwl that rises through a level, with the time of the crossing."""
    for (start, low), (end, high) in zip(points, points[1:]):
        if low < level <= high:
            return Edge(start, end, low, high, start + (level - low) / (high - low) * (end - start))
    raise PlotError(f"the pwl {points} never rises through {level:g}")


@dataclass(frozen=True)
class Runs:
    """What the sign-off run and the study left for the plots, read and checked."""
    corners: dict[str, float]
    rows: dict[str, dict]
    sweeps: dict[str, tuple[np.ndarray, np.ndarray]]
    drops: dict[str, float]
    transfers: dict[str, tuple[np.ndarray, np.ndarray]]
    enables: dict[str, tuple[np.ndarray, np.ndarray]]
    edge: Edge
    decks: dict[str, dict[str, Deck]]
    samples: np.ndarray
    sample_corner: str
    sample_deck: Deck
    netlist: str
    samples_digest: str
    run_date: str
    run_commit: str
    study: str

    @property
    def provenance(self) -> str:
        return (f"From {RUN} of {self.run_date} at commit {self.run_commit}, on its extracted netlist bdrc.spice, "
                f"sha256 {self.netlist}, a digest that changes with every extraction.")

    def condition(self, bench: str, read) -> float:
        return agreed(self.decks[bench], read)

    def value(self, bench: str, name: str) -> float:
        return self.condition(bench, lambda deck: deck.value(name))


def study_stamp(path: Path) -> str:
    """The date and commit of the make study run that a stamp file of the study names."""
    try:
        commit, started = provenance.read_stamp(path)
    except provenance.ProvenanceError as error:
        raise PlotError(str(error)) from None
    return f"the make study run of {started} at commit {commit}"


def sample_run(study: Path, corners: dict[str, float]) -> tuple[str, Deck]:
    """The typical corner, the first of the locked table, whose extracted samples the study writes, and the deck of
    its first sample."""
    corner = next(iter(corners), None)
    folder = study / job_name(EXTRACTED, corner or "", "dc_out", 1)
    if corner is None or not folder.is_dir():
        raise PlotError(f"{study} holds no first extracted mismatch sample at the typical corner {corner}")
    return corner, read_deck(folder / DECKS["dc_out"], corners[corner])


def gather(build: Path, limits: Path = LIMITS, project: Path = PROJECT, config: Path = CONFIG) -> Runs:
    corners, rows = locked_table(limits)
    added = own_rows(config)
    if set(added) & set(rows):
        raise PlotError(f"{config.name} repeats the locked rows {', '.join(sorted(set(added) & set(rows)))}")
    rows |= added
    root = build / "signoff" / "bdrc"
    try:
        run_date = provenance.date(root / "report.json")
        run_commit = provenance.run_commit(project, root / "report.json")
    except provenance.ProvenanceError as error:
        raise PlotError(str(error)) from None
    spec = root / "spec"
    values = read_values(spec / "values.csv")
    listed = {bench: at_corners(values, row, corners) for bench, row in BENCH_ROWS.items()}
    decks = {bench: {corner: read_deck(spec / bench / corner / name, vdd) for corner, vdd in corners.items()}
             for bench, name in DECKS.items()}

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
    edge = agreed(decks["enable"], lambda deck: rising_edge(deck.pwl("ven"), deck.parameters["vdd"] / 2))
    enables = {}
    for corner in corners:
        path = spec / "enable" / corner / "enable.txt"
        enables[corner] = read_columns(path)
        times = enables[corner][0]
        if not times[0] < edge.crossing < times[-1]:
            raise PlotError(f"{path} runs from {times[0]:g} s to {times[-1]:g} s, not across EN at VDD/2 at "
                            f"{edge.crossing * 1e9:g} ns")

    study = build / "study"
    samples_path = study / "extracted_samples.csv"
    samples = read_samples(samples_path)
    sample_corner, sample_deck = sample_run(study, corners)
    return Runs(corners, rows, sweeps, drops, transfers, enables, edge, decks, samples, sample_corner, sample_deck,
                digest(root / "netlists" / "bdrc.spice"), digest(samples_path), run_date, run_commit,
                study_stamp(study / provenance.STUDY_STAMP))


def median_step(values: np.ndarray) -> float:
    return float(np.median(np.diff(values)))


def styled(draw):
    """A drawing step under the house style, which matplotlib reads when an artist is made and when it is saved."""
    @functools.wraps(draw)
    def drawn(*arguments, **keywords):
        with matplotlib.rc_context(STYLE):
            return draw(*arguments, **keywords)
    return drawn


def frame(caption: str):
    """A figure of one plot with the legend to its right and the caption wrapped below."""
    lines = textwrap.wrap(caption, CAPTION_CHARACTERS)
    caption_height = CAPTION_LINE * len(lines) + 0.1
    height = ABOVE + PANEL + BELOW + caption_height
    figure = Figure(figsize=(WIDTH, height))
    axes = figure.add_axes((0.09, (BELOW + caption_height) / height, 0.66, PANEL / height))
    axes.set_prop_cycle(color=CORNER_COLORS)
    figure.text(0.01, (caption_height - 0.05) / height, "\n".join(lines), va="top", fontsize=8)
    return figure, axes


def traces(axes, curves: dict[str, tuple[np.ndarray, np.ndarray]], across: float, up: float) -> None:
    """One line a corner, each axis scaled into the unit of the plot."""
    for corner, (xs, ys) in curves.items():
        axes.plot(xs * across, ys * up, label=corner)


def finished(figure: Figure, axes, across: str, up: str) -> Figure:
    """The figure with its axis titles and the legend to the right of its plot."""
    axes.set_xlabel(across)
    axes.set_ylabel(up)
    axes.legend(loc="upper left", bbox_to_anchor=(1.02, 1.0), borderaxespad=0)
    return figure


def microamps(value: float) -> str:
    return quantity(value, "A")


@styled
def output_plot(runs: Runs) -> Figure:
    limit = bound(runs.rows, "output_drop", "max")
    iin = runs.value("dc_out", "iin")
    ibias = runs.value("dc_out", "ibias")
    first = next(iter(runs.sweeps.values()))[0]
    supplies = sorted(set(runs.corners.values()))
    edges = " and ".join(f"{vdd - limit:g} V" for vdd in supplies)
    figure, axes = frame(
        f"Iout against Vout at Iin = {microamps(iin)} and IBIAS = {microamps(ibias)}, the dc_out bench's sweep from "
        f"{first[0]:g} V to {first[-1]:g} V in steps of {median_step(first) * 1e3:.3g} mV at "
        f"{corner_list(runs.corners)}. The dashed line at Vout = {edges} is VDD less the output_drop row's limit of "
        f"{limit:g} V, up to which the row needs Iout at {measure.DROP_FRACTION:.0%} or more of its line through "
        f"{measure.FLAT_LOW:g} V and {measure.FLAT_HIGH:g} V. " + runs.provenance)
    traces(axes, runs.sweeps, 1, 1e6)
    for k, vdd in enumerate(supplies):
        axes.axvline(vdd - limit, color=LIMIT_COLOR, linestyle="--", gid=f"output_drop_limit_{k + 1}",
                     label=f"output_drop limit {limit:g} V" if k == 0 else "_nolegend_")
    axes.set_xlim(first[0], first[-1])
    return finished(figure, axes, "Vout (V)", "Iout (uA)")


@styled
def rout_plot(runs: Runs) -> Figure:
    limit = bound(runs.rows, "rout", "min")
    inside_compliance, lowest = {}, math.inf
    for corner, (xs, ys) in runs.sweeps.items():
        volts, ohms = local_rout(xs, ys)
        inside = volts <= runs.corners[corner] - runs.drops[corner]
        if not inside.any():
            raise PlotError(f"no Vout at {corner} with a whole window of {WINDOW} points is inside compliance")
        megohms = ohms[inside] / 1e6
        bad = ~np.isfinite(megohms) | (megohms <= 0)
        if bad.any():
            raise PlotError(f"the local Rout at {corner} is not positive at Vout = {volts[inside][bad][0]:g} V, "
                            f"so the sweep is too noisy for a window of {WINDOW} points")
        inside_compliance[corner] = (volts[inside], megohms)
        lowest = min(lowest, float(volts[inside][0]))
    first = next(iter(runs.sweeps.values()))[0]
    drops = list(runs.drops.values())
    low, high = measure.FLAT_LOW, measure.FLAT_HIGH
    figure, axes = frame(
        f"Local Rout = -dVout/dIout of the sweeps of Iout against Vout, each point the inverse slope of the "
        f"least-squares line through the {WINDOW} points ({(WINDOW - 1) * median_step(first) * 1e3:.3g} mV) centred "
        f"on it, drawn from {lowest:g} V up to VDD less each corner's output drop ({min(drops):.3f} V to "
        f"{max(drops):.3f} V, from the same sweeps). The dashed line is the rout row's limit of {limit:g} MOhm over "
        f"the chord from {low:g} V to {high:g} V to which the row applies it. " + runs.provenance)
    traces(axes, inside_compliance, 1, 1)
    axes.plot([low, high], [limit, limit], color=LIMIT_COLOR, linestyle="--", gid="rout_limit",
              label=f"rout limit {limit:g} MOhm")
    axes.set_yscale("log")
    axes.set_xlim(first[0], first[-1])
    return finished(figure, axes, "Vout (V)", "Rout (MOhm)")


@styled
def transfer_plot(runs: Runs) -> Figure:
    limit = bound(runs.rows, "transfer", "max")
    vout = runs.value("transfer", "vout")
    ibias = runs.value("transfer", "ibias")
    window = runs.condition("transfer", lambda deck: tuple(sorted(deck.finds("ratio_error"))))
    if len(window) != 2:
        raise PlotError(f"the transfer deck finds ratio_error at {len(window)} points, not at the two ends of its "
                        f"window")
    first = next(iter(runs.transfers.values()))[0]
    figure, axes = frame(
        f"Iout against Iin at Vout = {vout:g} V and IBIAS = {microamps(ibias)}, the transfer bench's sweep from "
        f"{microamps(first[0])} to {microamps(first[-1])} in steps of {microamps(median_step(first))} at "
        f"{corner_list(runs.corners)}. The dotted line is Iout = Iin, and the dashed lines from "
        f"{microamps(window[0])} to {microamps(window[1])} are the transfer row's band of {limit:g} % around it, "
        f"over the inputs that the row judges. " + runs.provenance)
    traces(axes, runs.transfers, 1e6, 1e6)
    reach = np.array([min(xs.min() for xs, _ in runs.transfers.values()),
                      max(xs.max() for xs, _ in runs.transfers.values())]) * 1e6
    axes.plot(reach, reach, color=GUIDE_COLOR, linestyle=":", label="Iout = Iin")
    band = np.array(window) * 1e6
    axes.plot(band, band * (1 + limit / 100), color=LIMIT_COLOR, linestyle="--", gid="transfer_limit_high",
              label=f"transfer limit +/-{limit:g} %")
    axes.plot(band, band * (1 - limit / 100), color=LIMIT_COLOR, linestyle="--", gid="transfer_limit_low",
              label="_nolegend_")
    return finished(figure, axes, "Iin (uA)", "Iout (uA)")


@styled
def enable_plot(runs: Runs) -> Figure:
    limit = bound(runs.rows, "settling", "max")
    edge = runs.edge
    iin = runs.value("enable", "iin")
    load = runs.value("enable", "cload")
    resistance = runs.value("enable", "rload")
    figure, axes = frame(
        f"Iout into {quantity(load, 'F')} in parallel with {quantity(resistance, 'Ohm')} at Iin = {microamps(iin)} "
        f"after EN rises from {edge.low:g} V to {edge.high:g} V between {edge.start * 1e9:g} ns and "
        f"{edge.end * 1e9:g} ns, the enable bench's transient at {corner_list(runs.corners)}. The dotted line is EN "
        f"crossing VDD/2 at {edge.crossing * 1e9:g} ns, and the dashed line {limit:g} ns later is the settling "
        f"row's limit. " + runs.provenance)
    traces(axes, runs.enables, 1e9, 1e6)
    axes.axvline(edge.crossing * 1e9, color=GUIDE_COLOR, linestyle=":", label="EN at VDD/2")
    axes.axvline(edge.crossing * 1e9 + limit, color=LIMIT_COLOR, linestyle="--", gid="settling_limit",
                 label=f"settling limit {limit:g} ns")
    return finished(figure, axes, "time (ns)", "Iout (uA)")


@styled
def mismatch_plot(runs: Runs) -> Figure:
    limit = bound(runs.rows, "mismatch", "max")
    if runs.rows["mismatch"].get("statistic") != "3sigma":
        raise PlotError("the mismatch row of the locked table does not judge three sigma")
    samples = runs.samples
    mean, sigma = statistics.fmean(samples), statistics.stdev(samples)
    start, width, counts = histogram(samples)
    deck = runs.sample_deck
    figure, axes = frame(
        f"Ratio error Iout/Iin - 1 of the {len(samples)} mismatch samples that {runs.study} ran on its extracted "
        f"netlist at {runs.sample_corner} with Iin = {microamps(deck.value('iin'))}, IBIAS = "
        f"{microamps(deck.value('ibias'))} and Vout = {deck.value('vout'):g} V (extracted_samples.csv, "
        f"{len(samples)} rows, sha256 {runs.samples_digest}), in bins of {width:g} %. Mean {mean:.3f} %, sigma "
        f"{sigma:.3f} % (n - 1), mean - 3 sigma {mean - 3 * sigma:.3f} % and mean + 3 sigma "
        f"{mean + 3 * sigma:.3f} % (dotted lines). The dashed lines at -{limit:g} % and +{limit:g} % are the "
        f"mismatch row's limit on three sigma.")
    axes.bar(start + width * np.arange(len(counts)), counts, width=width, align="edge", color="#9ab6d3",
             edgecolor="#4a6a8a", linewidth=0.5, label="samples")
    axes.axvline(mean - 3 * sigma, color="#1f77b4", linestyle=":", label="mean +/- 3 sigma")
    axes.axvline(mean + 3 * sigma, color="#1f77b4", linestyle=":", label="_nolegend_")
    axes.axvline(-limit, color=LIMIT_COLOR, linestyle="--", gid="mismatch_limit_low",
                 label=f"mismatch limit +/-{limit:g} %")
    axes.axvline(limit, color=LIMIT_COLOR, linestyle="--", gid="mismatch_limit_high", label="_nolegend_")

    # the lines at the limit and at three sigma stand clear of the frame
    reach = [start, start + width * len(counts), -1.1 * limit, 1.1 * limit, mean - 3.3 * sigma, mean + 3.3 * sigma]
    axes.set_xlim(min(reach), max(reach))
    return finished(figure, axes, "Iout/Iin - 1 (%)", "samples")


@styled
def svg(figure: Figure) -> bytes:
    """The figure as SVG without a date, so that the same figure gives the same bytes."""
    buffer = io.BytesIO()
    figure.savefig(buffer, format="svg", metadata={"Date": None})
    return buffer.getvalue()


def plots(build: Path, limits: Path = LIMITS, project: Path = PROJECT) -> dict[str, bytes]:
    """Every plot's SVG by file name, all drawn before any is written."""
    runs = gather(build, limits, project)
    drawn = {"iout_vout": output_plot(runs), "rout_vout": rout_plot(runs), "iout_iin": transfer_plot(runs),
             "enable": enable_plot(runs), "ratio_error": mismatch_plot(runs)}
    return {f"{name}.svg": svg(figure) for name, figure in drawn.items()}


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
    for name, document in drawn.items():
        path = arguments.output / name
        path.write_bytes(document)
        print(f"plots: wrote {path}, {len(document)} bytes")
    return 0


if __name__ == "__main__":
    sys.exit(main())
