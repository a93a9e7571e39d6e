import importlib.util
import math
import os
import re
import shutil
import signal
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import measure, ngspice
from ..kit import models_dir
from ..sizing.bdrc import SIGNAL_WELLS, cascoded
from ..sizing.devices import Corner as LockedCorner
from ..sizing.devices import corners as locked_corners
from .netlist import CELL, cascode_nodes, device, stack, units

PROJECT = Path(__file__).resolve().parents[2]
BENCH = PROJECT / "benches" / "dc_out.py"
NODES_BENCH = Path(__file__).with_name("dc_out.py")
OVERLOAD = PROJECT / "benches" / "overload.py"
TRANSFER = PROJECT / "benches" / "transfer.sp"
ENABLE = PROJECT / "benches" / "enable.sp"
POWERDOWN = PROJECT / "benches" / "powerdown.sp"
LIMITS = PROJECT / "signoff" / "bdrc.limits.toml"
OWN = PROJECT / "signoff" / "bdrc.toml"
# above the limit of the bench's own ngspice run, so that a hung simulation is named by the bench
BENCH_TIME_LIMIT = ngspice.TIME_LIMIT + 300
EXTRACT_TIME_LIMIT = 300.0
VDD = 1.2
SEED = 1
FIGURES = ("drop_v", "rout_mohm", "gain_error_pct", "ratio_error_pct", "well_na", "bias_ua", "regulation",
           "rout_ac_mohm")
BENCHES = ("dc_out", "op", "transfer", "transfer_op", "enable", "overload", "powerdown")
OVERLOAD_FIGURES = ("well_na", "recovery_ns")
ENABLE_FIGURES = ("settle_ns", "iin_well_max_v")
POWERDOWN_FIGURES = ("ipd_na",)

# X and A at the operating point of the study's own dc_out run
NODE_FIGURES = ("x_v", "a_v")

# input currents of the transfer_op run, in uA
POINTS = (2, 7, 10, 11, 20)
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PASSIVES = {"typ": "typical", "wcs": "wcs", "bcs": "bcs"}
DIODES = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner(LockedCorner):
    def __post_init__(self):
        if self.process not in DIODES:
            raise StudyError(f"process {self.process!r} of corner {self.name} is not one of the kit's MOS corners")
        for passive in (self.res, self.cap):
            if passive not in PASSIVES:
                raise StudyError(f"passives {passive!r} of corner {self.name} are none of typ, wcs and bcs")

    @property
    def label(self) -> str:
        passives = PASSIVES[self.res] if self.res == self.cap else f"res {self.res}, cap {self.cap}"
        return f"{self.process} {self.temp:g} C, {passives} passives"


@dataclass(frozen=True)
class Limit:
    row: str
    figure: str
    unit: str
    upper: float | None = None
    lower: float | None = None
    stretch: bool = False
    statistic: str = ""
    own: bool = False

    def met(self, value: float) -> bool:
        if not math.isfinite(value):
            raise StudyError(f"{self.figure} is {value!r}, which no limit can judge")
        if self.upper is not None and value > self.upper:
            return False
        if self.lower is not None and value < self.lower:
            return False
        return True

    @property
    def text(self) -> str:
        bounds = []
        if self.lower is not None:
            bounds.append(f"at least {self.lower:g} {self.unit}".rstrip())
        if self.upper is not None:
            bounds.append(f"at most {self.upper:g} {self.unit}".rstrip())
        return " and ".join(bounds)


def locked_table(path: Path = LIMITS) -> dict:
    try:
        return tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise StudyError(f"the locked table {path} is unreadable: {error}") from None


def corners(path: Path = LIMITS) -> dict[str, Corner]:
    try:
        table = locked_corners(path)
    except ngspice.SimulationError as error:
        raise StudyError(str(error)) from None
    return {name: Corner(c.name, c.process, c.temp, c.res, c.cap) for name, c in table.items()}


def row_limit(entry: dict, path: Path, own: bool = False) -> Limit:
    if "max" not in entry and "min" not in entry:
        raise StudyError(f"row {entry.get('name')} of {path} has neither max nor min")
    figure = str(entry.get("figure", "")).partition(".")[2]
    return Limit(entry["name"], figure, entry.get("unit", ""), entry.get("max"), entry.get("min"),
                 bool(entry.get("stretch", False)), entry.get("statistic", ""), own)


def limits(path: Path = LIMITS, bench: str = "dc_out") -> dict[str, Limit]:
    """The rows of the locked table on figures of one bench, by figure name."""
    found = {}
    for entry in locked_table(path).get("spec", []):
        owner, _, figure = str(entry.get("figure", "")).partition(".")
        if owner == bench:
            found[figure] = row_limit(entry, path)
    if not found:
        raise StudyError(f"{path} has no row on {bench}")
    return found


