import math
import re

FLAT_LOW = 0.3
FLAT_HIGH = 0.6
DROP_FRACTION = 0.99
BAND = 0.01

# the sweep prints its voltages to ten digits
SAME_VOLTAGE = 1e-9

# over the last fifth of a run Iout may move by this share of its band at most, since a slow drift that stays
# inside the band would otherwise be taken for the final value
TAIL_SHARE = 0.2
DRIFT_SHARE = 0.05


class MeasureError(ValueError):
    pass


def sweep(vout: list[float], iout: list[float]) -> tuple[list[float], list[float]]:
    """The sweep in rising Vout, refused when it is empty, uneven, repeated, not finite or short of the flat region."""
    if len(vout) != len(iout) or len(vout) < 3:
        raise MeasureError(f"the sweep has {len(vout)} voltages and {len(iout)} currents")
    if not all(math.isfinite(value) for value in [*vout, *iout]):
        raise MeasureError("the sweep holds a value that is not finite")
    pairs = sorted(zip(vout, iout))
    volts = [v for v, _ in pairs]
    if any(b <= a for a, b in zip(volts, volts[1:])):
        raise MeasureError("the sweep repeats a voltage")
    if volts[0] > FLAT_LOW or volts[-1] <= FLAT_HIGH:
        raise MeasureError(f"the sweep from {volts[0]:g} V to {volts[-1]:g} V does not span {FLAT_LOW} V to above {FLAT_HIGH} V")
    return volts, [i for _, i in pairs]


def at(volts: list[float], currents: list[float], where: float) -> float:
    for k in range(len(volts) - 1):
        if volts[k] <= where <= volts[k + 1]:
            share = (where - volts[k]) / (volts[k + 1] - volts[k])
            return currents[k] + share * (currents[k + 1] - currents[k])
    raise MeasureError(f"the sweep does not reach {where} V")


def agrees_with_sweep(value: float, volts: list[float], currents: list[float], where: float, bound: float) -> None:
    """Refuse an operating point whose Iout differs from the sweep's Iout at the same voltage by more than bound of it."""
    if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
        raise MeasureError(f"the operating point gives Iout {value!r}")
    swept = [i for v, i in zip(volts, currents) if abs(v - where) <= SAME_VOLTAGE]
    if len(swept) != 1:
        raise MeasureError(f"the sweep has {len(swept)} points at {where:g} V, not one")
    if not math.isfinite(swept[0]) or swept[0] == 0:
        raise MeasureError(f"the sweep gives Iout {swept[0]!r} at {where:g} V")
    if abs(value - swept[0]) > bound * abs(swept[0]):
        raise MeasureError(f"the operating point gives Iout {value:.10g} A and the sweep {swept[0]:.10g} A at "
                           f"{where:g} V, apart by more than {bound:g} of the sweep's value")


def output_drop(vout: list[float], iout: list[float], vdd: float) -> float:
    """VDD less the lowest Vout above the flat region at which Iout falls below 99% of the flat-region line."""
    if not isinstance(vdd, (int, float)) or isinstance(vdd, bool) or not math.isfinite(vdd) or vdd <= 0:
        raise MeasureError(f"VDD {vdd!r} is not a positive voltage")
    volts, currents = sweep(vout, iout)
    low, high = at(volts, currents, FLAT_LOW), at(volts, currents, FLAT_HIGH)
    if low <= 0 or high <= 0:
        raise MeasureError(f"Iout is {low:g} A at {FLAT_LOW} V and {high:g} A at {FLAT_HIGH} V, not a sourced current")
    slope = (high - low) / (FLAT_HIGH - FLAT_LOW)

    def margin(k: int) -> float:
        return currents[k] - DROP_FRACTION * (low + slope * (volts[k] - FLAT_LOW))

    start = next(k for k, v in enumerate(volts) if v >= FLAT_HIGH)
    if margin(start) < 0:
        raise MeasureError(f"Iout is already below {DROP_FRACTION:.0%} of the line at {FLAT_HIGH} V")
    for k in range(start, len(volts) - 1):
        if margin(k + 1) < 0:
            share = margin(k) / (margin(k) - margin(k + 1))
            return vdd - (volts[k] + share * (volts[k + 1] - volts[k]))
    raise MeasureError(f"Iout never falls below {DROP_FRACTION:.0%} of the line up to {volts[-1]:g} V")


