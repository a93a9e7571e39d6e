import math
import re
from collections import Counter
from dataclasses import dataclass

from ..measure import MeasureError, held_node, on_net, pmos_lines

CELL = "bdrc"
GATE_LINE = "VG"
GATED = ("M1", "M2", "M3", "M4", "M5", "M6")
LEVEL_NET = "GATE_LEVEL"
LEVEL_SOURCE = "VGATE_LEVEL"

# the smallest lv PMOS that the kit allows, one finger
SMALLEST_PMOS = {"w": "0.15u", "l": "0.13u", "ng": "1"}

# the narrowest lv PMOS at a length of 10 um, one finger
NARROW_PMOS = {"w": "0.15u", "l": "10u", "ng": "1"}


class NetlistError(ValueError):
    pass


@dataclass(frozen=True)
class Statement:
    """One netlist statement, its first and last physical line and its words with continuations joined."""

    first: int
    last: int
    words: tuple[str, ...]

    @property
    def name(self) -> str:
        return self.words[0] if self.words else ""


def statements(lines: list[str]) -> list[Statement]:
    found: list[Statement] = []
    for index, line in enumerate(lines):
        if line.startswith("+") and found:
            previous = found[-1]
            found[-1] = Statement(previous.first, index, previous.words + tuple(line[1:].split()))
        else:
            found.append(Statement(index, index, tuple(line.split())))
    return found


def cell_body(lines: list[str]) -> tuple[list[Statement], int]:
    """The statements inside the subcircuit of the cell and the line index of its .ends."""
    body: list[Statement] = []
    inside = False
    for statement in statements(lines):
        head = statement.name.lower()
        if head == ".subckt" and len(statement.words) > 1 and statement.words[1].lower() == CELL:
            inside = True
            continue
        if not inside:
            continue
        if head == ".ends":
            return body, statement.first
        if statement.words and not head.startswith("*"):
            body.append(statement)
    if inside:
        raise NetlistError(f"the subcircuit {CELL} has no .ends")
    raise NetlistError(f"the netlist has no subcircuit {CELL}")


def device(text: str, name: str) -> Statement:
    """The one statement of device NAME in the cell, refused when it is missing or repeated."""
    body, _ = cell_body(text.splitlines(keepends=True))
    found = [statement for statement in body if statement.name.upper() == f"X{name.upper()}"]
    if not found:
        raise NetlistError(f"{CELL} has no device {name}")
    if len(found) > 1:
        raise NetlistError(f"{CELL} has {len(found)} lines for device {name}")
    if len(found[0].words) < 6:
        raise NetlistError(f"device {name} has no four nodes and a model: {' '.join(found[0].words)!r}")
    return found[0]


def unit_statements(text: str, name: str) -> list[Statement]:
    """Every unit of NAME, written X<NAME> alone or X<NAME>_1, X<NAME>_2 and on."""
    body, _ = cell_body(text.splitlines(keepends=True))
    pattern = re.compile(rf"X{re.escape(name)}(_\d+)?", re.IGNORECASE)
    found = [statement for statement in body if pattern.fullmatch(statement.name) and len(statement.words) >= 6]
    if not found:
        raise NetlistError(f"{CELL} has no unit of {name}")
    return found


def units(text: str, name: str) -> list[tuple[str, str]]:
    """Instance and model of every unit of NAME."""
    return [(statement.name, statement.words[5]) for statement in unit_statements(text, name)]


def stack(text: str, name: str, sink: str) -> list[tuple[str, str]]:
    """Instance and model of each series unit of NAME, from the one on the drain of SINK up."""
    drains = {statement.words[1].upper() for statement in unit_statements(text, sink)}
    if len(drains) != 1:
        raise NetlistError(f"the units of {sink} have {len(drains)} drain nets, not one")
    left = unit_statements(text, name)

    # each unit's drain is the next one's source
    found = []
    net = drains.pop()
    while left:
        step = [statement for statement in left if statement.words[3].upper() == net]
        if len(step) != 1:
            raise NetlistError(f"{len(step)} units of {name} have their source on {net}, not one")
        found.append((step[0].name, step[0].words[5]))
        left.remove(step[0])
        net = step[0].words[1].upper()
    return found


def nets(text: str) -> set[str]:
    body, _ = cell_body(text.splitlines(keepends=True))
    return {word.upper() for statement in body if statement.name[:1].upper() == "X" for word in statement.words[1:5]}