def own_row(name: str, path: Path = OWN) -> dict:
    found = [entry for entry in locked_table(path).get("spec", []) if entry.get("name") == name]
    if len(found) != 1:
        raise StudyError(f"{path} has {len(found)} rows named {name}, not one")
    return found[0]


def own_levels(name: str, parameter: str, path: Path = OWN) -> tuple[float, ...]:
    """The values of a parameter at which the project's own row of that name is held, as its at table gives them."""
    levels = own_row(name, path).get("at", {}).get(parameter)
    if not isinstance(levels, list) or not levels or not all(
            isinstance(level, (int, float)) and not isinstance(level, bool) and level > 0 for level in levels):
        raise StudyError(f"row {name} of {path} holds no positive values of {parameter}: {levels!r}")
    return tuple(float(level) for level in levels)


def own_limit(name: str, bench: str, path: Path = OWN) -> Limit:
    """The project's own row of that name, which must judge a figure of the bench."""
    found = [own_row(name, path)]
    owner = str(found[0].get("figure", "")).partition(".")[0]
    if owner != bench:
        raise StudyError(f"row {name} of {path} judges a figure of {owner or 'no bench'}, not of {bench}")
    return row_limit(found[0], path, own=True)


def header(corner: Corner, seed: int = SEED, vdd: float = VDD, mismatch: bool = False) -> str:
    """A corner header of the form that the sign-off hands to each bench."""
    models = models_dir()
    suffix = "_mismatch" if mismatch else ""
    title = f"* {corner.name}" + (f" sample {seed}" if mismatch else "")
    return "\n".join([
        title,
        f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}{suffix}",
        f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}{suffix}",
        f".lib {models / 'cornerRES.lib'} res_{corner.res}{suffix}",
        f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}{suffix}",
        f".lib {models / 'cornerHBT.lib'} hbt_typ{suffix}",
        f".lib {models / 'cornerDIO.lib'} {DIODES[corner.process]}",
        f".option seed={seed}",
        f".temp {corner.temp:g}",
        f".param vdd={vdd:g}",
        "",
    ])


@dataclass(frozen=True)
class Job:
    """One run of a netlist variant: the dc_out bench, the operating point at 0.6 V, the transfer bench, the
    operating points at the input currents of POINTS, the enable bench, the overload bench or the power-down
    bench."""

    name: str
    bench: str
    netlist: str
    corner: Corner
    seed: int = SEED
    mismatch: bool = False
    ibias: float | None = None
    may_fail: bool = False

    def __post_init__(self):
        if self.bench not in BENCHES:
            raise StudyError(f"job {self.name} has the unknown bench {self.bench!r}")
        if not re.fullmatch(r"[a-z0-9_]+", self.name):
            raise StudyError(f"job name {self.name!r} cannot name a folder")


REFUSED = "refused"
NEGATIVE = "negative_conductance"


def perform(job: Job, root: Path) -> dict[str, float]:
    """The figures of one run, or only REFUSED and whether the output conductance came out negative where the job
    may fail and its bench refused the run, a command bench by its exit status and a deck by a failed simulation
    or a figure that it did not print."""
    try:
        return run(job, root)
    except (StudyError, ngspice.SimulationError) as error:
        if not job.may_fail:
            raise
        negative = re.search(r"output conductance -\S+ S is not a finite positive value", str(error)) is not None
        return {REFUSED: 1.0, NEGATIVE: float(negative)}


def run(job: Job, root: Path) -> dict[str, float]:
    folder = root / job.name
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    netlist_path = folder / "bdrc.spice"
    header_path.write_text(header(job.corner, job.seed, VDD, job.mismatch))
    netlist_path.write_text(job.netlist)
    if job.bench == "dc_out":
        return dc_out(job, folder, header_path, netlist_path)
    if job.bench == "overload":
        return command(job, folder, header_path, netlist_path, OVERLOAD, OVERLOAD_FIGURES)
    if job.bench == "transfer":
        return transfer(folder, header_path, netlist_path)
    if job.bench == "enable":
        return enable(folder, header_path, netlist_path)
    if job.bench == "powerdown":
        return powerdown(folder, header_path, netlist_path)
    if job.bench == "transfer_op":
        return transfer_points(job, folder, header_path, netlist_path)
    return operating_point(job, folder, header_path, netlist_path)


