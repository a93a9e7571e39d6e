from dataclasses import dataclass, replace

import klayout.db as db

from ..geometry import GRID, Box, bounding
from ..kit import area_rule, rule
from ..primitives import CommonCentroid, FlankedDevice, GuardRing
from ..primitives.lone_devices import Lone, LoneDevices
from ..primitives.router import PITCH, Terminal, route
from ..primitives.wiring import STRAP_WIDTH, Strap, ViaStack, stretch
from ..sizing.bdrc import Sizing
from ..views.cell import Cell, finish
from ..views.gds import Canvas, Pin

GROUP_GAP = 3000
ROW_GAP = 4000
SUPPLY_GAP = 2000
SWITCH_GAP = 8000
OUTER_CLEARANCE = 2000
RING_VIA_PITCH = 2000
PIN_WIDTH = 600
PIN_HEIGHT = 2000
PIN_PITCH = 6000
ROUTE_MARGIN = 1200
STUB_REACH = 3000

# the bias array places ID at the centre and gives IB1 and IB2 five units each, three off the mirror axis, so that
# every centroid meets the centre without a point-symmetric pattern; the two dots are dummies tied at the row ends
BIAS_PATTERN = ("CDABABD", ".CDECC.", "DBABACD")

# devices drawn with dummies at their ends, as the floorplan names its groups
MIRROR = ("M2", "M5")
FLANKED = ("M1", "M4", "M3", "M6")
BIAS = ("MD", "IR", "IB1", "IB2", "ID")

# the sink drains run side by side the whole width of the bias array, and at the least pitch each coupled some
# 50 fF into its neighbours, which the on switches put on nodes A and B and so slowed settling threefold
BIAS_TRACK_PITCH = 1800


@dataclass(frozen=True)
class Placed:
    """A drawn part of the block, in the block's coordinates."""

    name: str
    pins: tuple[Pin, ...]
    extent: Box
    rings: tuple[GuardRing, ...]
    taps: tuple[Pin, ...] = ()

    def moved(self, dx: int, dy: int) -> "Placed":
        def shifted(pins):
            return tuple(Pin(p.net, p.layer, p.box.moved(dx, dy)) for p in pins)

        return Placed(self.name, shifted(self.pins), self.extent.moved(dx, dy),
                      tuple(replace(r, inner=r.inner.moved(dx, dy)) for r in self.rings), shifted(self.taps))


def snap(value: int) -> int:
    return value - value % GRID