def chord_rout(vout: list[float], iout: list[float]) -> float:
    """0.3 V over the fall of Iout from Vout = 0.3 V to 0.6 V, in ohms."""
    volts, currents = sweep(vout, iout)
    fall = at(volts, currents, FLAT_LOW) - at(volts, currents, FLAT_HIGH)
    if fall == 0:
        raise MeasureError("Iout is the same at 0.3 V and 0.6 V, so the chord has no resistance")
    return (FLAT_HIGH - FLAT_LOW) / fall


def ratio_error(iout: float, iin: float) -> float:
    """Iout/Iin - 1 in percent, with its sign."""
    if not (math.isfinite(iout) and math.isfinite(iin)) or iin <= 0:
        raise MeasureError(f"Iout {iout!r} and Iin {iin!r} give no ratio")
    return (iout / iin - 1) * 100


def bias_current(text: str | None, nominal: float) -> float:
    """IBIAS in amperes from the run's parameter, the nominal value when the run sets none."""
    if text is None:
        return nominal
    try:
        value = float(text)
    except ValueError:
        raise MeasureError(f"IBIAS {text!r} is not a number") from None
    if not math.isfinite(value) or value <= 0:
        raise MeasureError(f"IBIAS {text!r} is not a positive current")
    return value


def waveform(times: list[float], values: list[float]) -> None:
    """Refuse a waveform that is short, uneven, not finite or not in rising time."""
    if len(times) != len(values) or len(times) < 3:
        raise MeasureError(f"the waveform has {len(times)} times and {len(values)} values")
    if not all(math.isfinite(value) for value in [*times, *values]):
        raise MeasureError("the waveform holds a value that is not finite")
    if any(b <= a for a, b in zip(times, times[1:])):
        raise MeasureError("the waveform's times do not rise")


def recovery(times: list[float], currents: list[float], start: float, stop: float) -> float:
    """Seconds from start to the last exit of the band of BAND around Iout at stop."""
    waveform(times, currents)
    if not times[0] <= start < stop:
        raise MeasureError(f"the step at {start:g} s is not inside the run from {times[0]:g} s to {stop:g} s")
    if times[-1] < stop:
        raise MeasureError(f"the run ended at {times[-1]:g} s, before its stop time of {stop:g} s")
    final = at(times, currents, stop)
    if final == 0:
        raise MeasureError("Iout is zero at the end of the run, so it has no band")
    band = BAND * abs(final)
    moved = drift(times, currents, stop) / band
    if moved > DRIFT_SHARE:
        raise MeasureError(f"Iout moves by {moved:.1%} of its band over the last fifth of the run, more than "
                           f"{DRIFT_SHARE:.0%}, so it has not settled")
    deviation = [abs(value - final) for value in currents]
    outside = [k for k, value in enumerate(deviation) if value > band and times[k] <= stop]
    if not outside:
        raise MeasureError("Iout never leaves its band, so the run shows no step")
    k = outside[-1]

    # a point past the stop time is not judged, so the band is left towards Iout at stop
    after, beyond = (times[k + 1], deviation[k + 1]) if times[k + 1] <= stop else (stop, 0.0)
    share = (deviation[k] - band) / (deviation[k] - beyond)
    leaves = times[k] + share * (after - times[k])
    if leaves < start:
        raise MeasureError(f"Iout last leaves its band at {leaves:g} s, before the step at {start:g} s")
    return leaves - start


def drift(times: list[float], currents: list[float], stop: float) -> float:
    """Greatest less least Iout over the last fifth of the run up to its stop time, the window's ends interpolated."""
    begin = stop - TAIL_SHARE * (stop - times[0])
    inside = [value for time, value in zip(times, currents) if begin < time < stop]
    window = [at(times, currents, begin), *inside, at(times, currents, stop)]
    return max(window) - min(window)


def signal_well_devices(netlist: str, cell: str, wells: tuple[str, ...]) -> dict[str, str]:
    """Instances of lv PMOS in the cell whose bulk is a signal well, with that well."""
    found = {}
    for words in pmos_lines(netlist, cell):
        for well in wells:
            if on_net(words[4], well):
                found[words[0]] = well
    missing = [well for well in wells if well not in found.values()]
    if missing:
        raise MeasureError(f"no PMOS of {cell} has its bulk on {', '.join(missing)}")
    return found


