import tomllib
from dataclasses import dataclass, replace
from pathlib import Path

from .. import ngspice
from ..kit import models_dir
from ..primitives import Transistor

PROJECT = Path(__file__).resolve().parents[2]
QUANTITIES = ("ids", "gm", "gmb", "gds", "vth", "vdss", "ibe", "igs", "igd", "igb", "ijs", "ijd", "cgg", "cbb",
              "gjs", "gjd")
SCALED = ("ids", "gm", "gmb", "gds", "ibe", "igs", "igd", "igb", "ijs", "ijd", "cgg", "cbb", "gjs", "gjd")


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    temp: float
    res: str = "typ"
    cap: str = "typ"


@dataclass(frozen=True)
class Bias:
    """Terminal voltages against VSS."""

    drain: float
    gate: float
    source: float
    bulk: float


@dataclass(frozen=True)
class OperatingPoint:
    """PSP's operating-point values, in the model's own sense.

    For a PMOS the model reports currents, conductances and thresholds as for an NMOS, so ids, gm, gmb, gds,
    vth and vdss are positive in normal operation. ibe is the current out of the bulk terminal of a forward
    biased PMOS well, igs, igd and igb are the gate tunnelling currents to source, drain and bulk, ijs and ijd
    the junction currents of source and drain, cgg and cbb the total gate and bulk capacitances, and gjs and gjd
    the conductances of the source and drain junctions, negative for a PMOS.
    """

    ids: float
    gm: float
    gmb: float
    gds: float
    vth: float
    vdss: float
    ibe: float
    igs: float
    igd: float
    igb: float
    ijs: float
    ijd: float
    cgg: float
    cbb: float
    gjs: float
    gjd: float

    @property
    def early(self) -> float:
        return self.ids / self.gds

    def times(self, units: int) -> "OperatingPoint":
        """The point of units equal devices in parallel."""
        return replace(self, **{name: getattr(self, name) * units for name in SCALED})


def corners(path: Path | None = None) -> dict[str, Corner]:
    """The corners of the locked table, by name."""
    path = path or PROJECT / "signoff" / "bdrc.limits.toml"
    try:
        table = tomllib.loads(path.read_text())
    except (OSError, tomllib.TOMLDecodeError) as error:
        raise ngspice.SimulationError(f"the corner table {path} is unreadable: {error}") from None
    found = {}
    for entry in table.get("corner", []):
        try:
            found[entry["name"]] = Corner(entry["name"], entry["process"], float(entry["temp"]),
                                          entry.get("res", "typ"), entry.get("cap", "typ"))
        except (KeyError, TypeError, ValueError):
            raise ngspice.SimulationError(f"a corner of {path} lacks its name, process or temperature") from None
    if "tt" not in found:
        raise ngspice.SimulationError(f"{path} has no corner tt")
    return found


class DeviceTable:
    """Operating points of single devices, one ngspice run for each batch, in its own folder."""

    def __init__(self, corner: Corner, folder: Path):
        if corner.process not in ("tt", "ss", "ff", "sf", "fs"):
            raise ValueError(f"process {corner.process!r} is not one of the kit's MOS corners")
        self.corner = corner
        self.folder = folder
        self.runs = 0

    def deck(self, requests: list[tuple[Transistor, Bias]]) -> str:
        models = models_dir()
        lines = [f"device table at {self.corner.name}",
                 f".lib {models / 'cornerMOSlv.lib'} mos_{self.corner.process}",
                 f".temp {self.corner.temp:g}", ""]
        for index, (device, bias) in enumerate(requests):
            if device.series != 1:
                raise ValueError("the device table takes single devices, not series units")
            nodes = [f"{terminal}{index}" for terminal in "dgsb"]
            for node, volts in zip(nodes, (bias.drain, bias.gate, bias.source, bias.bulk)):
                lines.append(f"v{node} {node} 0 {volts:.6g}")
            lines += device.spice_lines(f"xd{index}", *nodes)
        lines += ["", ".options reltol=1e-6", ".control", "op"]
        for index, (device, _) in enumerate(requests):
            lines.append("print " + " ".join(self.vector(index, device, q) for q in QUANTITIES))
        lines += [".endc", ".end", ""]
        return "\n".join(lines)

    @staticmethod
    def vector(index: int, device: Transistor, quantity: str) -> str:
        return f"@n.xd{index}.n{device.model}[{quantity}]"

    def points(self, requests: list[tuple[Transistor, Bias]]) -> list[OperatingPoint]:
        if not requests:
            return []
        self.runs += 1
        text = ngspice.run(self.deck(requests), self.folder / f"{self.corner.name}_{self.runs}")
        names = [self.vector(i, d, q) for i, (d, _) in enumerate(requests) for q in QUANTITIES]
        found = ngspice.values(text, names)
        return [OperatingPoint(*(found[self.vector(i, d, q)] for q in QUANTITIES))
                for i, (d, _) in enumerate(requests)]

    def point(self, device: Transistor, bias: Bias) -> OperatingPoint:
        return self.points([(device, bias)])[0]
