import argparse
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import ngspice
from ..kit import models_dir
from ..primitives import Transistor
from ..views.cell import Schematic
from .devices import Bias, DeviceTable, OperatingPoint, corners
from .mismatch import kit_mismatch

VDD = 1.2
VOUT = 0.6
IIN = 10e-6
IBIAS = 1e-6
SINK = 1e-6

PORTS = ("VDD", "VSS", "IIN", "IOUT", "IBIAS", "EN")


@dataclass(frozen=True)
class Targets:
    """The design choices that the sizing turns into devices, voltages at the design point at tt.

    The replica sits this overdrive above the zero-bias threshold. M2 and M5 leave triode slowly at that overdrive,
    so the X and Y wells take more than VDsat. The cascodes are sized for the forward bias of their wells, and a
    narrow cascode needs more, which keeps M3 saturated where M1 conducts most, at 125 C. Narrow sinks run in
    stronger inversion, where their Early voltage is about twice that of wide ones.
    """

    overdrive: float = 0.25
    well_xy: float = 0.24
    input_cascode_drop: float = 0.06
    well_ab: float = 0.35
    sink_width: int = 300


TARGETS = Targets()

MIRROR_LENGTH = 4000
AMPLIFIER_LENGTH = 10_000
SINK_LENGTH = 10_000
SINK_UNITS = 4
DETECTOR_UNITS = 1
FINGER_MAX = 5000

# short cascodes keep the A and B wells small, which sets how fast they recover after enable
CASCODE_LENGTH = 250

# the amplifier sinks carry 1.25 uA, because at 1 uA the A and B wells took over 400 ns to recover
AMPLIFIER_UNITS = 5

# an lv NMOS leaks less at minimum length than long at ff and 125 C, so each off switch is two short devices
SWITCH = Transistor("lv_nmos", w=500, l=130, series=2)

# the on switch is taken as one device of the stack's whole length, close enough in strong inversion
SWITCH_ON = Transistor("lv_nmos", w=500, l=260)
SWITCH_UNIT = replace(SWITCH, series=1)
PULL_UP = Transistor("lv_pmos", w=1000, l=1000)
SHUNT = Transistor("lv_pmos", w=4000, l=500)
FAST_SWITCH = Transistor("lv_nmos", w=1000, l=130)
FAST_PULL_DOWN = Transistor("lv_pmos", w=2000, l=500)

# the clamp is a PMOS from the output into node A in the VDD well with its gate on VG, so it conducts only once Vout
# stands a PMOS threshold above the gate line, wherever A sits. An NMOS clamp with its gate on the output passed a
# subthreshold current that rose with Vout straight into node A, which the loop could not tell from its own signal,
# so every sample whose A sat low lost its regulation and its drop, and a PMOS diode on A did the same near the top
# of the compliance range.
CLAMP = Transistor("lv_pmos", w=500, l=4000)

LOAD_CAPACITANCE = 200e-15
LOAD_RESISTANCE = 60e3
SETTLING_BUDGET = 250e-9

# nets that power-down holds at VDD, VG through MU and IIN through MS
HELD = frozenset({"VDD", "VG", "IIN"})
POWERDOWN_BUDGET = {"subthreshold": 6e-9, "junction": 2.5e-9, "gate tunnelling": 1.5e-9}
POWERDOWN_ROW = 10e-9

ROUT_TARGET = 10e6
ROUT_ROW = 2e6
REGULATION_ROW = 3.0

# VSD3 less VDsat3 at the hot corners, where the loop fades when M3 leaves saturation
M3_HEADROOM = 0.05
HOT = ("ss_hot", "ff_hot")
MISMATCH_TARGET = 2.4
MISMATCH_ROW = 3.0
WELL_ROW = 100e-9

# the centroid cell, 998.66 um2 over 128 um2 of gate in the primitives sign-off, drawn at this ratio
AREA_PER_GATE_AREA = 998.66 / 128

GAIN_BUDGET = {"finite_rout": 0.4, "x_against_y": 0.5, "well_diodes": 1.0, "gate_leakage": 0.1,
               "shunt_leakage": 0.1}
GAIN_MARGIN = 1.0


class SizingError(RuntimeError):
    pass


@dataclass(frozen=True)
class Part:
    device: Transistor
    units: int
    drain: str
    gate: str
    source: str
    bulk: str
    role: str


@dataclass(frozen=True)
class Sizing:
    """The sized devices of the mirror and the node voltages that they settle to at one corner."""

    parts: dict[str, Part]
    vg: float
    x: float
    y: float
    a: float
    b: float
    iin: float
    sink_gate: float
    sink_a: float
    sink_b: float


@dataclass(frozen=True)
class Unit:
    """One device of the netlist, a series unit where a part has several."""

    label: str
    device: Transistor
    drain: str
    gate: str
    source: str
    bulk: str


@dataclass
class Line:
    """A budget line, or a term of one when it has no limit of its own."""

    name: str
    value: float
    limit: float | None
    unit: str
    upper: bool = True
    note: str = ""

    @property
    def met(self) -> bool:
        if self.limit is None:
            return True
        return self.value <= self.limit if self.upper else self.value >= self.limit

    def text(self) -> str:
        note = f"  ({self.note})" if self.note else ""
        if self.limit is None:
            return f"{self.name:<38} {self.value:>12.4g} {self.unit}{note}".rstrip()
        sense = "at most" if self.upper else "at least"
        state = "met" if self.met else f"UNMET by {abs(self.value - self.limit):.4g} {self.unit}".rstrip()
        return f"{self.name:<38} {self.value:>12.4g} {self.unit:<5} {sense} {self.limit:g}  {state}{note}"