def rewrite(text: str, statement: Statement, words: list[str]) -> str:
    lines = text.splitlines(keepends=True)
    return "".join(lines[:statement.first] + [" ".join(words) + "\n"] + lines[statement.last + 1:])


def move_gate(text: str, name: str, net: str) -> str:
    statement = device(text, name)
    words = list(statement.words)
    if words[2].upper() != GATE_LINE:
        raise NetlistError(f"the gate of {name} is on {words[2]}, not on {GATE_LINE}")
    words[2] = net
    return rewrite(text, statement, words)


def strap_gates(text: str, net: str = "VSS") -> str:
    """The netlist with the gates of M1 to M6 moved from VG to NET, every other line as it was."""
    for name in GATED:
        text = move_gate(text, name, net)
    return text


def gates_at(text: str, level: float) -> str:
    """The netlist with the gates of M1 to M6 on a source of LEVEL volts above VSS inside the cell."""
    if LEVEL_NET in nets(text):
        raise NetlistError(f"{CELL} already has a net {LEVEL_NET}")
    text = strap_gates(text, LEVEL_NET)
    lines = text.splitlines(keepends=True)
    _, ends = cell_body(lines)
    source = f"{LEVEL_SOURCE} {LEVEL_NET} VSS dc {level:.4g}\n"
    return "".join(lines[:ends] + [source] + lines[ends:])


def resize(text: str, name: str, size: dict[str, str]) -> str:
    """The netlist with the size parameters of one device replaced, and its multiplier set to one if it has one."""
    statement = device(text, name)
    words = list(statement.words)
    wanted = dict(size)
    for index, word in enumerate(words[6:], 6):
        key, equals, _ = word.partition("=")
        key = key.lower()
        if not equals:
            continue
        if key in wanted:
            words[index] = f"{key}={wanted.pop(key)}"
        elif key == "m":
            words[index] = "m=1"
    for key in ("w", "l"):
        if key in wanted:
            raise NetlistError(f"device {name} has no {key}= to replace")
    words += [f"{key}={value}" for key, value in wanted.items()]
    return rewrite(text, statement, words)


def shrink_m3(text: str) -> str:
    return resize(text, "M3", SMALLEST_PMOS)


def narrow_m3(text: str) -> str:
    return resize(text, "M3", NARROW_PMOS)


def remove(text: str, name: str) -> str:
    """The netlist without any unit of NAME."""
    lines = text.splitlines(keepends=True)
    dropped = {index for statement in unit_statements(text, name)
               for index in range(statement.first, statement.last + 1)}
    return "".join(line for index, line in enumerate(lines) if index not in dropped)


def connect(text: str, name: str, terminal: int, net: str) -> str:
    """The netlist with one terminal of every unit of NAME on NET, 1 the drain, 2 the gate, 3 the source, 4 the bulk."""
    for statement in unit_statements(text, name):
        statement = device_statement(text, statement.name)
        words = list(statement.words)
        words[terminal] = net
        text = rewrite(text, statement, words)
    return text


def device_statement(text: str, instance: str) -> Statement:
    body, _ = cell_body(text.splitlines(keepends=True))
    return next(statement for statement in body if statement.name.upper() == instance.upper())


def add(text: str, lines: list[str]) -> str:
    """The netlist with device lines added before the .ends of the cell, refused where a name is taken."""
    body, ends = cell_body(text.splitlines(keepends=True))
    taken = {statement.name.upper() for statement in body}
    for line in lines:
        name = line.split()[0].upper()
        if name in taken:
            raise NetlistError(f"{CELL} already has a device {name}")
        taken.add(name)
    existing = text.splitlines(keepends=True)
    return "".join(existing[:ends] + [line + "\n" for line in lines] + existing[ends:])


def series(label: str, drain: str, gate: str, source: str, bulk: str, model: str, width: str, length: str,
           count: int) -> list[str]:
    """Lines of COUNT equal devices in series from SOURCE up to DRAIN."""
    nets = [source, *(f"{label}_N{k}" for k in range(1, count)), drain]
    return [f"X{label}_{k + 1} {nets[k + 1]} {gate} {nets[k]} {bulk} {model} w={width} l={length} ng=1"
            for k in range(count)]


