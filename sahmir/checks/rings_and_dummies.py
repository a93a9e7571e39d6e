from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .. import kit
from . import gds

CONDUCTORS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
ROW_END = "row end without a dummy"
SIDE = "side without a dummy"
OPEN_RING = "open guard ring"


class LayoutCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Gate:
    box: db.Box
    kind: str
    dummy: bool
    unit: db.Box
    sides: frozenset[int]

    @property
    def size(self) -> tuple[str, int, int]:
        return self.kind, self.box.width(), self.box.height()


@dataclass(frozen=True)
class Ring:
    kind: str
    net: str
    outline: db.Polygon
    holes: tuple[db.Polygon, ...]

    @property
    def area(self) -> int:
        return self.outline.bbox().area()

    def surrounds(self, box: db.Box) -> bool:
        return self.outline.bbox().contains(box.p1) and self.outline.bbox().contains(box.p2)

    def closed_around(self, boxes: list[db.Box]) -> bool:
        return any(all(hole.inside(box.p1) and hole.inside(box.p2) and hole.inside(box.center()) for box in boxes)
                   for hole in self.holes)


@dataclass
class Array:
    cell: str
    gates: list[Gate]
    rings: list[Ring]
    origin: tuple[float, float]
    lone: bool = False
    problems: list[str] = field(default_factory=list)

    @property
    def boxes(self) -> list[db.Box]:
        return [gate.box for gate in self.gates]

    @property
    def rows(self) -> list[list[Gate]]:
        """Gates grouped by the height of their channel, top row first, each row left to right."""
        rows = {}
        for gate in self.gates:
            rows.setdefault((gate.box.bottom, gate.box.top), []).append(gate)
        return [sorted(row, key=lambda g: g.box.left) for _, row in sorted(rows.items(), key=lambda i: -i[0][0])]

    def shape(self) -> str:
        kind = self.gates[0].kind
        count = len(self.gates)
        at = "at ({:.3f}, {:.3f}) um".format(*self.origin)
        if self.lone:
            return f"lone {kind} device {at}, {count} gates"
        rows = len(self.rows)
        dummies = sum(g.dummy for g in self.gates)
        name = f"{kind} row" if rows == 1 else f"{kind} array of {rows} rows"
        return f"{name} {at}, {count} gates ({count - dummies} active, {dummies} dummy)"

    def line(self) -> str:
        rings = [f"the {r.kind} ring on {r.net} ({'closed' if r.closed_around(self.boxes) else 'open'})"
                 for r in self.rings]
        place = ("in " + ", within ".join(rings)) if rings else "in no guard ring"
        return f"{self.cell}: {self.shape()}, {place}: {verdict(self.problems)}"


@dataclass
class Dummied:
    """Devices that the layout's own description draws with a dummy at each end, and the array that holds them."""

    layout: str
    cell: str
    devices: tuple[str, ...]
    array: Array | None = None
    problems: list[str] = field(default_factory=list)

    @property
    def names(self) -> str:
        if len(self.devices) == 1:
            return self.devices[0]
        return ", ".join(self.devices[:-1]) + " and " + self.devices[-1]

    def line(self) -> str:
        shape = self.array.shape() if self.array is not None else "no array"
        return f"{self.layout}: {self.names} in {self.cell}, {shape}: {verdict(self.problems)}"


def verdict(problems: list[str]) -> str:
    return "pass" if not problems else "fail: " + "; ".join(problems)


def read_layout(path: Path) -> tuple[db.Layout, db.Cell]:
    try:
        return gds.read_layout(path)
    except gds.UnreadableLayout as error:
        raise LayoutCheckError(f"{path}: {error}") from None