@dataclass(frozen=True)
class Impedance:
    """Output resistance by hand, with the loop closed and with node A held, and the loop gain at node A."""

    rout: float
    held: float
    a3: float
    loop: float

    @property
    def regulation(self) -> float:
        return self.rout / self.held


@dataclass(frozen=True)
class GateLine:
    """The gate line at enable, its capacitance and the currents that pull it from VDD to VG."""

    capacitance: float
    fast: float
    replica: float


@dataclass
class Analysis:
    sizing: Sizing
    points: dict[str, OperatingPoint]
    a3: float
    rout: float
    gain: dict[str, float]
    mismatch: dict[str, float]
    wells: dict[str, dict[str, tuple[float, float]]]
    well_cap: float
    settling: dict[str, float]
    powerdown: dict[str, dict[str, float]]
    settled: dict[str, Sizing] = field(default_factory=dict)
    impedance: dict[str, Impedance] = field(default_factory=dict)
    gate_line: GateLine | None = None
    leakage: dict[str, float] = field(default_factory=dict)
    low_bias_forward: float = math.nan
    clamp: tuple[float, float] = (math.nan, math.nan)
    lines: list[Line] = field(default_factory=list)

    @property
    def mismatch_three_sigma(self) -> float:
        return 3 * math.sqrt(sum(value ** 2 for value in self.mismatch.values()))


def scaled_width(table: DeviceTable, kind: str, length: int, bias: Bias, current: float,
                 even: bool = False) -> Transistor:
    """The width that carries the current at the bias, in fingers of at most FINGER_MAX on a 10 nm step."""
    width = 2000
    fingers = 1
    for _ in range(8):
        found = table.point(Transistor(kind, width, length, fingers), bias)
        if found.ids <= 0:
            raise SizingError(f"a {kind} of L = {length} nm carries no current at {bias}")
        wanted = width * current / found.ids
        fingers = max(1, math.ceil(wanted / FINGER_MAX))
        fingers += fingers % 2 if even else 0
        step = 10 * fingers
        wanted = max(300 * fingers, round(wanted / step) * step)
        if wanted == width:
            break
        width = wanted
    return Transistor(kind, width, length, fingers)


def solve(table: DeviceTable, device: Transistor, bias_at, current: float, low: float, high: float) -> float:
    """The terminal voltage between low and high at which the device carries the current."""
    for _ in range(3):
        voltages = [low + (high - low) * k / 40 for k in range(41)]
        found = [p.ids for p in table.points([(device, bias_at(v)) for v in voltages])]
        for k in range(40):
            first, second = found[k] - current, found[k + 1] - current
            if first == 0:
                return voltages[k]
            if first * second < 0:
                low, high = voltages[k], voltages[k + 1]
                break
        else:
            raise SizingError(f"no voltage between {low:.3f} V and {high:.3f} V gives {current:g} A in {device}")
    last = table.points([(device, bias_at(low)), (device, bias_at(high))])
    share = (math.log(current) - math.log(last[0].ids)) / (math.log(last[1].ids) - math.log(last[0].ids))
    return low + share * (high - low)


def sink_current(table: DeviceTable, unit: Transistor, gate: float, drain: float, units: int) -> float:
    return table.point(unit, Bias(drain, gate, 0, 0)).ids * units


def switched_sink(table: DeviceTable, unit: Transistor, gate: float, node: float, units: int) -> tuple[float, float]:
    """Current and drain voltage of a sink that reaches the node through its switch."""
    drains = [node * k / 40 for k in range(41)]
    sinks = table.points([(unit, Bias(v, gate, 0, 0)) for v in drains])
    switches = table.points([(SWITCH_ON, Bias(node, VDD, v, 0)) for v in drains])
    gaps = [sink.ids * units - switch.ids for sink, switch in zip(sinks, switches)]
    for k in range(40):
        if gaps[k] <= 0 <= gaps[k + 1] or gaps[k] >= 0 >= gaps[k + 1]:
            share = gaps[k] / (gaps[k] - gaps[k + 1]) if gaps[k] != gaps[k + 1] else 0.0
            drain = drains[k] + share * (drains[k + 1] - drains[k])
            return sink_current(table, unit, gate, drain, units), drain
    raise SizingError(f"the switched sink finds no drain voltage below {node:.3f} V")