def parallel(label: str, drain: str, gate: str, source: str, bulk: str, model: str, width: str, length: str,
             count: int) -> list[str]:
    return [f"X{label}_{k} {drain} {gate} {source} {bulk} {model} w={width} l={length} ng=1"
            for k in range(1, count + 1)]


PMOS = "sg13_lv_pmos"
NMOS = "sg13_lv_nmos"
SINK = ("0.3u", "10u")
COPY_NET = "COPY"


def copy_of_m5(drain: str, gate: str, width: str) -> list[str]:
    """Five series units of M5's length and about its finger width, so that the copy sees M5's narrow-width effects
    and carries a few percent of its current."""
    return series("COPY", drain, gate, "VDD", "IIN", PMOS, width, "4u", 5)


def replica_on_copy(text: str) -> str:
    """MR fed through SR by two units on a diode that takes a copy of M5, the sinks IB1 and IB2 left on IBIAS."""
    text = resize(remove(text, "IR"), "MR", {"w": "0.66u"})
    return add(text, [*copy_of_m5(COPY_NET, GATE_LINE, "2.37u"),
                      *parallel("COPY_DIODE", COPY_NET, COPY_NET, "VSS", "VSS", NMOS, *SINK, 2),
                      *parallel("IR", "SR", COPY_NET, "VSS", "VSS", NMOS, *SINK, 2)])


def all_on_copy(text: str) -> str:
    """As replica_on_copy, with IB1 and IB2 also on the copy's diode and MK the size of MR."""
    text = connect(connect(replica_on_copy(text), "IB1", 2, COPY_NET), "IB2", 2, COPY_NET)
    return resize(text, "MK", {"w": "0.66u"})


def copy_into_bias_diode(text: str) -> str:
    """A copy of M5 added to the current of the bias diode, which grows by two units to keep its unit current."""
    return add(text, [*copy_of_m5("IBIAS", GATE_LINE, "2.37u"),
                      *parallel("MD_COPY", "IBIAS", "IBIAS", "VSS", "VSS", NMOS, *SINK, 2)])


SPLIT_LINE = "VGA"


def split_gate_line(text: str) -> str:
    """M1, M3, M4 and M6 on a gate line VGA that MR sets from IBIAS, M2 and M5 on VG, which a replica on a copy of
    M5 sets, with its own switch, pull-up, fast path and a floor from IBIAS, and tied to VGA while D is low."""
    for name in ("M1", "M3", "M4", "M6", "MK"):
        text = connect(text, name, 2, SPLIT_LINE)
    text = connect(connect(text, "MU", 1, SPLIT_LINE), "MF1", 1, SPLIT_LINE)
    switch = stack(text, "SR", "IR")[-1][0]
    text = rewrite(text, device_statement(text, switch),
                   [SPLIT_LINE if k == 1 else word for k, word in enumerate(device_statement(text, switch).words)])
    text = remove(remove(text, "MR"), "IR")
    return add(text, [
        *series("MR", SPLIT_LINE, SPLIT_LINE, "VDD", "VDD", PMOS, "1.41u", "4u", 2),
        *parallel("IR", "SR", "IBIAS", "VSS", "VSS", NMOS, *SINK, 2),
        *copy_of_m5(COPY_NET, GATE_LINE, "1.19u"),
        *parallel("COPY_DIODE", COPY_NET, COPY_NET, "VSS", "VSS", NMOS, *SINK, 1),
        *parallel("IRM", "SRM", COPY_NET, "VSS", "VSS", NMOS, *SINK, 1),
        *series("FLOOR", "SRM", "IBIAS", "VSS", "VSS", NMOS, *SINK, 4),
        *series("SRM", GATE_LINE, "EN", "SRM", "VSS", NMOS, "0.5u", "0.13u", 2),
        f"XMRM {GATE_LINE} {GATE_LINE} VDD VDD {PMOS} w=0.44u l=4u ng=1",
        f"XMUM {GATE_LINE} EN VDD VDD {PMOS} w=1u l=1u ng=1",
        f"XMF1M {GATE_LINE} EN FM VSS {NMOS} w=1u l=0.13u ng=1",
        f"XMF2M VSS D FM VDD {PMOS} w=2u l=0.5u ng=1",
        f"XTIE {GATE_LINE} D {SPLIT_LINE} VDD {PMOS} w=1u l=0.5u ng=1",
    ])


