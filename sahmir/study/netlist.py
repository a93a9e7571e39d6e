import re
from dataclasses import dataclass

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