def size(table: DeviceTable, targets: Targets = TARGETS) -> Sizing:
    """Size every device from single-device operating points at tt."""
    pmos = "lv_pmos"

    # sinks and their diode
    unit = Transistor("lv_nmos", targets.sink_width, SINK_LENGTH)
    sink_gate = solve(table, unit, lambda v: Bias(v, v, 0, 0), IBIAS / SINK_UNITS, 0.1, 1.0)

    # replica and gate line, fed by a sink whose drain is the gate line itself
    trial = table.point(Transistor(pmos, 2000, MIRROR_LENGTH), Bias(0.6, 0.6, VDD, VDD))
    gate = VDD - (trial.vth + targets.overdrive)
    replica = scaled_width(table, pmos, MIRROR_LENGTH, Bias(gate, gate, VDD, VDD),
                           switched_sink(table, unit, sink_gate, gate, SINK_UNITS)[0])
    vg = gate_level(table, replica, unit, sink_gate, gate)

    # devices at the design point
    x = VDD - targets.well_xy
    a = x - targets.well_ab
    iin = VDD - targets.well_xy - targets.input_cascode_drop
    load = switched_sink(table, unit, sink_gate, a, AMPLIFIER_UNITS)[0]
    mirror = scaled_width(table, pmos, MIRROR_LENGTH, Bias(x, vg, VDD, iin), IIN, even=True)
    amplifier = scaled_width(table, pmos, AMPLIFIER_LENGTH, Bias(a, vg, VDD, x), load)
    cascode = scaled_width(table, pmos, CASCODE_LENGTH, Bias(VOUT, vg, x, a), IIN)

    # M4 is sized at the point where the rounded output side and M5 settle, so that B sits at A
    settled_x, settled_a = output_side(table, amplifier, cascode, unit, vg, sink_gate, x, a)
    iin = solve(table, mirror, lambda v: Bias(settled_x, vg, VDD, v), IIN, VDD - 0.5, VDD)
    input_cascode = scaled_width(table, pmos, CASCODE_LENGTH, Bias(iin, vg, settled_x, settled_a), IIN)

    parts = {
        "MR": Part(replica, 1, "VG", "VG", "VDD", "VDD", "gate-level replica"),
        "M5": Part(mirror, 1, "Y", "VG", "VDD", "IIN", "input mirror device"),
        "M4": Part(input_cascode, 1, "IIN", "VG", "Y", "B", "input cascode, triode"),
        "M6": Part(amplifier, 1, "B", "VG", "VDD", "Y", "input regulation amplifier"),
        "M2": Part(mirror, 1, "X", "VG", "VDD", "IIN", "output mirror device"),
        "M1": Part(cascode, 1, "IOUT", "VG", "X", "A", "output cascode"),
        "M3": Part(amplifier, 1, "A", "VG", "VDD", "X", "output regulation amplifier"),
        "MD": Part(unit, SINK_UNITS, "IBIAS", "IBIAS", "VSS", "VSS", "bias diode"),
        "IR": Part(unit, SINK_UNITS, "SR", "IBIAS", "VSS", "VSS", "replica sink"),
        "IB1": Part(unit, AMPLIFIER_UNITS, "S1", "IBIAS", "VSS", "VSS", "input amplifier sink"),
        "IB2": Part(unit, AMPLIFIER_UNITS, "S2", "IBIAS", "VSS", "VSS", "output amplifier sink"),
        "SR": Part(SWITCH, 1, "VG", "EN", "SR", "VSS", "replica sink switch"),
        "S1": Part(SWITCH, 1, "B", "EN", "S1", "VSS", "input sink switch"),
        "S2": Part(SWITCH, 1, "A", "EN", "S2", "VSS", "output sink switch"),
        "MU": Part(PULL_UP, 1, "VG", "EN", "VDD", "VDD", "power-down pull-up"),
        "MK": Part(replica, 1, "D", "VG", "VDD", "VDD", "level detector of the gate line"),
        "ID": Part(unit, DETECTOR_UNITS, "D", "IBIAS", "VSS", "VSS", "detector sink"),
        "MF1": Part(FAST_SWITCH, 1, "VG", "EN", "F", "VSS", "enable switch of the fast path"),
        "MF2": Part(FAST_PULL_DOWN, 1, "VSS", "D", "F", "VDD", "fast pull-down of the gate line"),
        "MS": Part(SHUNT, 1, "IIN", "D", "VDD", "VDD", "input shunt in power-down"),
        "MC": Part(CLAMP, 1, "A", "VG", "IOUT", "VDD", "overload clamp of node A"),
    }

    # the design point comes from the devices as designed, so that a device planted in the parts changes the
    # netlist and not the point that the sizing reports
    designed = {"MR": replica, "MD": unit, "IB2": unit, "M3": amplifier, "M1": cascode, "M2": mirror,
                "M4": input_cascode}
    return settle(table, Sizing(parts, vg, x, x, a, a, iin, sink_gate, a, a), designed)


def gate_level(table: DeviceTable, replica: Transistor, unit: Transistor, sink_gate: float, start: float) -> float:
    """VG where the replica carries the current of its switched sink."""
    vg = start
    for _ in range(2):
        load = switched_sink(table, unit, sink_gate, vg, SINK_UNITS)[0]
        vg = solve(table, replica, lambda v: Bias(v, v, VDD, VDD), load, 0.2, 1.0)
    return vg


def output_side(table: DeviceTable, amplifier: Transistor, cascode: Transistor, unit: Transistor, vg: float,
                sink_gate: float, x: float, a: float) -> tuple[float, float]:
    """X and A where M3 carries its switched sink and M1 carries Iin at Vout = 0.6 V."""
    for _ in range(3):
        x = solve(table, amplifier, lambda v: Bias(a, vg, VDD, v),
                  switched_sink(table, unit, sink_gate, a, AMPLIFIER_UNITS)[0], VDD - 0.5, VDD)
        a = solve(table, cascode, lambda v: Bias(VOUT, vg, x, v), IIN, x - 0.6, x + 0.1)
    return x, a