AMPLIFIER_LINE = "VG3"
AMPLIFIER_REPLICA = {"w": "13u", "l": "10u", "ng": "3"}
AMPLIFIER_UNITS = 2
SWITCH = ("0.5u", "0.13u")
PULL_UP = ("1u", "1u")

# the widest finger that a widened device may have, in nm
WIDEST_FINGER = 5000


def sizes(statement: Statement) -> dict[str, str]:
    return {key.lower(): value for key, equals, value in (word.partition("=") for word in statement.words[6:])
            if equals}


def nanometres(value: str, name: str) -> int:
    """A length written in micrometres, such as 12.18u, in nm."""
    if not re.fullmatch(r"\d+(\.\d+)?u", value):
        raise NetlistError(f"device {name} has the size {value!r}, not a number of micrometres")
    return round(float(value[:-1]) * 1000)


def micrometres(value: int) -> str:
    return f"{value / 1000:g}u"


def widen(text: str, name: str, factor: float, length: str | None = None) -> str:
    """The netlist with one device FACTOR times as wide, at LENGTH where one is given, in the fewest fingers that
    keep each within WIDEST_FINGER."""
    width = sizes(device(text, name)).get("w")
    if width is None:
        raise NetlistError(f"device {name} has no w= to widen")
    wide = round(nanometres(width, name) * factor)
    size = {"w": micrometres(wide), "ng": str(math.ceil(wide / WIDEST_FINGER))}
    if length is not None:
        size["l"] = length
    return resize(text, name, size)


def gate_line_m3(text: str, amplifiers: float, cascodes: float, cascode_length: str | None = None) -> str:
    """M3 and M6 AMPLIFIERS times as wide on a gate line VG3 of their own, and M1 and M4 CASCODES times as wide.

    A diode MR3 sets VG3 on units taken from IR, which reach it through a switch stack of their own, and a pull-up
    holds VG3 at VDD while EN is low. MR and MK shrink with the units that IR keeps.
    """
    if AMPLIFIER_LINE in nets(text):
        raise NetlistError(f"{CELL} already has a net {AMPLIFIER_LINE}")
    replica = unit_statements(text, "IR")
    kept = len(replica) - AMPLIFIER_UNITS
    if kept < 1:
        raise NetlistError(f"IR has {len(replica)} units, too few to give {AMPLIFIER_UNITS} and keep one")

    # the last units of IR move to the sink of VG3
    sink = "SR3"
    for number, statement in enumerate(replica[kept:], 1):
        words = list(device_statement(text, statement.name).words)
        words[:2] = [f"XIR3_{number}", sink]
        text = rewrite(text, device_statement(text, statement.name), words)
    for name in ("MR", "MK"):
        text = widen(text, name, kept / len(replica))

    for name in ("M3", "M6"):
        text = widen(move_gate(text, name, AMPLIFIER_LINE), name, amplifiers)
    for name in ("M1", "M4"):
        text = widen(text, name, cascodes, cascode_length)
    return add(text, [
        f"XMR3 {AMPLIFIER_LINE} {AMPLIFIER_LINE} VDD VDD {PMOS} "
        + " ".join(f"{key}={value}" for key, value in AMPLIFIER_REPLICA.items()),
        *series("SR3", AMPLIFIER_LINE, "EN", sink, "VSS", NMOS, *SWITCH, 2),
        f"XMU3 {AMPLIFIER_LINE} EN VDD VDD {PMOS} w={PULL_UP[0]} l={PULL_UP[1]} ng=1",
    ])


def drop_clamp(text: str) -> str:
    return remove(text, "MC")


def clamp_between(text: str, drain: str, gate: str, source: str, bulk: str, model: str, size: dict[str, str]) -> str:
    statement = device(text, "MC")
    words = list(statement.words)
    words[1:6] = [drain, gate, source, bulk, model]
    return resize(rewrite(text, statement, words), "MC", size)


def nmos_clamp(text: str) -> str:
    """The clamp of the first layout, an NMOS from X to A whose gate is the output."""
    return clamp_between(text, "X", "IOUT", "A", "VSS", NMOS, {"w": "0.5u", "l": "1u"})


def clamp_from_vdd(text: str) -> str:
    return connect(nmos_clamp(text), "MC", 1, "VDD")


