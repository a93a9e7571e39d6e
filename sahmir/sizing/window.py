import argparse
import math
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass, field
from pathlib import Path

from . import bdrc
from .bdrc import IIN, M3_HEADROOM, VDD, VOUT, Line, Sizing, SizingError
from .devices import Bias, DeviceTable, OperatingPoint, corners
from .mismatch import Mismatch, kit_mismatch

# the forward bias of the A well against X at which the junctions of M1 start to load the loop
FORWARD_LIMIT = 0.35
DROP_ROW = 0.40
SIGMAS = 3

# the parts that the window reads, whatever else the topology holds
NAMES = ("M1", "M2", "M3", "M4", "M5", "M6", "MR", "IB1", "IB2", "MD")

# a gate shift of M1 that moves VDsat1 measurably and stays linear
SLOPE_STEP = 0.01

# corners settled at once, each in a folder of its own
WORKERS = 4


def gate_voltage(sizing: Sizing, corner_sizing: Sizing, net: str) -> float:
    """The voltage of a gate line at the corner that corner_sizing was settled at."""
    if net == "VG":
        return corner_sizing.vg
    if net == "IBIAS":
        return corner_sizing.sink_gate
    raise SizingError(f"the gate net {net!r} has no voltage that the window knows, which are VG and IBIAS")


@dataclass(frozen=True)
class Term:
    """One sigma of one mismatch source as the shift it gives X, A and the output drop, in volts."""

    x: float
    a: float
    drop: float


@dataclass(frozen=True)
class Source:
    """One sigma of one mismatch source, as the change it makes where the output side reads it.

    A gate shift is in volts on the named line, a threshold is the rise of |Vth| in volts, and a factor, the sink
    and the output current are relative changes of the current that the device carries.
    """

    gates: dict[str, float] = field(default_factory=dict)
    threshold3: float = 0.0
    factor3: float = 0.0
    sink: float = 0.0
    threshold1: float = 0.0
    factor1: float = 0.0
    output: float = 0.0


