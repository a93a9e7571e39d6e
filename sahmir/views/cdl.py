import re

from .spice import subcircuit_text

# the kit's LVS reads devices from M, C, R, Q, L and D cards only, and a netlist of X cards of these models
# reads as empty, so the CDL view writes every MOS device as an M card
MOS_MODELS = ("sg13_lv_nmos", "sg13_lv_pmos", "sg13_hv_nmos", "sg13_hv_pmos")
LENGTHS = ("w", "l")
COUNTS = ("ng", "m")
LENGTH = re.compile(r"\d+(\.\d+)?(e[+-]?\d+)?(meg|[fpnumkgt])?", re.IGNORECASE)
COUNT = re.compile(r"[1-9]\d*")


def device_line(line: str) -> str | None:
    """The M card of one MOS subcircuit line, or None for a device with drain, gate and source on one net."""
    fields = line.split()
    if len(fields) < 6 or fields[0][0] not in "Xx" or len(fields[0]) < 2:
        raise ValueError(f"line {line!r} is not a MOS subcircuit line (X name, drain, gate, source, bulk, model, "
                         f"sizes)")
    name, drain, gate, source, bulk, model, *sizes = fields
    if model.lower() not in MOS_MODELS:
        raise ValueError(f"line {line!r} names {model!r}, which is not a MOS model of the kit "
                         f"({', '.join(MOS_MODELS)})")

    given = set()
    for size in sizes:
        key, equals, value = size.partition("=")
        key = key.lower()
        if not equals or key not in LENGTHS + COUNTS:
            raise ValueError(f"line {line!r} has {size!r}, which is not one of {', '.join(LENGTHS + COUNTS)}")
        if not (LENGTH if key in LENGTHS else COUNT).fullmatch(value):
            raise ValueError(f"line {line!r} has an unreadable value in {size!r}")
        if key in given:
            raise ValueError(f"line {line!r} gives {key} twice")
        given.add(key)
    missing = [key for key in LENGTHS if key not in given]
    if missing:
        raise ValueError(f"line {line!r} gives no {' and no '.join(missing)}")

    # the kit's extraction drops a device whose drain, gate and source are on one net, so the schematic leaves
    # it out too; SPICE names are case-blind
    if drain.lower() == gate.lower() == source.lower():
        return None
    return " ".join([f"M{name[1:]}", drain, gate, source, bulk, model, *sizes])


def cdl_text(name: str, ports: tuple[str, ...], lines: list[str], generator: str) -> str:
    devices = [card for card in map(device_line, lines) if card is not None]
    return subcircuit_text(name, ports, devices, generator)