def settle(table: DeviceTable, sizing: Sizing, designed: dict[str, Transistor] | None = None,
           ibias: float = IBIAS) -> Sizing:
    """The node voltages of the sized devices at the table's corner, each side of the mirror solved on its own."""
    parts = sizing.parts
    device = {**{name: part.device for name, part in parts.items()}, **(designed or {})}
    unit = device["IB2"]
    amplifier, cascode, mirror, input_cascode = device["M3"], device["M1"], device["M2"], device["M4"]
    sink_gate = solve(table, device["MD"], lambda v: Bias(v, v, 0, 0), ibias / parts["MD"].units, 0.1, 1.0)
    vg = gate_level(table, device["MR"], unit, sink_gate, sizing.vg)

    x, a = output_side(table, amplifier, cascode, unit, vg, sink_gate, sizing.x, sizing.a)
    y, b = sizing.y, sizing.b
    for _ in range(3):
        y = solve(table, amplifier, lambda v: Bias(b, vg, VDD, v),
                  switched_sink(table, unit, sink_gate, b, AMPLIFIER_UNITS)[0], VDD - 0.5, VDD)
        iin = solve(table, mirror, lambda v: Bias(y, vg, VDD, v), IIN, VDD - 0.5, VDD)
        b = solve(table, input_cascode, lambda v: Bias(iin, vg, y, v), IIN, y - 0.6, y + 0.1)

    sink_a = switched_sink(table, unit, sink_gate, a, AMPLIFIER_UNITS)[1]
    sink_b = switched_sink(table, unit, sink_gate, b, AMPLIFIER_UNITS)[1]
    return Sizing(parts, vg, x, y, a, b, iin, sink_gate, sink_a, sink_b)


LOW_BIAS = 0.8e-6


def input_forward_bias(table: DeviceTable, sizing: Sizing, ibias: float) -> float:
    """Forward bias of the IIN well where M5 carries Iin on the gate line that IBIAS sets through MR."""
    return VDD - settle(table, sizing, ibias=ibias).iin


CLAMP_STEPS = 40


def overload_clamp(table: DeviceTable, sizing: Sizing) -> tuple[float, float]:
    """Node A and the clamp's current with the output held at VDD.

    X follows the output to VDD, so M3 has lost its forward bias and the clamp, from the output, carries what IB2
    draws beyond M3. The junctions of M1 into the A well are left out, so the clamp's share is an upper bound.
    """
    s = sizing
    clamp, amplifier, unit = s.parts["MC"].device, s.parts["M3"].device, s.parts["IB2"].device
    count = s.parts["IB2"].units
    low, high = 0.2, VDD - 0.05
    nodes = [low + (high - low) * k / CLAMP_STEPS for k in range(CLAMP_STEPS + 1)]
    feeds = table.points([(clamp, Bias(v, s.vg, VDD, VDD)) for v in nodes])
    pulls = table.points([(amplifier, Bias(v, s.vg, VDD, VDD)) for v in nodes])

    # only the sink's current moves with A, through the drain of its switch
    a = s.a
    for _ in range(3):
        load = switched_sink(table, unit, s.sink_gate, a, count)[0]
        gaps = [f.ids + p.ids - load for f, p in zip(feeds, pulls)]
        k = next((k for k in range(CLAMP_STEPS) if gaps[k] >= 0 >= gaps[k + 1]), None)
        if k is None:
            raise SizingError(f"no node A between {low:.2f} V and {high:.2f} V balances IB2 with Vout at VDD")
        share = gaps[k] / (gaps[k] - gaps[k + 1])
        a = nodes[k] + share * (nodes[k + 1] - nodes[k])
    current = table.points([(clamp, Bias(a, s.vg, VDD, VDD))])[0].ids
    return a, current


def design_biases(sizing: Sizing) -> dict[str, Bias]:
    s = sizing
    return {
        "MR": Bias(s.vg, s.vg, VDD, VDD),
        "M5": Bias(s.y, s.vg, VDD, s.iin),
        "M4": Bias(s.iin, s.vg, s.y, s.b),
        "M6": Bias(s.b, s.vg, VDD, s.y),
        "M2": Bias(s.x, s.vg, VDD, s.iin),
        "M1": Bias(VOUT, s.vg, s.x, s.a),
        "M3": Bias(s.a, s.vg, VDD, s.x),
        "IB2": Bias(s.sink_a, s.sink_gate, 0, 0),
        "IB1": Bias(s.sink_b, s.sink_gate, 0, 0),
    }


SIGNAL_WELLS = ("IIN", "A", "B", "X", "Y")


def operating_points(table: DeviceTable, sizing: Sizing) -> dict[str, OperatingPoint]:
    biases = design_biases(sizing)
    names = list(biases)
    found = table.points([(sizing.parts[name].device, biases[name]) for name in names])
    points = dict(zip(names, found))

    # a sink of several units carries that many times the current of its one simulated unit
    for name in ("IB1", "IB2"):
        points[name] = points[name].times(sizing.parts[name].units)
    return points


def well_devices(sizing: Sizing) -> dict[str, tuple[str, ...]]:
    """The devices whose bulk is each signal well."""
    return {well: tuple(name for name, part in sizing.parts.items() if part.bulk == well) for well in SIGNAL_WELLS}


def well_currents(sizing: Sizing, points: dict[str, OperatingPoint]) -> dict[str, float]:
    return {well: sum(points[name].ibe for name in names) for well, names in well_devices(sizing).items()}


CAP_STEPS = [0.01 * k for k in range(41)]


def well_terms(table: DeviceTable, sizing: Sizing, points: dict[str, OperatingPoint]) -> list[float]:
    """The well-diode gain error in percent at each forward bias of CAP_STEPS on the A well.

    Current into the A well flows in the IB2 leg, where it moves X by the current over gmb3 and Iout by that
    shift over the Early voltage of M2. The IIN well's share is added as it stands.
    """
    s = sizing
    cascode = s.parts["M1"].device
    found = table.points([(cascode, Bias(VOUT, s.vg, s.x, s.x - bias)) for bias in CAP_STEPS])
    input_share = well_currents(s, points)["IIN"] / IIN * 100
    early = points["M2"].early
    return [input_share + max(point.ibe, 0.0) / points["M3"].gmb / early * 100 for point in found]


