import argparse
import math
from dataclasses import dataclass, field, replace
from pathlib import Path

from .. import ngspice
from ..kit import models_dir
from ..primitives import Transistor
from .devices import Bias, DeviceTable, OperatingPoint, corners
from .mismatch import kit_mismatch

VDD = 1.2
VOUT = 0.6
IIN = 10e-6
IBIAS = 1e-6
SINK = 1e-6

# replica overdrive over the zero-bias threshold, the middle of the range that the headroom allows
OVERDRIVE = 0.25

# M2 and M5 leave triode slowly at this overdrive, so the X and Y wells take more than VDsat
WELL_XY = 0.25
INPUT_CASCODE_DROP = 0.06
WELL_AB = 0.15

MIRROR_LENGTH = 4000
AMPLIFIER_LENGTH = 10_000
SINK_LENGTH = 10_000
SINK_WIDTH = 500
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
PULL_UP = Transistor("lv_pmos", w=1000, l=1000)
SHUNT = Transistor("lv_pmos", w=4000, l=500)
FAST_SWITCH = Transistor("lv_nmos", w=1000, l=130)
FAST_PULL_DOWN = Transistor("lv_pmos", w=2000, l=500)

LOAD_CAPACITANCE = 200e-15
LOAD_RESISTANCE = 60e3
SETTLING_BUDGET = 250e-9

# nets that power-down holds at VDD, VG through MU and IIN through MS
HELD = frozenset({"VDD", "VG", "IIN"})
POWERDOWN_BUDGET = {"subthreshold": 6e-9, "junction": 2.5e-9, "gate tunnelling": 1.5e-9}
POWERDOWN_ROW = 10e-9

ROUT_TARGET = 10e6
ROUT_ROW = 2e6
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
    """The sized devices of the mirror and the node voltages of the hand design point at tt."""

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


def size(table: DeviceTable) -> Sizing:
    """Size every device from single-device operating points at tt."""
    pmos = "lv_pmos"

    # sinks and their diode
    unit = Transistor("lv_nmos", SINK_WIDTH, SINK_LENGTH)
    sink_gate = solve(table, unit, lambda v: Bias(v, v, 0, 0), IBIAS / SINK_UNITS, 0.1, 1.0)

    # replica and gate line, fed by a sink whose drain is the gate line itself
    trial = table.point(Transistor(pmos, 2000, MIRROR_LENGTH), Bias(0.6, 0.6, VDD, VDD))
    gate = VDD - (trial.vth + OVERDRIVE)
    replica = scaled_width(table, pmos, MIRROR_LENGTH, Bias(gate, gate, VDD, VDD),
                           switched_sink(table, unit, sink_gate, gate, SINK_UNITS)[0])
    vg = gate
    for _ in range(2):
        load = switched_sink(table, unit, sink_gate, vg, SINK_UNITS)[0]
        vg = solve(table, replica, lambda v: Bias(v, v, VDD, VDD), load, 0.2, 1.0)

    # devices at the design point
    x = VDD - WELL_XY
    a = x - WELL_AB
    iin = VDD - WELL_XY - INPUT_CASCODE_DROP
    load = switched_sink(table, unit, sink_gate, a, AMPLIFIER_UNITS)[0]
    mirror = scaled_width(table, pmos, MIRROR_LENGTH, Bias(x, vg, VDD, iin), IIN, even=True)
    amplifier = scaled_width(table, pmos, AMPLIFIER_LENGTH, Bias(a, vg, VDD, x), load)
    cascode = scaled_width(table, pmos, CASCODE_LENGTH, Bias(VOUT, vg, x, a), IIN)
    input_cascode = scaled_width(table, pmos, CASCODE_LENGTH, Bias(iin, vg, x, a), IIN)

    # node voltages of the rounded devices, both sides solved together
    y, b = x, a
    for _ in range(3):
        x = solve(table, amplifier, lambda v: Bias(a, vg, VDD, v),
                  switched_sink(table, unit, sink_gate, a, AMPLIFIER_UNITS)[0], VDD - 0.5, VDD)
        a = solve(table, cascode, lambda v: Bias(VOUT, vg, x, v), IIN, x - 0.5, x + 0.1)
        y = solve(table, amplifier, lambda v: Bias(b, vg, VDD, v),
                  switched_sink(table, unit, sink_gate, b, AMPLIFIER_UNITS)[0], VDD - 0.5, VDD)
        iin = solve(table, mirror, lambda v: Bias(y, vg, VDD, v), IIN, VDD - 0.5, VDD)
        b = solve(table, input_cascode, lambda v: Bias(iin, vg, y, v), IIN, y - 0.5, y + 0.1)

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
    }
    sink_a = switched_sink(table, unit, sink_gate, a, AMPLIFIER_UNITS)[1]
    sink_b = switched_sink(table, unit, sink_gate, b, AMPLIFIER_UNITS)[1]
    return Sizing(parts, vg, x, y, a, b, iin, sink_gate, sink_a, sink_b)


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
    from ..blocks.bdrc import Bdrc

    nets = sorted({net for u in units(sizing) for net in (u.drain, u.gate, u.source, u.bulk)} - set(FIXED))
    vectors = [node_vector(net) for net in nets]
    prints = "\n".join(f"print {vector}" for vector in vectors)
    deck = POWERDOWN_DECK.format(models=models_dir(), process=corner.process, temp=corner.temp,
                                 netlist=Bdrc(sizing).schematic().spice(), vdd=VDD, vout=VOUT, prints=prints)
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