def clamp_on_x(text: str) -> str:
    """The NMOS clamp from VDD with its gate on X instead of the output, at twice the width and half the length."""
    return resize(connect(clamp_from_vdd(text), "MC", 2, "X"), "MC", {"w": "1u", "l": "0.5u"})


def wide_clamp(text: str) -> str:
    return resize(nmos_clamp(text), "MC", {"w": "1u", "l": "0.5u"})


def long_clamp(text: str) -> str:
    return resize(nmos_clamp(text), "MC", {"w": "0.3u", "l": "2u"})


def diode_clamp(text: str) -> str:
    """A PMOS diode from the output into A with its gate on A, whose threshold A's own spread moves."""
    return clamp_between(text, "A", "A", "IOUT", "VDD", PMOS, {"w": "2u", "l": "0.5u"})


def wide_clamp_on_vg(text: str) -> str:
    return resize(text, "MC", {"w": "1u"})


def long_clamp_on_vg(text: str) -> str:
    return resize(text, "MC", {"w": "0.3u", "l": "8u"})


def clamp_from_x(text: str) -> str:
    """A PMOS diode from X into A in the VDD well, which conducts wherever X stands a threshold above A."""
    return clamp_between(text, "A", "A", "X", "VDD", PMOS, {"w": "1u", "l": "0.5u"})


# the kit's n-well to substrate junction, from diodes.lib, which every diode section of cornerDIO.lib includes
WELL_DIODE = "ddnwpsub"
SUBSTRATE = "VSS"


def ports(text: str) -> list[str]:
    for statement in statements(text.splitlines(keepends=True)):
        if statement.name.lower() == ".subckt" and len(statement.words) > 1 and statement.words[1].lower() == CELL:
            return list(statement.words[2:])
    raise NetlistError(f"the netlist has no subcircuit {CELL}")


def well_node(text: str, net: str) -> str:
    """The node of NET that most PMOS bulks of the cell sit on, or the port of that name where no bulk is on it."""
    body, _ = cell_body(text.splitlines(keepends=True))
    bulks = Counter(statement.words[4] for statement in body
                    if statement.name[:1].upper() == "X" and len(statement.words) >= 6
                    and statement.words[5].lower() == PMOS and on_net(statement.words[4], net))
    if bulks:
        return min(bulks, key=lambda node: (-bulks[node], node))
    port = [name for name in ports(text) if name.upper() == net.upper()]
    if port:
        return port[0]
    raise NetlistError(f"{CELL} has no node of the well {net}, neither a PMOS bulk nor a port")


def cascode_nodes(text: str, port: str = "IOUT") -> tuple[str, str]:
    """Nodes X and A of the mirror, the source and the bulk of the PMOS whose drain is the port, with the drain and
    source of an extracted device taken either way round and any other PMOS on the port passed over as the bench
    passes it over for A."""
    try:
        bulk = held_node(text, CELL, port)
        cascodes = [words for words in pmos_lines(text, CELL)
                    if (on_net(words[1], port) or on_net(words[3], port)) and words[4] == bulk]
    except MeasureError as error:
        raise NetlistError(str(error)) from None
    sources = Counter(words[3] if on_net(words[1], port) else words[1] for words in cascodes)
    found = {source.split("__")[0].upper() for source in sources}
    if len(found) != 1 or on_net(next(iter(sources)), port):
        raise NetlistError(f"the PMOS of {CELL} on {port} have their sources on {', '.join(sorted(sources))}, "
                           "not on one other net")

    # the pieces of an extracted net differ by microvolts, so the most used one stands for it
    return min(sources, key=lambda node: (-sources[node], node)), bulk


def well_junctions(text: str, wells: dict[str, tuple[int, int]]) -> str:
    """The netlist with one junction from each well to the substrate, the area in nm2 and perimeter in nm of each
    well given by net."""
    lines = []
    for net, (area, perimeter) in wells.items():
        if area <= 0 or perimeter <= 0:
            raise NetlistError(f"the well {net} has area {area} nm2 and perimeter {perimeter} nm")
        lines.append(f"XWELL_{net.upper()} {well_node(text, net)} {SUBSTRATE} {WELL_DIODE} "
                     f"ab={area * 1e-18:.6g} pb={perimeter * 1e-9:.6g}")
    if not lines:
        raise NetlistError("no well is given for the junctions")
    return add(text, lines)