class Extraction:
    """Nets of the flattened top cell, from diffusion and poly up to Metal5, named by the pin labels."""

    def __init__(self, layout: db.Layout, top: db.Cell):
        self.layout = layout
        for name in ("Activ.drawing", "GatPoly.drawing"):
            if not self.holds(top, name):
                number, datatype = kit.layer(name)
                raise LayoutCheckError(f"no transistor: no shape on {name} ({number}/{datatype})")
        self.netlist = db.LayoutToNetlist(db.RecursiveShapeIterator(layout, top, []))
        activ = self.layer("Activ.drawing")
        self.poly = self.layer("GatPoly.drawing")
        self.implant = self.layer("pSD.drawing")
        self.well = self.layer("NWell.drawing")
        channels = activ & self.poly
        self.diffusion = activ.interacting(self.poly) - self.poly
        self.taps = activ.not_interacting(self.poly)
        self.netlist.register(self.diffusion, "diffusion")
        self.netlist.register(self.taps, "taps")

        contact = self.layer("Cont.drawing")
        metals = [self.layer(f"{metal}.drawing") for metal in CONDUCTORS]
        vias = [self.layer(f"Via{level}.drawing") for level in range(1, len(CONDUCTORS))]
        for region in (self.poly, self.diffusion, self.taps, contact, *metals, *vias):
            self.netlist.connect(region)
        for region in (self.poly, self.diffusion, self.taps):
            self.netlist.connect(region, contact)
        self.netlist.connect(contact, metals[0])
        for below, via, above in zip(metals, vias, metals[1:]):
            self.netlist.connect(below, via)
            self.netlist.connect(via, above)
        for metal, region in zip(CONDUCTORS, metals):
            for purpose in ("pin", "text"):
                labels = self.labels(f"{metal}.{purpose}")
                if labels is not None:
                    self.netlist.connect(region, labels)
        self.netlist.extract_netlist()

        # a boolean on a region that the extractor holds merges it in place and breaks later probes, so shapes
        # are taken from copies
        self.shapes = {name: db.Region([polygon.dup() for polygon in region.each()]) for name, region in
                       (("diffusion", self.diffusion), ("taps", self.taps), ("implant", self.implant),
                        ("well", self.well), ("channels", channels), ("units", activ.interacting(self.poly)))}
        self.channels = [polygon.dup() for polygon in self.shapes["channels"].merged().each()]
        if not self.channels:
            raise LayoutCheckError("no transistor: no GatPoly.drawing crosses Activ.drawing")
        self.units = [polygon.dup() for polygon in self.shapes["units"].merged().each()]

    def index(self, name: str):
        return self.layout.find_layer(*kit.layer(name))

    def holds(self, top: db.Cell, name: str) -> bool:
        index = self.index(name)
        return index is not None and not db.RecursiveShapeIterator(self.layout, top, index).at_end()

    def layer(self, name: str) -> db.Region:
        index = self.index(name)
        if index is None:
            return self.netlist.make_layer(name)
        return self.netlist.make_layer(index, name)

    def labels(self, name: str):
        index = self.index(name)
        return None if index is None else self.netlist.make_text_layer(index, name)

    def net(self, region: db.Region, point: db.Point):
        net = self.netlist.probe_net(region, point)
        if net is None:
            raise LayoutCheckError(f"no net at {point} on a layer that should hold one")
        return net

    def gates(self) -> list[Gate]:
        gates = []
        for channel in self.channels:
            box = channel.bbox()
            kind = "pmos" if not (db.Region(channel) & self.shapes["implant"]).is_empty() else "nmos"
            gate = self.net(self.poly, inside(channel)).cluster_id
            pieces = self.shapes["diffusion"].interacting(db.Region(channel)).merged()
            nets = {self.net(self.diffusion, inside(piece)).cluster_id for piece in pieces.each()}
            dummy = pieces.count() >= 1 and nets == {gate}
            point = inside(channel)
            unit = next(piece.bbox() for piece in self.units if piece.inside(point))
            gates.append(Gate(box, kind, dummy, unit, frozenset(nets)))
        return gates

    def rings(self) -> list[Ring]:
        rings = []
        taps, implant, well = self.shapes["taps"], self.shapes["implant"], self.shapes["well"]
        ptap = (taps & implant).merged()
        ntap = ((taps - implant) & well).merged()
        for kind, region in (("ptap", ptap), ("ntap", ntap)):
            for outline in region.each():
                net = self.net(self.taps, inside(outline))
                name = net.name or "an unlabelled net"
                holes = tuple(db.Polygon(list(outline.each_point_hole(h))) for h in range(outline.holes()))
                rings.append(Ring(kind, name, outline, holes))
        return rings