def dc_out(job: Job, folder: Path, header_path: Path, netlist_path: Path,
           limit: float = BENCH_TIME_LIMIT) -> dict[str, float]:
    """The bench's figures and X and A at its operating point, from the study's copy of its deck."""

    # a netlist without the nodes, or a deck without its one operating point, stops the study here, where a run
    # that may fail would have it counted as refused
    nodes = cascode_nodes(job.netlist)
    node_deck(bench_module().deck(header_path, netlist_path, {}), *nodes)
    return command(job, folder, header_path, netlist_path, NODES_BENCH, FIGURES + NODE_FIGURES, limit, nodes)


def node_deck(deck: str, x: str, a: str) -> str:
    """The dc_out deck with X and A printed after its operating point."""
    lines = deck.splitlines()
    points = [index for index, line in enumerate(lines) if line.strip() == "op"]
    if len(points) != 1:
        raise measure.MeasureError(f"the dc_out deck has {len(points)} operating points, not one")
    probes = [f"let x_v = v(xdut.{x.lower()})", f"let a_v = v(xdut.{a.lower()})", "print x_v a_v"]
    return "\n".join([*lines[:points[0] + 1], *probes, *lines[points[0] + 1:]]) + "\n"


def measured_with_nodes(bench, header_path: Path, netlist_path: Path, folder: Path, vdd: float, ibias: float,
                        nodes: tuple[str, str]) -> dict[str, float]:
    """What the bench measures, with X and A from the same run."""
    return bench.measured(header_path, netlist_path, folder, vdd, ibias, edit=lambda deck: node_deck(deck, *nodes),
                          extra=NODE_FIGURES)


def in_session(command_line: list[str], log: Path, limit: float, late: str,
               variables: dict[str, str] | None = None) -> tuple[str, str, int]:
    """Output and exit status of a command run in a session of its own, which ends with all it started at the limit."""
    with subprocess.Popen(command_line, cwd=PROJECT, env=variables, stdin=subprocess.DEVNULL, stdout=subprocess.PIPE,
                          stderr=subprocess.PIPE, text=True, start_new_session=True) as running:
        try:
            stdout, stderr = running.communicate(timeout=limit)
        except subprocess.TimeoutExpired:
            os.killpg(running.pid, signal.SIGKILL)
            stdout, stderr = running.communicate()
            log.write_text(stdout + stderr)
            raise StudyError(late) from None
        except BaseException:
            # an interrupt at the terminal does not reach that session, so it ends here too
            os.killpg(running.pid, signal.SIGKILL)
            raise
    log.write_text(stdout + stderr)
    return stdout, stderr, running.returncode


def command(job: Job, folder: Path, header_path: Path, netlist_path: Path, script: Path, names: tuple[str, ...],
            limit: float = BENCH_TIME_LIMIT, arguments: tuple[str, ...] = ()) -> dict[str, float]:
    """The figures of a command bench, run as the sign-off runs it."""
    variables = {**os.environ, "OMP_NUM_THREADS": "1",
                 "SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(netlist_path),
                 "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{VDD:g}", "SIGNOFF_CORNER": job.corner.name,
                 "SIGNOFF_PROCESS": job.corner.process, "SIGNOFF_TEMP": f"{job.corner.temp:g}",
                 "SIGNOFF_SEED": str(job.seed)}
    if job.ibias is not None:
        variables["SIGNOFF_IBIAS"] = f"{job.ibias:g}"
    bench_name = script.stem

    stdout, stderr, status = in_session([sys.executable, str(script), *arguments], folder / "command.log", limit,
                                        f"{bench_name} ran past its limit of {limit:g} s in {folder}", variables)
    if status != 0:
        raise StudyError(f"{bench_name} exited with {status} in {folder}: {ngspice.last_line(stderr)}")
    return bench_figures(stdout, folder, names, bench_name)


def bench_figures(text: str, folder: Path, names: tuple[str, ...] = FIGURES,
                  bench: str = "dc_out") -> dict[str, float]:
    """Every figure that the bench printed, each line read as 'name = number', all of them present."""
    for line in text.splitlines():
        if line.strip() and not FIGURE.match(line.strip()):
            raise StudyError(f"{bench} printed an unreadable line in {folder}: {line!r}")
    try:
        return ngspice.values(text, list(names))
    except ngspice.SimulationError as error:
        raise StudyError(f"{bench} in {folder}: {error}") from None


def bench_module():
    specification = importlib.util.spec_from_file_location("dc_out", BENCH)
    if specification is None or specification.loader is None:
        raise StudyError(f"the bench {BENCH} cannot be loaded")
    module = importlib.util.module_from_spec(specification)
    specification.loader.exec_module(module)
    return module