@dataclass(frozen=True)
class Gains:
    """The small-signal values at one corner that carry a source to X, A and the output drop.

    M3 carries its sink where u = -gm3 (dG3 + dVth3) + I3 (dbeta3 - dsink) equals gmb3 dX + a_load dA, a_load
    being gds3 and the conductance of the sink's leg, which A moves as the loop's gain is finite. M1 carries Iout
    where gmb1 dA equals (gm1 + gmb1 + x_load) dX - gm1 (dG1 + dVth1) + I1 (dbeta1 - dIout/Iout), x_load being
    gds1 and gds2, through which X moves the current of M2 and of M1. VDsat1 moves by slope times the change of
    VSG1 that the bulk takes back.
    """

    gate3: str
    gate1: str
    gm3: float
    gmb3: float
    i3: float
    a_load: float
    gm1: float
    gmb1: float
    i1: float
    x_load: float
    slope: float

    def __post_init__(self):
        for name in ("gm3", "gmb3", "i3", "a_load", "gm1", "gmb1", "i1", "x_load"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or not math.isfinite(value) or value <= 0:
                raise SizingError(f"{name} is {value!r}, not a positive number")
        if not isinstance(self.slope, (int, float)) or not math.isfinite(self.slope):
            raise SizingError(f"the slope of VDsat1 is {self.slope!r}, not a number")

    def term(self, source: Source) -> Term:
        g3, g1 = source.gates.get(self.gate3, 0.0), source.gates.get(self.gate1, 0.0)
        u = -self.gm3 * (g3 + source.threshold3) + self.i3 * (source.factor3 - source.sink)
        rest = (-self.gm1 * (g1 + source.threshold1) + self.i1 * (source.factor1 - source.output)) / self.gmb1
        follow = 1 + (self.gm1 + self.x_load) / self.gmb1
        x = (u - self.a_load * rest) / (self.gmb3 + follow * self.a_load)
        a = follow * x + rest
        return Term(x, a, -x + self.slope * (x - g1 - source.threshold1))


@dataclass(frozen=True)
class Window:
    """Node A at one corner: where it sits, where it may sit, and how far mismatch moves it and the drop."""

    corner: str
    x: float
    a: float
    low: float
    high: float
    drop: float
    terms: dict[str, Term]

    def __post_init__(self):
        for name in ("x", "a", "low", "high", "drop"):
            value = getattr(self, name)
            if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
                raise SizingError(f"{name} at {self.corner} is {value!r}, not a voltage")
        if not self.terms:
            raise SizingError(f"the window at {self.corner} has no mismatch terms")
        for name, term in self.terms.items():
            if not all(math.isfinite(v) for v in (term.x, term.a, term.drop)):
                raise SizingError(f"the term {name!r} at {self.corner} is not a number")

    def sigma(self, quantity: str) -> float:
        return math.sqrt(sum(getattr(term, quantity) ** 2 for term in self.terms.values()))

    @property
    def sigma_x(self) -> float:
        return self.sigma("x")

    @property
    def sigma_a(self) -> float:
        return self.sigma("a")

    @property
    def sigma_drop(self) -> float:
        return self.sigma("drop")

    @property
    def spread(self) -> tuple[float, float]:
        return self.a - SIGMAS * self.sigma_a, self.a + SIGMAS * self.sigma_a

    @property
    def drop_high(self) -> float:
        return self.drop + SIGMAS * self.sigma_drop

    @property
    def room(self) -> float:
        """The nearer distance from the spread of A to an edge of the window, negative where it crosses one."""
        bottom, top = self.spread
        return min(bottom - self.low, self.high - top)

    def lines(self) -> list[Line]:
        bottom, top = self.spread
        return [
            Line(f"A less {SIGMAS} sigma at {self.corner}", bottom, self.low, "V", upper=False,
                 note=f"X less {FORWARD_LIMIT:g} V"),
            Line(f"A plus {SIGMAS} sigma at {self.corner}", top, self.high, "V",
                 note="VDD less VDsat3 less the M3 headroom"),
            Line(f"output drop plus {SIGMAS} sigma at {self.corner}", self.drop_high, DROP_ROW, "V",
                 note="VSD2 + VDsat1"),
        ]


def tightest(windows: list[Window]) -> Window:
    """The window whose spread of A has the least room, the first of equals."""
    if not windows:
        raise SizingError("there are no windows to compare")
    return min(windows, key=lambda window: window.room)


def check_parts(sizing: Sizing) -> None:
    missing = [name for name in NAMES if name not in sizing.parts]
    if missing:
        raise SizingError(f"the sizing lacks {', '.join(missing)}")


def line_parts(sizing: Sizing, net: str) -> tuple[str, str]:
    """The diode-connected replica that sets a gate line and the sink, on the line of MD, that feeds it.

    The sink reaches the line directly or through a switch whose drain is the line.
    """
    parts = sizing.parts
    replicas = [name for name, part in parts.items() if part.drain == net and part.gate == net]
    if len(replicas) != 1:
        raise SizingError(f"the gate line {net} is set by {len(replicas)} diode-connected devices, not one")
    reaching = {net} | {part.source for part in parts.values() if part.drain == net}
    sink_line = parts["MD"].gate
    sinks = [name for name, part in parts.items()
             if name != "MD" and part.gate == sink_line and part.drain in reaching]
    if len(sinks) != 1:
        raise SizingError(f"the gate line {net} is fed by {len(sinks)} sinks on {sink_line}, not one")
    return replicas[0], sinks[0]


def lines_of(sizing: Sizing) -> dict[str, tuple[str, str]]:
    """The replica and sink of each gate line of M3 and M1, M3's first."""
    nets = dict.fromkeys(sizing.parts[name].gate for name in ("M3", "M1"))
    return {net: line_parts(sizing, net) for net in nets}


@dataclass(frozen=True)
class Reading:
    """What the window reads at one corner: the operating points, every sink's that of all its units, the slope
    of VDsat1 against VSG1 with A taking back the step, and the resistance of the IB2 leg seen from A."""

    points: dict[str, OperatingPoint]
    slope: float
    leg: float


def read(table: DeviceTable, sizing: Sizing, settled: Sizing) -> Reading:
    """The window's reading at the table's corner, where settled is the sizing settled there."""
    check_parts(sizing)
    parts, s = sizing.parts, settled

    def gate(name: str) -> float:
        return gate_voltage(sizing, s, parts[name].gate)

    sink_gate = gate("IB2")
    biases = {
        "M1": Bias(VOUT, gate("M1"), s.x, s.a),
        "M2": Bias(s.x, gate("M2"), VDD, s.iin),
        "M3": Bias(s.a, gate("M3"), VDD, s.x),
        "IB2": Bias(s.sink_a, sink_gate, 0, 0),
        "MD": Bias(gate("MD"), gate("MD"), 0, 0),
    }
    for net, (replica, sink) in lines_of(sizing).items():
        line = gate_voltage(sizing, s, net)
        if (parts[replica].source, parts[replica].bulk) != ("VDD", "VDD"):
            raise SizingError(f"the replica {replica} of {net} has its source or bulk off VDD, which the window "
                              f"does not know")
        drain = line if parts[sink].drain == net else bdrc.switched_sink(table, parts[sink].device, sink_gate, line,
                                                                         parts[sink].units)[1]
        biases[replica] = Bias(line, line, VDD, VDD)
        biases[sink] = Bias(drain, sink_gate, 0, 0)
    names = list(biases)
    found = table.points([(parts[name].device, biases[name]) for name in names])
    points = {name: point.times(parts[name].units) for name, point in zip(names, found)}

    # a step of VSG1 that A takes back at the same current, as it takes back a change of X or of M1's threshold
    m1, cascode, step = points["M1"], parts["M1"].device, SLOPE_STEP
    shifted = biases["M1"].gate - step
    a = bdrc.solve(table, cascode, lambda v: Bias(VOUT, shifted, s.x, v), m1.ids, s.x - 0.6, s.x + 0.1)
    moved = table.point(cascode, Bias(VOUT, shifted, s.x, a))
    return Reading(points, (moved.vdss - m1.vdss) / step, bdrc.sink_leg(table, s))


def mismatch_sources(sizing: Sizing, points: dict[str, OperatingPoint],
                     kit: dict[str, Mismatch]) -> dict[str, Source]:
    """One sigma of each mismatch source that moves X, A or the drop, by name."""
    parts = sizing.parts
    pmos, nmos = kit["lv_pmos"], kit["lv_nmos"]

    def point(name: str) -> OperatingPoint:
        if name not in points:
            raise SizingError(f"the operating points lack {name}")
        return points[name]

    def size_sigma(name: str) -> float:
        device = parts[name].device
        kind = pmos if device.is_pmos else nmos
        return math.hypot(kind.width / (device.w * 1e-9), kind.length / (device.l * 1e-9))

    def sink_sigma(name: str) -> float:
        # the relative current of a sink of several units at a fixed gate
        p = point(name)
        return nmos.unit_sigma(parts[name].device, p.gm / p.ids) / math.sqrt(parts[name].units)

    m2, m3, m1 = point("M2"), point("M3"), point("M1")
    amplifier, cascode = parts["M3"].device, parts["M1"].device
    sources = {
        "IB2 sink": Source(sink=sink_sigma("IB2")),
        "M3 threshold": Source(threshold3=pmos.threshold_sigma(amplifier)),
        "M3 current factor": Source(factor3=pmos.factor_sigma(amplifier)),
        "M3 width and length": Source(factor3=size_sigma("M3")),
    }

    # MD's mismatch moves the gate of every sink, so IB2 and each line's sink move together
    md = point("MD")
    sink_gate = nmos.unit_sigma(parts["MD"].device, md.gm / md.ids) / math.sqrt(parts["MD"].units) * md.ids / md.gm
    common = {}
    for net, (replica, sink) in lines_of(sizing).items():
        r, k = point(replica), point(sink)
        per_current = r.ids / r.gm
        common[net] = -k.gm / k.ids * sink_gate * per_current
        sources[f"{replica} threshold, on {net}"] = Source(gates={net: -pmos.threshold_sigma(parts[replica].device)})
        sources[f"{replica} current factor, on {net}"] = Source(
            gates={net: pmos.factor_sigma(parts[replica].device) * per_current})
        sources[f"{replica} width and length, on {net}"] = Source(gates={net: size_sigma(replica) * per_current})
        sources[f"{sink} sink, on {net}"] = Source(gates={net: -sink_sigma(sink) * per_current})
    ib2 = point("IB2")
    sources["MD bias diode"] = Source(gates=common, sink=ib2.gm / ib2.ids * sink_gate)

    sources["M1 threshold"] = Source(threshold1=pmos.threshold_sigma(cascode))
    sources["M1 current factor"] = Source(factor1=pmos.factor_sigma(cascode))
    sources["M1 width and length"] = Source(factor1=size_sigma("M1"))

    # the mirror ratio changes the current that M1 must pass, M5 taken at M2's gm over id
    per = m2.gm / m2.ids
    sources["M2 and M5, through Iout"] = Source(output=math.hypot(pmos.unit_sigma(parts["M2"].device, per),
                                                                  pmos.unit_sigma(parts["M5"].device, per)))
    return sources


def window(corner: str, sizing: Sizing, settled: Sizing, reading: Reading,
           kit: dict[str, Mismatch] | None = None) -> Window:
    """The window of A at one corner and one sigma of X, A and the drop for each source.

    Left out: M4, M6 and IB1, which move Y and the IIN well and reach A only through Iout, far below the share of
    M2 and M5; the mismatch of the switches in series with the sinks, which changes no current; the clamp MC,
    whose conductance at A is below a nanosiemens at Vout = 0.6 V; MK, MU, MF1, MF2 and MS, off or away from the
    lines once enabled; the well-diode currents, which are no mismatch. Every source is taken as independent of
    every other. The drop is VSD2 + VDsat1, so it leaves out whatever ends the flat region before M1 leaves
    saturation, such as the clamp conducting as Vout rises above A.
    """
    check_parts(sizing)
    points = reading.points
    for name in ("M1", "M2", "M3"):
        if name not in points:
            raise SizingError(f"the operating points at {corner} lack {name}")
    m1, m2, m3 = points["M1"], points["M2"], points["M3"]
    if not math.isfinite(reading.leg) or reading.leg <= 0:
        raise SizingError(f"the IB2 leg at {corner} is {reading.leg!r} ohm, not a resistance")
    gains = Gains(sizing.parts["M3"].gate, sizing.parts["M1"].gate, m3.gm, m3.gmb, m3.ids, m3.gds + 1 / reading.leg,
                  m1.gm, m1.gmb, m1.ids, m1.gds + m2.gds, reading.slope)
    sources = mismatch_sources(sizing, points, kit or kit_mismatch())
    terms = {name: gains.term(source) for name, source in sources.items()}
    return Window(corner, settled.x, settled.a, settled.x - FORWARD_LIMIT, VDD - m3.vdss - M3_HEADROOM,
                  (VDD - settled.x) + m1.vdss, terms)


def corner_window(name: str, table: DeviceTable, sizing: Sizing) -> Window:
    settled = bdrc.settle(table, sizing)
    return window(name, sizing, settled, read(table, sizing, settled))


def run(folder: Path, names: list[str] | None = None) -> list[Window]:
    """Size the mirror at tt and find the window of A at each named corner, every corner of the table by default."""
    table = corners()
    names = list(table) if names is None else names
    unknown = [name for name in names if name not in table]
    if unknown:
        raise SizingError(f"{', '.join(unknown)} is not a corner of the locked table")
    tables = {name: DeviceTable(table[name], folder / name) for name in {"tt", *names}}
    sizing = bdrc.size(tables["tt"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(corner_window, name, tables[name], sizing) for name in names]
        return [run.result() for run in runs]


def report(windows: list[Window]) -> str:
    out = [f"Window of node A at Vout = {VOUT:g} V, Iin = {IIN * 1e6:g} uA, and the spread of {SIGMAS} sigma", "",
           f"{'corner':<8} {'X':>7} {'A':>7} {'low':>7} {'high':>7}  {'spread of A':<17} {'sigma A':>8} "
           f"{'sigma X':>8} {'drop':>7} {'drop + 3s':>9}",
           f"{'':<8} {'V':>7} {'V':>7} {'V':>7} {'V':>7}  {'V':<17} {'mV':>8} {'mV':>8} {'V':>7} {'V':>9}"]
    for w in windows:
        bottom, top = w.spread
        out.append(f"{w.corner:<8} {w.x:7.4f} {w.a:7.4f} {w.low:7.4f} {w.high:7.4f}  {bottom:7.4f} .. {top:6.4f} "
                   f"{w.sigma_a * 1e3:8.2f} {w.sigma_x * 1e3:8.2f} {w.drop:7.4f} {w.drop_high:9.4f}")
    names = list(dict.fromkeys(name for w in windows for name in w.terms))
    for quantity, label in (("x", "X"), ("a", "A"), ("drop", "the output drop")):
        out += ["", f"One sigma of {label} by source, mV", "",
                f"{'source':<34}" + "".join(f" {w.corner:>8}" for w in windows)]
        for name in names:
            out.append(f"{name:<34}" + "".join(
                f" {abs(getattr(w.terms[name], quantity)) * 1e3:8.3f}" if name in w.terms else f" {'':>8}"
                for w in windows))
        out.append(f"{'sum of squares':<34}" + "".join(f" {w.sigma(quantity) * 1e3:8.3f}" for w in windows))
    lines = [line for w in windows for line in w.lines()]
    out += ["", "Budgets", ""] + [line.text() for line in lines]
    least = tightest(windows)
    out += ["", f"least room for the spread of A at {least.corner}, {least.room * 1e3:.1f} mV"]
    unmet = [line.name for line in lines if not line.met]
    out.append(f"unmet: {', '.join(unmet)}" if unmet else "every budget closes")
    return "\n".join(out) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahmir.sizing.window")
    parser.add_argument("--build", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    print(report(run(arguments.build / "sizing" / "window")), end="")


if __name__ == "__main__":
    main()