def settling_terms(sizing: Sizing, table: DeviceTable, points: dict[str, OperatingPoint]) -> dict[str, float]:
    """Time constants of the slow nodes after enable, in seconds.

    The fast path slews the gate line from VDD to VG with the current of MF2 at mid-swing. Each well closes a
    loop whose time constant is its capacitance over the amplifier's gmb times the cascode's share of it.
    """
    s = sizing
    m1, m2, m3, m4, m5, m6 = (points[name] for name in ("M1", "M2", "M3", "M4", "M5", "M6"))
    extra = table.points([(s.parts["MR"].device, Bias(s.vg, s.vg, VDD, VDD)),
                          (s.parts["MK"].device, Bias(VDD, s.vg, VDD, VDD)),
                          (FAST_PULL_DOWN, Bias(0, 0, (VDD + s.vg) / 2, VDD))])
    gate_line = sum(p.cgg for p in (m1, m2, m3, m4, m5, m6, extra[0], extra[1]))

    def share(p: OperatingPoint) -> float:
        return p.gmb / (p.gm + p.gmb + p.gds)

    return {
        "gate line": gate_line * (VDD - s.vg) / extra[2].ids,
        "A well": m1.cbb / (m3.gmb * share(m1)),
        "B well": m4.cbb / (m6.gmb * share(m4)),
        "IIN well": (m2.cbb + m5.cbb) / m5.gmb,
        "output": LOAD_CAPACITANCE * LOAD_RESISTANCE,
    }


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