def mirror_arrays(sizing: Sizing) -> CommonCentroid:
    """M2 and M5 as two units each, half the width and fingers of the sized device, in the IIN well."""
    mirror = sizing.parts["M2"].device
    if mirror.fingers % 2:
        raise ValueError(f"the mirror device has {mirror.fingers} fingers, which do not split into two units")
    unit = replace(mirror, w=mirror.w // 2, fingers=mirror.fingers // 2)
    return CommonCentroid(unit, names=MIRROR, drains=("X", "Y"), gate="VG", source="VDD", bulk="IIN",
                          units=2, rows=2)


def flanked(sizing: Sizing, name: str) -> FlankedDevice:
    part = sizing.parts[name]
    return FlankedDevice(part.device, names=(name,), drains=(part.drain,), gate=part.gate, source=part.source,
                         bulk=part.bulk)


def bias_array(sizing: Sizing) -> CommonCentroid:
    parts = [sizing.parts[name] for name in BIAS]
    return CommonCentroid(parts[0].device, names=BIAS, drains=tuple(p.drain for p in parts), gate="IBIAS",
                          source="VSS", bulk="VSS", units=tuple(p.units for p in parts), rows=len(BIAS_PATTERN),
                          pattern=BIAS_PATTERN, track_pitch=BIAS_TRACK_PITCH, short_tracks=True)


def lone(sizing: Sizing, names: tuple[str, ...], ring: bool, gap: int) -> LoneDevices:
    parts = [(name, sizing.parts[name]) for name in names]
    return LoneDevices(tuple(Lone(name, p.device, p.drain, p.gate, p.source, p.bulk) for name, p in parts), ring,
                       gap)


VDD_WELL = ("MR", "MK", "MU", "MF2", "MS", "MC")
BOTTOM = ("SR", "S1", "S2", "MF1")


def groups(sizing: Sizing) -> dict:
    """Every part of the sizing in its group, the lone rows holding those of their parts that the sizing has."""
    found = {
        "mirror": mirror_arrays(sizing),
        **{name.lower(): flanked(sizing, name) for name in FLANKED},
        "supply": lone(sizing, tuple(n for n in VDD_WELL if n in sizing.parts), ring=True, gap=SUPPLY_GAP),
        "bias": bias_array(sizing),
        "switches": lone(sizing, tuple(n for n in BOTTOM if n in sizing.parts), ring=False, gap=SWITCH_GAP),
    }
    placed = {*MIRROR, *FLANKED, *VDD_WELL, *BOTTOM, *BIAS}
    stray = set(sizing.parts) - placed
    if stray:
        raise ValueError(f"parts {', '.join(sorted(stray))} have no place in the floorplan")
    return found


def dummied(name: str) -> dict[str, tuple[str, ...]]:
    """Devices drawn with a dummy at each end of their rows, by the cell of their group in the block named."""
    return {f"{name}_mirror": MIRROR, **{f"{name}_{device.lower()}": (device,) for device in FLANKED},
            f"{name}_bias": BIAS}


def draw_group(canvas: Canvas, name: str, group) -> tuple[Placed, Canvas]:
    child = canvas.child(f"{canvas.cell.name}_{name}")
    if isinstance(group, LoneDevices):
        drawn = group.draw(child, 0, 0)
        rings = (drawn.ring,) if drawn.ring else ()
    else:
        drawn = group.draw(child)
        rings = (drawn.ring,)
    return Placed(name, tuple(drawn.pins), drawn.extent, rings, getattr(drawn, "taps", ())), child


def place(canvas: Canvas, group: Placed, child: Canvas, left: int, bottom: int) -> Placed:
    """The group's cell placed with the lower left corner of its extent at (left, bottom)."""
    dx, dy = snap(left) - group.extent.left, snap(bottom) - group.extent.bottom
    canvas.place(child.cell.cell_index(), dx, dy)
    return group.moved(dx, dy)


def floorplan(canvas: Canvas, sizing: Sizing) -> list[Placed]:
    """Rows from the top: M1, the mirror array and M4; M3, the VDD well and M6; the bias array; the switches."""
    drawn = {name: draw_group(canvas, name, group) for name, group in groups(sizing).items()}
    size = {name: (g.extent.width, g.extent.height) for name, (g, _) in drawn.items()}
    rows = [("m1", "mirror", "m4"), ("m3", "supply", "m6"), ("bias",), ("switches",)]

    placed = []
    top = 0
    for row in rows:
        height = max(size[name][1] for name in row)
        middle = row[len(row) // 2]
        half = size[middle][0] // 2
        lefts = {middle: -half}
        if len(row) == 3:
            lefts[row[0]] = -half - GROUP_GAP - size[row[0]][0]
            lefts[row[2]] = -half + size[middle][0] + GROUP_GAP
        for name in row:
            group, child = drawn[name]
            bottom = top - height + (height - size[name][1]) // 2
            placed.append(place(canvas, group, child, lefts[name], bottom))
        top -= height + ROW_GAP
    return placed


def ring_terminal(canvas: Canvas, ring: GuardRing) -> Pin:
    """A Metal2 strap along the ring's top side, on Via1 cuts, where the router can land."""
    side = ring.sides()[1]
    y = snap((side.bottom + side.top) // 2)
    low, high = ring.inner.left + STRAP_WIDTH, ring.inner.right - STRAP_WIDTH
    if high - low < RING_VIA_PITCH:
        raise ValueError(f"ring on {ring.net} is {ring.inner.width} nm wide inside, too short for two cuts "
                         f"{RING_VIA_PITCH} nm apart")
    count = max(2, (high - low) // RING_VIA_PITCH)
    places = [snap(low + (high - low) * k // (count - 1)) for k in range(count)]
    for x in places:
        ViaStack("Metal1", "Metal2").draw(canvas, x, y)
    strap = Strap.through("Metal2", True, y, places, ViaStack("Metal1", "Metal2").reach)
    return Pin(ring.net, "Metal2", strap.draw(canvas))


def on_grid(value: int) -> bool:
    return value % PITCH == 0


def nearest_line(value: int) -> int:
    return (value + PITCH // 2) // PITCH * PITCH


def grid_access(canvas: Canvas, pins: list[tuple[Pin, Box]]) -> list[Terminal]:
    """Router terminals on the pitch grid, each pin whose centre line is off it reached by a stub on the other metal.

    A Metal2 track gets a Via2 and a short Metal3 stub up or down to the nearest grid row, at a grid column along
    the track whose Metal3 is clear through the whole of the pin's part, since Metal2 around a track is mostly
    taken and a route of another net may take one way out.
    A Metal3 column likewise gets a Metal2 stub, on a row whose Metal2 is clear out of the part sideways.
    """
    via = ViaStack("Metal2", "Metal3")
    reach = via.reach
    half = STRAP_WIDTH // 2
    space = max(rule("Mn_b"), rule("Mn_e"))
    least = area_rule("Mn_d") / STRAP_WIDTH
    drawn = {layer: canvas.region(f"{layer}.drawing") for layer in ("Metal2", "Metal3")}
    terminals = []
    for pin, extent in pins:
        horizontal = pin.layer == "Metal2"
        across = (pin.box.bottom + pin.box.top) // 2 if horizontal else (pin.box.left + pin.box.right) // 2
        if on_grid(across):
            terminals.append(Terminal(pin.net, pin.layer, pin.box))
            continue

        # grid places along the pin from its middle outward, then past its ends, reached by lengthening the pin
        low, high = (pin.box.left, pin.box.right) if horizontal else (pin.box.bottom, pin.box.top)
        middle = nearest_line((low + high) // 2)
        first = low - STUB_REACH - (low - STUB_REACH) % PITCH
        places = sorted(range(first, high + STUB_REACH, PITCH), key=lambda place: (abs(place - middle), place))
        line = nearest_line(across)
        other = "Metal3" if horizontal else "Metal2"
        pin_region = db.Region(db.Box(pin.box.left, pin.box.bottom, pin.box.right, pin.box.top))
        own = drawn[pin.layer].interacting(pin_region)
        for along in places:
            start, stop = stretch(min(across, line) - reach, max(across, line) + reach, least)
            if horizontal:
                stub = Box(along - half, start, along + half, stop)
                escapes = [Box(stub.left, extent.bottom, stub.right, stub.top),
                           Box(stub.left, stub.bottom, stub.right, extent.top)]
            else:
                stub = Box(start, along - half, stop, along + half)
                escapes = [Box(extent.left, stub.bottom, stub.right, stub.top),
                           Box(stub.left, stub.bottom, extent.right, stub.top)]
            lengthened = (Box(min(low, along - reach), pin.box.bottom, max(high, along + reach), pin.box.top)
                          if horizontal else Box(pin.box.left, min(low, along - reach), pin.box.right,
                                                 max(high, along + reach)))
            if clash(lengthened, drawn[pin.layer] - own, space):
                continue
            blocked = [clash(escape, drawn[other], space) for escape in escapes]
            if any(blocked) if horizontal else all(blocked):
                continue
            x, y = (along, across) if horizontal else (across, along)
            via.draw(canvas, x, y)
            canvas.box(f"{other}.drawing", stub)
            canvas.box(f"{pin.layer}.drawing", lengthened)
            drawn[other].insert(db.Box(stub.left, stub.bottom, stub.right, stub.top))
            drawn[pin.layer].insert(db.Box(lengthened.left, lengthened.bottom, lengthened.right, lengthened.top))
            terminals.append(Terminal(pin.net, other, stub))
            break
        else:
            raise ValueError(f"pin of {pin.net} on {pin.layer} at {pin.box} has no clear place for a stub to the grid")
    return terminals


def clash(box: Box, region: db.Region, space: int) -> bool:
    probe = db.Region(db.Box(box.left, box.bottom, box.right, box.top)).sized(space)
    return not (probe & region).is_empty()


def outer_ring(placed: list[Placed]) -> GuardRing:
    extent = bounding(p.extent for p in placed)
    return GuardRing("ptap", "VSS", extent.enlarged(OUTER_CLEARANCE))


def port_pins(ring: GuardRing, ports: tuple[str, ...]) -> list[Pin]:
    """Metal3 pins in a row above the outer ring, centred on the block."""
    outer = ring.outer
    span = (len(ports) - 1) * PIN_PITCH
    first = nearest_line((outer.left + outer.right - span) // 2)
    bottom = outer.top + OUTER_CLEARANCE
    return [Pin(net, "Metal3", Box(first + k * PIN_PITCH - PIN_WIDTH // 2, bottom,
                                   first + k * PIN_PITCH + PIN_WIDTH // 2, bottom + PIN_HEIGHT))
            for k, net in enumerate(ports)]


def draw(sizing: Sizing, name: str, ports: tuple[str, ...], lines: list[str]) -> Cell:
    """The block laid out whole: its parts placed, every ring tied, every net routed and the ports pinned."""
    canvas = Canvas(name)
    placed = floorplan(canvas, sizing)
    ring = outer_ring(placed)
    ring.draw(canvas)

    # the parts' pins drawn in the top cell, ring sides already being Metal1
    terminals = []
    for part in placed:
        for pin in part.pins:
            if pin.layer == "Metal1":
                continue
            canvas.box(f"{pin.layer}.drawing", pin.box)
            terminals.append((pin, part.extent))
        terminals += [(tap, part.extent) for tap in part.taps]
        terminals += [(ring_terminal(canvas, inner), part.extent) for inner in part.rings]
    terminals.append((ring_terminal(canvas, ring), ring.outer))

    pins = port_pins(ring, ports)
    area = bounding([ring.outer, *(pin.box for pin in pins)]).enlarged(ROUTE_MARGIN)
    area = Box(area.left, area.bottom - (area.bottom - PITCH // 2) % PITCH, area.right, area.top)
    route(canvas, grid_access(canvas, terminals) + [Terminal(pin.net, pin.layer, pin.box) for pin in pins], area)
    return finish(canvas, ports, lines, pins, {"VDD": "POWER", "VSS": "GROUND"})


def wells(sizing: Sizing) -> dict[str, tuple[int, int]]:
    """Area in nm2 and perimeter in nm of the drawn n-well of every net that has one."""
    found = {}
    for part in floorplan(Canvas("wells"), sizing):
        for ring in part.rings:
            if ring.kind != "ntap":
                continue
            well = ring.well
            area, perimeter = found.get(ring.net, (0, 0))
            found[ring.net] = (area + well.width * well.height, perimeter + 2 * (well.width + well.height))
    return found