def well_cap(terms: list[float], budget: float) -> float:
    """The largest forward bias up to which every term stays inside the budget, not a number when none does."""
    allowed = math.nan
    for bias, term in zip(CAP_STEPS, terms):
        if term > budget:
            break
        allowed = bias
    return allowed


def units(sizing: Sizing) -> list[Unit]:
    """Every device of the netlist, one per parallel unit and per series unit."""
    found = []
    for name, part in sizing.parts.items():
        single = replace(part.device, series=1)
        for index in range(1, part.units + 1):
            label = f"X{name}" if part.units == 1 else f"X{name}_{index}"
            for terminals in part.device.series_units(label, part.drain, part.gate, part.source, part.bulk):
                found.append(Unit(terminals[0], single, *terminals[1:]))
    return found


def spice_lines(sizing: Sizing) -> list[str]:
    return [line for u in units(sizing) for line in u.device.spice_lines(u.label, u.drain, u.gate, u.source, u.bulk)]


def schematic(sizing: Sizing, name: str = "bdrc") -> Schematic:
    return Schematic(name, PORTS, spice_lines(sizing))


POWERDOWN_DECK = """bdrc node voltages in power-down
.lib {models}/cornerMOSlv.lib mos_{process}
.temp {temp:g}
{netlist}
vdd vdd 0 {vdd}
vss vss 0 0
ven en 0 0
iin iin 0 0
ibias ibias 0 0
vout iout 0 {vout}
xdut vdd vss iin iout ibias en bdrc
.control
op
{prints}
.endc
.end
"""
FIXED = {"VDD": VDD, "VSS": 0.0, "EN": 0.0, "IOUT": VOUT}


def node_vector(net: str) -> str:
    return f"v({net.lower()})" if net in ("IIN", "IBIAS") else f"v(xdut.{net.lower()})"


def powerdown_voltages(sizing: Sizing, corner, folder: Path) -> dict[str, float]:
    """Node voltages of the schematic with EN low, IIN and IBIAS at zero and Vout at 0.6 V."""
    nets = sorted({net for u in units(sizing) for net in (u.drain, u.gate, u.source, u.bulk)} - set(FIXED))
    vectors = [node_vector(net) for net in nets]
    prints = "\n".join(f"print {vector}" for vector in vectors)
    deck = POWERDOWN_DECK.format(models=models_dir(), process=corner.process, temp=corner.temp,
                                 netlist=schematic(sizing).spice(), vdd=VDD, vout=VOUT, prints=prints)
    found = ngspice.values(ngspice.run(deck, folder, "powerdown"), vectors)
    voltages = {net: found[vector] for net, vector in zip(nets, vectors)}
    for net in HELD - set(FIXED):
        if abs(voltages[net] - VDD) > 0.02:
            raise SizingError(f"{net} sits at {voltages[net]:.3f} V in power-down, not at VDD")
    return {**voltages, **FIXED}


def powerdown_terms(sizing: Sizing, table: DeviceTable, voltages: dict[str, float]) -> dict[str, dict[str, float]]:
    """Current out of the nets held at VDD in power-down, by device and mechanism, in amperes.

    A channel counts where one end is held and the other is not, a junction where its terminal and the well
    are on opposite sides, and a tunnelling current where the gate and the other terminal are.
    """
    found = units(sizing)
    biases = [Bias(*(voltages[net] for net in (u.drain, u.gate, u.source, u.bulk))) for u in found]
    points = table.points([(u.device, bias) for u, bias in zip(found, biases)])
    terms = {}
    for u, p in zip(found, points):
        def apart(first: str, second: str) -> bool:
            return (first in HELD) != (second in HELD)

        terms[u.label] = {
            "subthreshold": abs(p.ids) if apart(u.drain, u.source) else 0.0,
            "junction": sum(abs(current) for net, current in ((u.source, p.ijs), (u.drain, p.ijd))
                            if apart(net, u.bulk)),
            "gate tunnelling": sum(abs(current) for net, current in
                                   ((u.source, p.igs), (u.drain, p.igd), (u.bulk, p.igb)) if apart(net, u.gate)),
        }
    return terms


def powerdown_lines(terms: dict[str, dict[str, float]]) -> dict[str, float]:
    return {mechanism: sum(device[mechanism] for device in terms.values()) for mechanism in POWERDOWN_BUDGET}


def gate_line(sizing: Sizing, table: DeviceTable, points: dict[str, OperatingPoint]) -> GateLine:
    """Gate capacitance on VG at the design point, MF2's current at mid-swing and the replica's own current."""
    s = sizing
    replica, detector, fast = table.points([(s.parts["MR"].device, Bias(s.vg, s.vg, VDD, VDD)),
                                            (s.parts["MK"].device, Bias(VDD, s.vg, VDD, VDD)),
                                            (FAST_PULL_DOWN, Bias(0, 0, (VDD + s.vg) / 2, VDD))])
    gates = [points[name] for name in ("M1", "M2", "M3", "M4", "M5", "M6")] + [replica, detector]
    return GateLine(sum(p.cgg for p in gates), fast.ids, replica.ids)