def analyse(sizing: Sizing, typical: DeviceTable, hot: DeviceTable, voltages: dict[str, float]) -> Analysis:
    s = sizing
    points = operating_points(typical, s)
    hot_points = operating_points(hot, s)
    m1, m2, m3 = points["M1"], points["M2"], points["M3"]

    # output impedance
    a3 = m3.gmb / (m3.gds + points["IB2"].gds)
    ro1, ro2 = 1 / m1.gds, 1 / m2.gds
    rout = ro1 + ro2 + ro1 * ro2 * (m1.gm + m1.gmb * (1 + a3))

    # gain error
    early = m2.early
    hot_early = hot_points["M2"].early
    hot_wells = well_currents(s, hot_points)
    a_shift = (hot_wells["A"] - hot_wells["B"]) / hot_points["M3"].gmb
    gates = sum(abs(hot_points[n].igs) + abs(hot_points[n].igd) for n in ("M1", "M2", "M3", "M4", "M5", "M6"))
    shunt = hot.point(s.parts["MS"].device, Bias(s.iin, VDD, VDD, VDD))
    gain = {
        "finite_rout": (s.iin - VOUT) / rout / IIN * 100,
        "x_against_y": abs(s.x - s.y) / early * 100,
        "well_diodes": (abs(hot_wells["IIN"]) / IIN + abs(a_shift) / hot_early) * 100,
        "gate_leakage": gates / IIN * 100,
        "shunt_leakage": abs(shunt.ids) / IIN * 100,
    }
    wells = {well: (forward, current) for well, forward, current in zip(
        SIGNAL_WELLS, (VDD - s.iin, s.x - s.a, s.y - s.b, VDD - s.x, VDD - s.y), well_currents(s, points).values())}
    hot_sum = {well: (wells[well][0], current) for well, current in hot_wells.items()}
    cap = well_cap(well_terms(hot, s, hot_points), GAIN_BUDGET["well_diodes"])
    result = Analysis(s, points, a3, rout, gain, mismatch_terms(s, points), {"tt": wells, "ff_hot": hot_sum}, cap,
                      settling_terms(s, typical, points), powerdown_terms(s, hot, voltages))

    # budget lines
    lines = result.lines
    lines.append(Line("output drop, VSD2 + VDsat1", (VDD - s.x) + m1.vdss, 0.30, "V"))
    lines.append(Line("input drop", VDD - s.iin, 0.25, "V"))
    lines.append(Line("gain of M3, A3", a3, 1.0, "", upper=False, note="the loop needs a gain above one"))
    lines.append(Line("hand Rout", rout / 1e6, ROUT_TARGET / 1e6, "MOhm", upper=False))
    for name, value in gain.items():
        lines.append(Line(f"gain error, {name.replace('_', ' ')}", value, GAIN_BUDGET[name], "%"))
    total = sum(gain.values()) + GAIN_MARGIN
    lines.append(Line("gain error with 1% margin", total, 3.0, "%"))
    lines.append(Line("mismatch, three sigma", result.mismatch_three_sigma, MISMATCH_TARGET, "%",
                      note=f"the row allows {MISMATCH_ROW:g}%"))
    lines.append(Line("forward bias of the A well", s.x - s.a, cap, "V", note="cap from the well-diode line at ff_hot"))
    lines.append(Line("forward bias of the B well", s.y - s.b, cap, "V"))
    lines.append(Line("well current at ff_hot", sum(abs(v) for _, v in hot_sum.values()) * 1e9, WELL_ROW * 1e9, "nA"))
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
                         ("sink gate", s.sink_gate)):
        out.append(f"{label:<10} {value:.4f} V")
    out += ["", "Operating points at tt", ""]
    for name, p in analysis.points.items():
        out.append(f"{name:<4} ids {p.ids * 1e6:8.3f} uA  gm {p.gm * 1e6:8.2f} uS  gmb {p.gmb * 1e6:7.2f} uS  "
                   f"gds {p.gds * 1e9:8.2f} nS  vth {p.vth:.3f} V  vdss {p.vdss:.3f} V")
    out += ["", "Signal wells", ""]
    for well, (forward, current) in analysis.wells["tt"].items():
        hot = analysis.wells["ff_hot"][well][1]
        out.append(f"{well:<4} forward bias {forward:.3f} V  junction current {current * 1e9:9.4f} nA at tt, "
                   f"{hot * 1e9:9.4f} nA at ff_hot")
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


def run(folder: Path) -> Analysis:
    table = corners()
    typical = DeviceTable(table["tt"], folder)
    hot = DeviceTable(table["ff_hot"], folder)
    sizing = size(typical)
    return analyse(sizing, typical, hot, powerdown_voltages(sizing, table["ff_hot"], folder / "powerdown"))


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahmir.sizing.bdrc")
    parser.add_argument("--build", type=Path, default=Path("build"))
    arguments = parser.parse_args(argv)
    print(report(run(arguments.build / "sizing" / "bdrc")), end="")


if __name__ == "__main__":
    main()
