import importlib.util
import math
import os
import re
import subprocess
import sys
import tomllib
from dataclasses import dataclass
from pathlib import Path

from .. import ngspice
from ..kit import models_dir
from ..sizing.devices import corners as locked_corners
from .netlist import units

PROJECT = Path(__file__).resolve().parents[2]
BENCH = PROJECT / "benches" / "dc_out.py"
LIMITS = PROJECT / "signoff" / "bdrc.limits.toml"
VDD = 1.2
SEED = 1
FIGURES = ("drop_v", "rout_mohm", "gain_error_pct", "ratio_error_pct", "well_na", "bias_ua")
FIGURE = re.compile(r"^(\w+) = (\S+)$")
PASSIVES = {"typ": "typical", "wcs": "wcs", "bcs": "bcs"}
DIODES = {"tt": "dio_tt", "ss": "dio_ss", "ff": "dio_ff", "sf": "dio_tt", "fs": "dio_tt"}


class StudyError(RuntimeError):
    pass


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "typ"
    cap: str = "typ"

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
            bounds.append(f"at least {self.lower:g} {self.unit}")
        if self.upper is not None:
            bounds.append(f"at most {self.upper:g} {self.unit}")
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


def limits(path: Path = LIMITS, bench: str = "dc_out") -> dict[str, Limit]:
    """The rows of the locked table on figures of one bench, by figure name."""
    found = {}
    for entry in locked_table(path).get("spec", []):
        owner, _, figure = str(entry.get("figure", "")).partition(".")
        if owner != bench:
            continue
        if "max" not in entry and "min" not in entry:
            raise StudyError(f"row {entry.get('name')} of {path} has neither max nor min")
        found[figure] = Limit(entry["name"], figure, entry.get("unit", ""), entry.get("max"), entry.get("min"),
                              bool(entry.get("stretch", False)), entry.get("statistic", ""))
    if not found:
        raise StudyError(f"{path} has no row on {bench}")
    return found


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
    """One ngspice run of a netlist variant, the dc_out bench or the operating point at 0.6 V."""

    name: str
    bench: str
    netlist: str
    corner: Corner
    seed: int = SEED
    mismatch: bool = False

    def __post_init__(self):
        if self.bench not in ("dc_out", "op"):
            raise StudyError(f"job {self.name} has the unknown bench {self.bench!r}")
        if not re.fullmatch(r"[a-z0-9_]+", self.name):
            raise StudyError(f"job name {self.name!r} cannot name a folder")


def perform(job: Job, root: Path) -> dict[str, float]:
    folder = root / job.name
    folder.mkdir(parents=True, exist_ok=True)
    header_path = folder / "header.spice"
    netlist_path = folder / "bdrc.spice"
    header_path.write_text(header(job.corner, job.seed, VDD, job.mismatch))
    netlist_path.write_text(job.netlist)
    if job.bench == "dc_out":
        return dc_out(job, folder, header_path, netlist_path)
    return operating_point(job, folder, header_path, netlist_path)


def dc_out(job: Job, folder: Path, header_path: Path, netlist_path: Path) -> dict[str, float]:
    variables = {**os.environ, "OMP_NUM_THREADS": "1",
                 "SIGNOFF_HEADER": str(header_path), "SIGNOFF_NETLIST": str(netlist_path),
                 "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": f"{VDD:g}", "SIGNOFF_CORNER": job.corner.name,
                 "SIGNOFF_PROCESS": job.corner.process, "SIGNOFF_TEMP": f"{job.corner.temp:g}",
                 "SIGNOFF_SEED": str(job.seed)}
    done = subprocess.run([sys.executable, str(BENCH)], cwd=PROJECT, env=variables, capture_output=True, text=True)
    (folder / "command.log").write_text(done.stdout + done.stderr)
    if done.returncode != 0:
        raise StudyError(f"dc_out exited with {done.returncode} in {folder}: {ngspice.last_line(done.stderr)}")
    return bench_figures(done.stdout, folder)


def bench_figures(text: str, folder: Path) -> dict[str, float]:
    """Every figure that the bench printed, each line read as 'name = number', all six present."""
    for line in text.splitlines():
        if line.strip() and not FIGURE.match(line.strip()):
            raise StudyError(f"dc_out printed an unreadable line in {folder}: {line!r}")
    try:
        return ngspice.values(text, list(FIGURES))
    except ngspice.SimulationError as error:
        raise StudyError(f"dc_out in {folder}: {error}") from None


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
    """Small-signal values of the regulation amplifier M3 and its sink at the operating point."""

    gmb: float
    gds: float
    sink_gds: float

    @property
    def gain(self) -> float:
        return self.gmb / (self.gds + self.sink_gds)


def loop_vectors(amplifier: tuple[str, str], sinks: list[tuple[str, str]]) -> list[str]:
    return [vector(*amplifier, "gmb"), vector(*amplifier, "gds"), *(vector(*sink, "gds") for sink in sinks)]


def read_loop(text: str, amplifier: tuple[str, str], sinks: list[tuple[str, str]]) -> Loop:
    """gmb3, gds3 and the gds of the IB2 sink, whose parallel units add, from what the run printed."""
    if not sinks:
        raise StudyError("the IB2 sink has no unit to read")
    found = ngspice.values(text, loop_vectors(amplifier, sinks))
    sink_gds = sum(found[vector(*sink, "gds")] for sink in sinks)
    return Loop(found[vector(*amplifier, "gmb")], found[vector(*amplifier, "gds")], sink_gds)


NODES = ("vg", "x", "a")


def operating_point(job: Job, folder: Path, header_path: Path, netlist_path: Path) -> dict[str, float]:
    amplifier = units(job.netlist, "M3")
    if len(amplifier) != 1:
        raise StudyError(f"the netlist of {job.name} has {len(amplifier)} lines for M3")
    sinks = units(job.netlist, "IB2")
    probes = " ".join(loop_vectors(amplifier[0], sinks))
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
    loop = read_loop(text, amplifier[0], sinks)
    nodes = ngspice.values(text, [f"v(xdut.{node})" for node in NODES])
    return {"a3": loop.gain, "gmb3": loop.gmb, "gds3": loop.gds, "sink_gds": loop.sink_gds,
            **{node: nodes[f"v(xdut.{node})"] for node in NODES}}