def settling_terms(sizing: Sizing, line: GateLine, points: dict[str, OperatingPoint]) -> dict[str, float]:
    """Time constants of the slow nodes after enable, in seconds.

    The fast path slews the gate line from VDD to VG with the current of MF2 at mid-swing. Each well closes a
    loop whose time constant is its capacitance over the amplifier's gmb times the cascode's share of it.
    """
    m1, m2, m3, m4, m5, m6 = (points[name] for name in ("M1", "M2", "M3", "M4", "M5", "M6"))

    def share(p: OperatingPoint) -> float:
        return p.gmb / (p.gm + p.gmb + p.gds)

    return {
        "gate line": line.capacitance * (VDD - sizing.vg) / line.fast,
        "A well": m1.cbb / (m3.gmb * share(m1)),
        "B well": m4.cbb / (m6.gmb * share(m4)),
        "IIN well": (m2.cbb + m5.cbb) / m5.gmb,
        "output": LOAD_CAPACITANCE * LOAD_RESISTANCE,
    }


# the off switch as built, the smallest lv NMOS and a long one, each with VDD across it
LEAKERS = {"switch unit": SWITCH_UNIT, "smallest": Transistor("lv_nmos", 150, 130),
           "long": Transistor("lv_nmos", 2000, 2000)}


def off_leakage(table: DeviceTable) -> dict[str, float]:
    """Drain current of each of LEAKERS off, gate, source and bulk at VSS and the drain at VDD."""
    found = table.points([(device, Bias(VDD, 0, 0, 0)) for device in LEAKERS.values()])
    return {name: point.ids for name, point in zip(LEAKERS, found)}


def mismatch_terms(sizing: Sizing, points: dict[str, OperatingPoint]) -> dict[str, float]:
    """One sigma of Iout/Iin - 1, in percent, for each source of mismatch."""
    kit = kit_mismatch()
    pmos, nmos = kit["lv_pmos"], kit["lv_nmos"]
    mirror = sizing.parts["M2"].device
    amplifier = sizing.parts["M3"].device
    sink = sizing.parts["IB2"]
    m2, m3, ib = points["M2"], points["M3"], points["IB2"]
    pair = math.sqrt(2)
    early = m2.early

    # X against Y reaches Iout through the Early voltage of M2
    x_per_sink = 1 / (m3.gmb / m3.ids)
    sink_unit = nmos.unit_sigma(sink.device, ib.gm / ib.ids) / math.sqrt(sink.units)
    return {
        "M2 and M5 threshold": pair * pmos.threshold_sigma(mirror) * m2.gm / m2.ids * 100,
        "M2 and M5 current factor": pair * pmos.factor_sigma(mirror) * 100,
        "M2 and M5 width and length": pair * math.hypot(pmos.width / (mirror.w * 1e-9),
                                                         pmos.length / (mirror.l * 1e-9)) * 100,
        "IB1 and IB2 sinks": pair * sink_unit * x_per_sink / early * 100,
        "M3 and M6 current factor": pair * pmos.factor_sigma(amplifier) * x_per_sink / early * 100,
        "M3 and M6 threshold": pair * pmos.threshold_sigma(amplifier) * m3.gm / m3.gmb / early * 100,
        "M3 and M6 width and length": pair * math.hypot(pmos.width / (amplifier.w * 1e-9),
                                                         pmos.length / (amplifier.l * 1e-9)) * x_per_sink / early * 100,
    }


def gate_area(sizing: Sizing) -> float:
    return sum(part.device.w * part.device.l * part.units for part in sizing.parts.values()) * 1e-6


def sink_leg(table: DeviceTable, sizing: Sizing) -> float:
    """Resistance of the IB2 leg seen from A, the parallel sinks cascoded by the two units of their switch.

    The stack is solved from A down at the current of the sinks, because a single unit of the switch is not half
    of the device of twice its length that the switched sink is solved with.
    """
    s = sizing
    unit = s.parts["IB2"].device
    current = sink_current(table, unit, s.sink_gate, s.sink_a, AMPLIFIER_UNITS)
    middle = solve(table, SWITCH_UNIT, lambda v: Bias(s.a, VDD, v, 0), current, s.a - 0.3, s.a)
    bottom = solve(table, SWITCH_UNIT, lambda v: Bias(middle, VDD, v, 0), current, middle - 0.3, middle)
    sink, lower, upper = table.points([(unit, Bias(bottom, s.sink_gate, 0, 0)),
                                       (SWITCH_UNIT, Bias(middle, VDD, bottom, 0)),
                                       (SWITCH_UNIT, Bias(s.a, VDD, middle, 0))])
    return cascoded(1 / (sink.gds * AMPLIFIER_UNITS), [(p.gm, p.gmb, p.gds) for p in (lower, upper)])


def cascoded(resistance: float, devices: list[tuple[float, float, float]]) -> float:
    """Resistance seen into the drain of a stack on a source resistance, each device given as gm, gmb and gds."""
    for gm, gmb, gds in devices:
        resistance += 1 / gds + (gm + gmb) * resistance / gds
    return resistance


def output_impedance(table: DeviceTable, sizing: Sizing, points: dict[str, OperatingPoint]) -> Impedance:
    """Rout of the reference document's Section III.A with the junctions of the X and A wells added.

    The source junction of M1 and the drain junction of M3 join A to X, and the source junction of M3 and the
    drain junction of M2 load X. With them at zero, Rout is ro1 + ro2 + ro1 ro2 (gm1 + gmb1 (1 + A3)).
    """
    m1, m2, m3 = points["M1"], points["M2"], points["M3"]
    leg = sink_leg(table, sizing)
    a3 = m3.gmb / (m3.gds + 1 / leg)
    a_to_x = abs(m1.gjs) + abs(m3.gjd)
    x_load = m2.gds + abs(m3.gjs) + abs(m2.gjd)
    loop = (m3.gmb - a_to_x) / (m3.gds + 1 / leg + a_to_x)

    def rout(gain: float) -> float:
        x_total = x_load + a_to_x * (1 + gain)
        return 1 / m1.gds + 1 / x_total + (m1.gm + m1.gmb * (1 + gain)) / (m1.gds * x_total)

    return Impedance(rout(loop), rout(0.0), a3, loop)