def inside(polygon: db.Polygon) -> db.Point:
    """A point inside a polygon, the centre of its first trapezoid."""
    for piece in db.Region(polygon).decompose_trapezoids_to_region().each():
        return piece.bbox().center()
    raise LayoutCheckError(f"polygon {polygon} is empty")


def arrays(cell: str, gates: list[Gate], rings: list[Ring], dbu: float) -> list[Array]:
    """Gates of one size inside one innermost ring, joined where they are neighbours.

    A group is an array when it holds a dummy or when two of its units are in parallel, one device split into
    units. Any other group is a lone device, such as a switch of two units in series."""
    holders = []
    for gate in gates:
        around = [index for index, ring in enumerate(rings) if ring.surrounds(gate.box)]
        holders.append(min(around, key=lambda index: rings[index].area) if around else None)

    # union of neighbouring pairs
    parents = list(range(len(gates)))

    def root(index: int) -> int:
        while parents[index] != index:
            parents[index] = parents[parents[index]]
            index = parents[index]
        return index

    for first in range(len(gates)):
        for second in range(first + 1, len(gates)):
            if holders[first] == holders[second] and neighbours(gates[first], gates[second]):
                parents[root(first)] = root(second)

    groups: dict[int, list[Gate]] = {}
    for index, gate in enumerate(gates):
        groups.setdefault(root(index), []).append(gate)

    result = []
    for members in groups.values():
        span = members[0].box
        for gate in members[1:]:
            span = span + gate.box
        around = sorted((ring for ring in rings if ring.surrounds(span)), key=lambda ring: ring.area)
        lone = not any(gate.dummy for gate in members) and not parallel(members)
        result.append(Array(cell, members, around, (span.left * dbu, span.bottom * dbu), lone))
    return sorted(result, key=lambda array: array.origin)


def neighbours(first: Gate, second: Gate) -> bool:
    """Gates of one size in one row whose units leave no room for another unit between them, or in one column."""
    if first.size != second.size:
        return False
    if (first.box.bottom, first.box.top) != (second.box.bottom, second.box.top):
        return overlap(first.box, second.box)

    # fingers of one unit share its Activ, so their gap is negative
    gap = max(first.unit.left, second.unit.left) - min(first.unit.right, second.unit.right)
    return gap < min(first.unit.width(), second.unit.width())


def parallel(gates: list[Gate]) -> bool:
    """Whether two units join the same diffusion nets."""
    nets: dict[db.Box, set[int]] = {}
    for gate in gates:
        nets.setdefault(gate.unit, set()).update(gate.sides)
    found = [frozenset(sides) for sides in nets.values()]
    return len(found) != len(set(found))


def judge(array: Array):
    gates = array.boxes
    if not array.rings:
        array.problems.append("no guard ring around it")
    else:
        for ring in array.rings:
            if not ring.closed_around(gates):
                array.problems.append(f"{OPEN_RING}: the {ring.kind} ring on {ring.net}")
        innermost = array.rings[0].kind
        if innermost != {"pmos": "ntap", "nmos": "ptap"}[array.gates[0].kind]:
            array.problems.append(f"wrong tap kind: the innermost ring is {innermost}")
    if array.lone:
        return
    for gap in missing_dummies(array):
        if gap.row_end:
            where = "" if gap.row is None else f" of row {gap.row}"
            array.problems.append(f"{ROW_END}: {gap.side}{where}")
        else:
            array.problems.append(f"{SIDE}: {gap.side}, over {gap.count} active gates")


@dataclass(frozen=True)
class Gap:
    """A row end or a side of an array where a dummy is missing."""

    row_end: bool
    side: str
    row: int | None = None
    count: int = 0