def on_net(node: str, net: str) -> bool:
    """Whether a node is the net or, in an extracted netlist with wire resistance, one of its pieces NET__."""
    return node.lower() == net.lower() or node.lower().startswith(f"{net.lower()}__")


def pmos_lines(netlist: str, cell: str) -> list[list[str]]:
    """The words of every lv PMOS instance in the cell, each with four nodes before its model."""
    body, _ = cell_lines(netlist, cell)
    found = []
    for line in body[1:]:
        words = line.split()
        if not words or not words[0].lower().startswith("x") or "sg13_lv_pmos" not in (w.lower() for w in words):
            continue
        if [w.lower() for w in words].index("sg13_lv_pmos") != 5:
            raise MeasureError(f"the PMOS line {line!r} does not have four nodes before its model")
        found.append(words)
    return found


def joined(netlist: str) -> list[str]:
    """Netlist lines with their continuation lines joined."""
    lines: list[str] = []
    for raw in netlist.splitlines():
        if raw.startswith("+") and lines:
            lines[-1] += " " + raw[1:]
        else:
            lines.append(raw)
    return lines


def well_sum(currents: dict[str, float]) -> float:
    """Total junction current of the signal wells in amperes, each device's current taken by its magnitude."""
    if not currents:
        raise MeasureError("no well current was read")
    for name, value in currents.items():
        if not isinstance(value, (int, float)) or isinstance(value, bool) or not math.isfinite(value):
            raise MeasureError(f"the well current of {name} is {value!r}")
    return sum(abs(value) for value in currents.values())


def vector_name(instance: str, model: str = "sg13_lv_pmos") -> str:
    """The operating-point vector of an instance of the bench's xdut."""
    if not re.fullmatch(r"[A-Za-z0-9_.]+", instance):
        raise MeasureError(f"instance name {instance!r} cannot be probed")
    return f"@n.xdut.{instance.lower()}.n{model}[ibe]"


def resistance(conductance: float) -> float:
    """The output resistance of an AC output conductance in siemens, refused unless finite and positive."""
    if not isinstance(conductance, (int, float)) or isinstance(conductance, bool) or not math.isfinite(conductance) \
            or conductance <= 0:
        raise MeasureError(f"the output conductance {conductance!r} S is not a finite positive value")
    return 1 / conductance


def regulation(closed: float, held: float) -> float:
    """Rout with the loop closed over Rout with node A held, from the two output conductances."""
    return resistance(closed) / resistance(held)


def cell_lines(netlist: str, cell: str) -> tuple[list[str], int]:
    """The joined lines of the cell's subcircuit and the index of its .ends among all joined lines."""
    lines = joined(netlist)
    body, inside = [], False
    for index, line in enumerate(lines):
        words = line.split()
        head = words[0].lower() if words else ""
        if head == ".subckt" and len(words) > 1 and words[1].lower() == cell.lower():
            inside = True
            body.append(line)
            continue
        if inside and head == ".ends":
            return body, index
        if inside:
            body.append(line)
    raise MeasureError(f"the netlist has no subcircuit {cell}" if not inside else f"the subcircuit {cell} has no .ends")


def held_node(netlist: str, cell: str, port: str) -> str:
    """The bulk of the lv PMOS whose drain or source is the port, node A of the mirror, one net for all of them.

    A device on the port whose bulk is itself a port, such as the clamp in the VDD well, is not the cascode and is
    passed over.
    """
    body, _ = cell_lines(netlist, cell)
    ports = [word.lower() for word in body[0].split()[2:]]
    if port.lower() not in ports:
        raise MeasureError(f"{cell} has no port {port}")
    bulks = {words[4] for words in pmos_lines(netlist, cell)
             if (on_net(words[1], port) or on_net(words[3], port)) and not any(on_net(words[4], p) for p in ports)}
    if len(bulks) != 1:
        found = ", ".join(sorted(bulks)) or "none"
        raise MeasureError(f"the PMOS of {cell} on {port} have bulks {found}, not one")
    return bulks.pop()


def add_to_cell(netlist: str, cell: str, line: str) -> str:
    """The netlist with one line added before the .ends of the cell, continuation lines joined."""
    lines = joined(netlist)
    _, ends = cell_lines(netlist, cell)
    return "\n".join([*lines[:ends], line, *lines[ends:]]) + "\n"