def analyse(sizing: Sizing, tables: dict[str, DeviceTable], voltages: dict[str, float]) -> Analysis:
    s = sizing
    typical = tables["tt"]
    settled = {"tt": s, **{name: settle(tables[name], s) for name in HOT}}
    points = operating_points(typical, s)
    hot_points = {name: operating_points(tables[name], settled[name]) for name in HOT}
    impedance = {name: output_impedance(tables[name], settled[name], operating_points(tables[name], settled[name]))
                 for name in ("tt", *HOT)}
    m1, m2 = points["M1"], points["M2"]
    hand = impedance["tt"]

    # gain error, the leakage lines at ff_hot where they are largest
    hot, leaky, leaky_points = tables["ff_hot"], settled["ff_hot"], hot_points["ff_hot"]
    early = m2.early
    hot_early = leaky_points["M2"].early
    hot_wells = well_currents(s, leaky_points)
    a_shift = (hot_wells["A"] - hot_wells["B"]) / leaky_points["M3"].gmb
    gates = sum(abs(leaky_points[n].igs) + abs(leaky_points[n].igd) for n in ("M1", "M2", "M3", "M4", "M5", "M6"))
    shunt = hot.point(s.parts["MS"].device, Bias(leaky.iin, VDD, VDD, VDD))
    gain = {
        "finite_rout": (s.iin - VOUT) / hand.rout / IIN * 100,
        "x_against_y": abs(s.x - s.y) / early * 100,
        "well_diodes": (abs(hot_wells["IIN"]) / IIN + abs(a_shift) / hot_early) * 100,
        "gate_leakage": gates / IIN * 100,
        "shunt_leakage": abs(shunt.ids) / IIN * 100,
    }

    # signal wells at each corner, forward bias and junction current
    wells = {}
    for name, corner_points in (("tt", points), *hot_points.items()):
        c = settled[name]
        forward = (VDD - c.iin, c.x - c.a, c.y - c.b, VDD - c.x, VDD - c.y)
        wells[name] = dict(zip(SIGNAL_WELLS, zip(forward, well_currents(s, corner_points).values())))
    caps = {name: well_cap(well_terms(tables[name], settled[name], hot_points[name]), GAIN_BUDGET["well_diodes"])
            for name in HOT}
    line = gate_line(s, typical, points)
    result = Analysis(s, points, hand.a3, hand.rout, gain, mismatch_terms(s, points), wells, caps["ff_hot"],
                      settling_terms(s, line, points), powerdown_terms(s, hot, voltages), settled, impedance, line,
                      off_leakage(hot), input_forward_bias(typical, s, LOW_BIAS), overload_clamp(typical, s))

    # budget lines
    lines = result.lines
    lines.append(Line("output drop, VSD2 + VDsat1", (VDD - s.x) + m1.vdss, 0.30, "V"))
    lines.append(Line("input drop", VDD - s.iin, 0.25, "V"))
    lines.append(Line(f"input drop at IBIAS {LOW_BIAS * 1e6:g} uA", result.low_bias_forward, 0.40, "V",
                      note="forward bias of the IIN well"))
    clamped, clamp_current = result.clamp
    lines.append(Line("forward bias of the A well, Vout at VDD", VDD - clamped, 0.40, "V",
                      note=f"the clamp carries {clamp_current * 1e9:.0f} nA"))
    lines.append(Line("gain of M3, A3", hand.a3, 1.0, "", upper=False, note="the loop needs a gain above one"))
    lines.append(Line("hand Rout", hand.rout / 1e6, ROUT_TARGET / 1e6, "MOhm", upper=False))
    lines.append(Line("hand Rout with A3 = 0", hand.held / 1e6, ROUT_ROW / 1e6, "MOhm", upper=False,
                      note="node A held"))
    for name, value in impedance.items():
        lines.append(Line(f"regulation at {name}", value.regulation, REGULATION_ROW, "", upper=False,
                          note=f"loop gain at A {value.loop:.3g}"))
    for name in HOT:
        c, m3 = settled[name], hot_points[name]["M3"]
        lines.append(Line(f"M3 headroom at {name}, VSD3 - VDsat3", VDD - c.a - m3.vdss, M3_HEADROOM, "V",
                          upper=False))
    for name, value in gain.items():
        lines.append(Line(f"gain error, {name.replace('_', ' ')}", value, GAIN_BUDGET[name], "%"))
    total = sum(gain.values()) + GAIN_MARGIN
    lines.append(Line("gain error with 1% margin", total, 3.0, "%"))
    lines.append(Line("mismatch, three sigma", result.mismatch_three_sigma, MISMATCH_TARGET, "%",
                      note=f"the row allows {MISMATCH_ROW:g}%"))
    for name in HOT:
        c = settled[name]
        lines.append(Line(f"forward bias of the A well at {name}", c.x - c.a, caps[name], "V",
                          note="cap from the well-diode line there"))
        lines.append(Line(f"forward bias of the B well at {name}", c.y - c.b, caps[name], "V"))
        lines.append(Line(f"well current at {name}", sum(abs(v) for _, v in wells[name].values()) * 1e9,
                          WELL_ROW * 1e9, "nA"))
    for name, value in result.settling.items():
        lines.append(Line(f"settling, {name}", value * 1e9, None, "ns"))
    lines.append(Line("settling, sum of time constants", sum(result.settling.values()) * 1e9,
                      SETTLING_BUDGET * 1e9, "ns"))
    for name, value in powerdown_lines(result.powerdown).items():
        lines.append(Line(f"power-down at ff_hot, {name}", value * 1e9, POWERDOWN_BUDGET[name] * 1e9, "nA"))
    lines.append(Line("power-down at ff_hot, total", sum(powerdown_lines(result.powerdown).values()) * 1e9,
                      POWERDOWN_ROW * 1e9, "nA"))
    sinks = SINK_UNITS + 2 * AMPLIFIER_UNITS + DETECTOR_UNITS
    lines.append(Line("bias current", SINK / SINK_UNITS * sinks * 1e6, 4.0, "uA", note="IR, IB1, IB2 and ID"))
    lines.append(Line("area estimate", gate_area(s) * AREA_PER_GATE_AREA, 2000, "um2",
                      note=f"{gate_area(s):.0f} um2 of gate at the centroid cell's ratio"))
    return result