def vector(instance: str, model: str, quantity: str) -> str:
    return f"@n.xdut.{instance.lower()}.n{model.lower()}[{quantity}]"


@dataclass(frozen=True)
class Loop:
    """Small-signal values of the regulation amplifier M3 and of the IB2 leg at the operating point.

    The leg is the parallel sinks cascoded by the series units of their switch, each unit given as gm, gmb and
    gds from the sink up, taken as the sizing takes it.
    """

    gmb: float
    gds: float
    sink_gds: float
    switch: tuple[tuple[float, float, float], ...]

    @property
    def leg(self) -> float:
        return cascoded(1 / self.sink_gds, list(self.switch))

    @property
    def gain(self) -> float:
        return self.gmb / (self.gds + 1 / self.leg)


def loop_vectors(amplifier: tuple[str, str], sinks: list[tuple[str, str]],
                 switch: list[tuple[str, str]]) -> list[str]:
    return [vector(*amplifier, "gmb"), vector(*amplifier, "gds"), *(vector(*sink, "gds") for sink in sinks),
            *(vector(*unit, quantity) for unit in switch for quantity in ("gm", "gmb", "gds"))]


def read_loop(text: str, amplifier: tuple[str, str], sinks: list[tuple[str, str]],
              switch: list[tuple[str, str]]) -> Loop:
    """gmb3, gds3, the gds of the IB2 sink, whose parallel units add, and its switch units, from what the run
    printed."""
    if not sinks:
        raise StudyError("the IB2 sink has no unit to read")
    if not switch:
        raise StudyError("the switch of IB2 has no unit to read")
    found = ngspice.values(text, loop_vectors(amplifier, sinks, switch))
    sink_gds = sum(found[vector(*sink, "gds")] for sink in sinks)
    stacked = tuple(tuple(found[vector(*unit, quantity)] for quantity in ("gm", "gmb", "gds")) for unit in switch)
    return Loop(found[vector(*amplifier, "gmb")], found[vector(*amplifier, "gds")], sink_gds, stacked)


NODES = ("vg", "x", "a")


def operating_point(job: Job, folder: Path, header_path: Path, netlist_path: Path) -> dict[str, float]:
    amplifier = units(job.netlist, "M3")
    if len(amplifier) != 1:
        raise StudyError(f"the netlist of {job.name} has {len(amplifier)} lines for M3")
    sinks = units(job.netlist, "IB2")
    switch = stack(job.netlist, "S2", "IB2")
    probes = " ".join(loop_vectors(amplifier[0], sinks, switch))
    deck = f"""bdrc operating point at 0.6 V for the loop gain of M3
.include {header_path}
.include {netlist_path}

{bench_module().WIRING}
.options reltol=1e-6
.control
op
print {' '.join(f'v(xdut.{node})' for node in NODES)}
print {probes}
.endc
.end
"""
    text = ngspice.run(deck, folder, "op")
    loop = read_loop(text, amplifier[0], sinks, switch)
    nodes = ngspice.values(text, [f"v(xdut.{node})" for node in NODES])
    return {"a3": loop.gain, "gmb3": loop.gmb, "gds3": loop.gds, "sink_gds": loop.sink_gds, "leg": loop.leg,
            **{node: nodes[f"v(xdut.{node})"] for node in NODES}}


def bench_deck(bench: str, header_path: Path, netlist_path: Path) -> str:
    """The bench deck with the header and the netlist included after its title line, as the sign-off runs it."""
    title, newline, body = bench.partition("\n")
    if not newline or not title.strip():
        raise StudyError("the bench has no title line")
    return f"{title}\n.include {header_path}\n.include {netlist_path}\n{body}"


def transfer(folder: Path, header_path: Path, netlist_path: Path) -> dict[str, float]:
    deck = bench_deck(TRANSFER.read_text(), header_path, netlist_path)
    return ngspice.values(ngspice.run(deck, folder, "transfer"), ["transfer_error_pct"])


def deck_figures(bench: Path, folder: Path, header_path: Path, netlist_path: Path,
                 names: tuple[str, ...]) -> dict[str, float]:
    deck = bench_deck(bench.read_text(), header_path, netlist_path)
    return ngspice.values(ngspice.run(deck, folder, bench.stem), list(names))


def enable(folder: Path, header_path: Path, netlist_path: Path) -> dict[str, float]:
    return deck_figures(ENABLE, folder, header_path, netlist_path, ENABLE_FIGURES)