def missing_dummies(array: Array) -> list[Gap]:
    """Row ends without a dummy in every row that holds an active gate, and, in two rows or more, the sides."""
    gaps = []
    rows = array.rows
    for number, row in enumerate(rows, start=1):
        if not any(not gate.dummy for gate in row):
            continue
        where = None if len(rows) == 1 else number
        if not row[0].dummy:
            gaps.append(Gap(True, "left", where))
        if not row[-1].dummy:
            gaps.append(Gap(True, "right", where))
    if len(rows) == 1:
        return gaps

    for side, beyond in (("top", lambda g, h: h.box.bottom >= g.box.top),
                         ("bottom", lambda g, h: h.box.top <= g.box.bottom)):
        missing = 0
        for gate in (g for g in array.gates if not g.dummy):
            column = [h for h in array.gates if beyond(gate, h) and overlap(gate.box, h.box)]
            if side == "top":
                outermost = max(column, key=lambda h: h.box.bottom, default=None)
            else:
                outermost = min(column, key=lambda h: h.box.top, default=None)
            if outermost is None or not outermost.dummy:
                missing += 1
        if missing:
            gaps.append(Gap(False, side, count=missing))
    return gaps


def judge_dummied(dummied: Dummied, layout: db.Layout, top: db.Cell, found: list[Array]):
    """The array that holds the described devices' active gates, which must end every row and side in a dummy.

    The devices are those of one cell of the layout, the top cell itself or a cell placed once in it, and the
    array is judged whether or not the gates alone would read as an array."""
    if dummied.cell == top.name:
        area = top.bbox()
    else:
        cell = layout.cell(dummied.cell)
        if cell is None:
            dummied.problems.append(f"no cell {dummied.cell} in the layout")
            return
        places = [instance.bbox() for instance in top.each_inst() if instance.cell_index == cell.cell_index()]
        if len(places) != 1:
            dummied.problems.append(f"cell {dummied.cell} is placed {len(places)} times in {top.name}, not once")
            return
        area = places[0]

    holders = [array for array in found
               if any(not gate.dummy and area.contains(gate.box.p1) and area.contains(gate.box.p2)
                      for gate in array.gates)]
    if not holders:
        dummied.problems.append(f"no active gate in {dummied.cell}")
        return
    if len(holders) > 1:
        dummied.problems.append(f"the active gates of {dummied.names} fall in {len(holders)} groups")
        return
    dummied.array = holders[0]
    for gap in missing_dummies(dummied.array):
        if gap.row_end:
            where = "" if gap.row is None else f" of row {gap.row}"
            dummied.problems.append(f"no dummy at the {gap.side} end{where} of {dummied.names}")
        else:
            dummied.problems.append(f"no dummy on the {gap.side} side of {dummied.names}, over {gap.count} "
                                    f"active gates")


def overlap(first: db.Box, second: db.Box) -> bool:
    return first.left < second.right and second.left < first.right


@dataclass
class Findings:
    arrays: list[Array]
    dummied: list[Dummied]
    described: bool


def inspect(path: Path, describe=lambda name: None) -> Findings:
    """Arrays of the layout judged from its shapes, and the devices that its description gives dummies.

    describe takes the top cell's name and gives the cells that hold devices drawn with dummies, with their
    device names, or None for a layout that has no description."""
    layout, top = read_layout(path)
    extraction = Extraction(layout, top)
    found = arrays(top.name, extraction.gates(), extraction.rings(), layout.dbu)
    for array in found:
        judge(array)

    description = describe(top.name)
    if description is None:
        return Findings(found, [], False)
    if not description:
        raise LayoutCheckError(f"the description of {top.name} names no device with dummies")
    dummied = [Dummied(top.name, cell, tuple(devices)) for cell, devices in description.items()]
    for entry in dummied:
        judge_dummied(entry, layout, top, found)
    return Findings(found, dummied, True)


def check(path: Path) -> list[Array]:
    return inspect(path).arrays