def report(analysis: Analysis) -> str:
    s = analysis.sizing
    out = ["Devices", ""]
    for name, part in s.parts.items():
        d = part.device
        units = f" x {part.units}" if part.units > 1 else ""
        series = f", {d.series} in series" if d.series > 1 else ""
        out.append(f"{name:<4} {d.kind:<8} W {d.w / 1000:>7.2f} um  L {d.l / 1000:>5.2f} um  "
                   f"fingers {d.fingers:<2}{units:<5} {part.role}{series}")
    out += ["", "Design point at tt", ""]
    for label, value in (("VG", s.vg), ("X", s.x), ("Y", s.y), ("A", s.a), ("B", s.b), ("IIN", s.iin),
                         ("sink gate", s.sink_gate), ("S2", s.sink_a), ("S1", s.sink_b)):
        out.append(f"{label:<10} {value:.4f} V")
    out += ["", "Operating points at tt", ""]
    for name, p in analysis.points.items():
        out.append(f"{name:<4} ids {p.ids * 1e6:8.3f} uA  gm {p.gm * 1e6:8.2f} uS  gmb {p.gmb * 1e6:7.2f} uS  "
                   f"gds {p.gds * 1e9:8.2f} nS  vth {p.vth:.3f} V  vdss {p.vdss:.3f} V")
    out += ["", "Design point at the hot corners", ""]
    for name in HOT:
        c = analysis.settled[name]
        out.append(f"{name:<7} " + "  ".join(f"{label} {value:.4f} V" for label, value in
                                             (("VG", c.vg), ("X", c.x), ("Y", c.y), ("A", c.a), ("B", c.b),
                                              ("IIN", c.iin))))
    out += ["", "Output resistance by hand", ""]
    for name, value in analysis.impedance.items():
        out.append(f"{name:<7} A3 {value.a3:7.3g}  loop gain at A {value.loop:7.3g}  Rout {value.rout / 1e6:7.4g} MOhm  "
                   f"with A held {value.held / 1e6:7.4g} MOhm  regulation {value.regulation:.3g}")
    out += ["", "Signal wells, forward bias and junction current", ""]
    for well in SIGNAL_WELLS:
        out.append(f"{well:<4} " + "  ".join(f"{name} {forward:.3f} V {current * 1e9:9.4f} nA" for name, (forward, current)
                                             in ((name, analysis.wells[name][well]) for name in analysis.wells)))
    line = analysis.gate_line
    out += ["", "Gate line at enable, tt", ""]
    out.append(f"gate capacitance on VG {line.capacitance * 1e12:.3g} pF, MF2 at mid-swing {line.fast * 1e6:.3g} uA, "
               f"the replica alone slews {line.capacitance / line.replica * 1e6:.3g} us per volt")
    out += ["", "Off lv NMOS at ff_hot with VDD across it", ""]
    for name, current in analysis.leakage.items():
        device = LEAKERS[name]
        out.append(f"{name:<12} W {device.w / 1000:.2f} um  L {device.l / 1000:.2f} um  {current * 1e9:8.3f} nA")
    out += ["", "Power-down at ff_hot, devices above 0.1 nA", ""]
    for label, device in analysis.powerdown.items():
        if sum(device.values()) > 1e-10:
            out.append(f"{label:<10} " + "  ".join(f"{name} {value * 1e9:6.3f} nA" for name, value in device.items()))
    out += ["", "Mismatch, one sigma of Iout/Iin - 1", ""]
    for name, value in analysis.mismatch.items():
        out.append(f"{name:<30} {value:.4f} %")
    out += ["", "Budgets", ""]
    out += [line.text() for line in analysis.lines]
    unmet = [line.name for line in analysis.lines if not line.met]
    out += ["", f"unmet: {', '.join(unmet)}" if unmet else "every budget closes"]
    return "\n".join(out) + "\n"


def run(folder: Path, targets: Targets = TARGETS) -> Analysis:
    table = corners()
    tables = {name: DeviceTable(table[name], folder) for name in ("tt", *HOT)}
    sizing = size(tables["tt"], targets)
    return analyse(sizing, tables, powerdown_voltages(sizing, table["ff_hot"], folder / "powerdown"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahmir.sizing.bdrc")
    parser.add_argument("--build", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    print(report(run(arguments.build / "sizing" / "bdrc")), end="")


if __name__ == "__main__":
    main()