def powerdown(folder: Path, header_path: Path, netlist_path: Path) -> dict[str, float]:
    return deck_figures(POWERDOWN, folder, header_path, netlist_path, POWERDOWN_FIGURES)


def point_names(current: int, devices: dict[str, str]) -> dict[str, str]:
    """The names that the transfer_op run gives its values at one input current, by quantity."""
    names = {quantity: f"{quantity}_{current}u" for quantity in ("iout", "iin", "vg", "gate")}
    names.update({f"ibe {instance}": f"ibe_{instance.lower()}_{current}u" for instance in devices})
    return names


def transfer_op_deck(header_path: Path, netlist_path: Path, gate: str, devices: dict[str, str]) -> str:
    steps = []
    for current in POINTS:
        names = point_names(current, devices)
        lets = [f"let {names['iout']} = i(vout)", f"let {names['iin']} = v(iin)",
                f"let {names['vg']} = v(xdut.vg)", f"let {names['gate']} = v(xdut.{gate.lower()})",
                *(f"let {names[f'ibe {instance}']} = {measure.vector_name(instance)}" for instance in devices)]
        steps += [f"alter iin dc = {current}u", "op", *lets, f"print {' '.join(names.values())}", ""]
    body = "\n".join(steps)
    return f"""bdrc operating points at 0.6 V over the input current
.include {header_path}
.include {netlist_path}

{bench_module().WIRING}
.options reltol=1e-6
.control
{body}.endc
.end
"""


def read_points(text: str, devices: dict[str, str]) -> dict[str, float]:
    """Iout, V(IIN), VG, the gate of M5 and the current into the signal wells, in all and well by well, at each
    input current."""
    figures = {}
    for current in POINTS:
        names = point_names(current, devices)
        found = ngspice.values(text, list(names.values()))
        figures[f"iout_{current}u"] = found[names["iout"]]
        figures[f"iin_{current}u"] = found[names["iin"]]
        figures[f"vg_{current}u"] = found[names["vg"]]
        figures[f"gate_{current}u"] = found[names["gate"]]
        wells = {instance: found[names[f"ibe {instance}"]] for instance in devices}
        figures[f"well_{current}u"] = measure.well_sum(wells)
        for well in sorted(set(devices.values())):
            figures[f"well_{well.lower()}_{current}u"] = measure.well_sum(
                {instance: value for instance, value in wells.items() if devices[instance] == well})
    return figures


def transfer_points(job: Job, folder: Path, header_path: Path, netlist_path: Path) -> dict[str, float]:
    try:
        devices = measure.signal_well_devices(job.netlist, CELL, SIGNAL_WELLS)
    except measure.MeasureError as error:
        raise StudyError(f"the netlist of {job.name}: {error}") from None
    gate = device(job.netlist, "M5").words[2]
    text = ngspice.run(transfer_op_deck(header_path, netlist_path, gate, devices), folder, "transfer_op")
    return read_points(text, devices)


def layout(config: Path = OWN) -> Path:
    """The layout that the configuration names for the cell."""
    found = [entry for entry in locked_table(config).get("cell", []) if entry.get("name") == CELL]
    if len(found) != 1 or not isinstance(found[0].get("layout"), str):
        raise StudyError(f"{config} names no one layout of cell {CELL}")
    return PROJECT / found[0]["layout"]


def extract(build: Path, folder: Path, config: Path = OWN, limit: float = EXTRACT_TIME_LIMIT) -> Path:
    """The netlist that the sign-off extracts from the built layout into FOLDER, which also keeps its log."""
    built = build.resolve() / "gds" / f"{CELL}.gds"
    named = layout(config)
    if named.resolve() != built:
        raise StudyError(f"{config.name} extracts {named}, not the layout of this build, {built}")
    if not built.is_file():
        raise StudyError(f"{built} is missing, so build it first with python3 -m sahmir.build --build {build} {CELL}")
    tool = shutil.which("signoff")
    if tool is None:
        raise StudyError("signoff is not on PATH, so the layout cannot be extracted")
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / f"{CELL}.spice"
    netlist.unlink(missing_ok=True)

    # the sign-off empties its log folder and writes the netlist where --to says, both kept apart from other runs
    command_line = [tool, "extract", str(config), CELL, "--to", str(folder), "--out", str(folder / "log")]
    stdout, stderr, status = in_session(command_line, folder / "extract.log", limit,
                                        f"signoff extract ran past its limit of {limit:g} s")
    if status != 0:
        raise StudyError(f"signoff extract exited with {status}: {ngspice.last_line(stdout + stderr)}")
    if not netlist.is_file():
        raise StudyError(f"signoff extract wrote no {netlist}")
    return netlist
