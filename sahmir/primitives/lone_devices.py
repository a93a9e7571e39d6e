import re
from dataclasses import dataclass, replace

from ..geometry import GRID, Box, bounding
from ..kit import rule
from ..views.cell import Cell, finish
from ..views.gds import Canvas, Pin
from .guard_ring import GuardRing
from .transistor import FIRST_TRACK, RING_CLEARANCE, SERIES_GAP, TRACK_PITCH_MIN, Transistor, via_reach
from .wiring import Strap, ViaStack

DEVICE_GAP = 1000


@dataclass(frozen=True)
class Lone:
    """One device and its nets, drawn on its own with no dummy."""

    name: str
    device: Transistor
    drain: str
    gate: str
    source: str
    bulk: str

    def __post_init__(self):
        if not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", self.name):
            raise ValueError(f"device name {self.name!r} is not a letter followed by letters and digits")
        if not all((self.drain, self.gate, self.source, self.bulk)):
            raise ValueError(f"a net of device {self.name} is empty")
        if self.device.series > 1 and self.device.fingers > 1:
            raise ValueError(f"device {self.name} has {self.device.series} series units of "
                             f"{self.device.fingers} fingers; only single-finger units are joined in series")

    def spice_lines(self) -> list[str]:
        return self.device.spice_lines(f"X{self.name}", self.drain, self.gate, self.source, self.bulk)


@dataclass(frozen=True)
class DrawnLone:
    pins: tuple[Pin, ...]
    extent: Box
    ring: GuardRing | None


@dataclass(frozen=True)
class LoneDevices:
    """Devices of different sizes side by side, each routed to its own tracks under its Activ.

    Nothing runs over a channel, so a finger of any width the model takes is drawn. With ring, the row sits in a
    guard ring of the devices' common bulk, and without it the devices rely on a tie that the block draws.
    """

    devices: tuple[Lone, ...]
    ring: bool = True
    gap: int = DEVICE_GAP

    def __post_init__(self):
        if not self.devices:
            raise ValueError("the device list is empty")
        names = [lone.name for lone in self.devices]
        if len(set(names)) != len(names):
            raise ValueError(f"names {names!r} are not distinct")
        kinds = {lone.device.kind for lone in self.devices}
        if len(kinds) != 1:
            raise ValueError(f"devices of kinds {', '.join(sorted(kinds))} cannot share one row")
        bulks = {lone.bulk for lone in self.devices}
        if len(bulks) != 1:
            raise ValueError(f"devices on bulks {', '.join(sorted(bulks))} cannot share one well or ring")
        if self.devices[0].device.is_pmos and not self.ring:
            raise ValueError("a PMOS row needs its ring, which draws the only well that the devices sit in")
        if not isinstance(self.gap, int) or isinstance(self.gap, bool):
            raise TypeError(f"gap {self.gap!r} is not an integer of nanometres")
        if self.gap < DEVICE_GAP or self.gap % GRID:
            raise ValueError(f"gap {self.gap} nm is under {DEVICE_GAP} nm or off the {GRID} nm grid")

    @property
    def bulk(self) -> str:
        return self.devices[0].bulk

    @property
    def tap(self) -> str:
        return self.devices[0].device.tap

    @property
    def ports(self) -> tuple[str, ...]:
        nets = []
        for lone in self.devices:
            nets += [lone.drain, lone.gate, lone.source]
        return tuple(dict.fromkeys([*nets, self.bulk]))

    def spice_lines(self) -> list[str]:
        return [line for lone in self.devices for line in lone.spice_lines()]

    def cell(self, name: str) -> Cell:
        canvas = Canvas(name)
        drawn = self.draw(canvas, 0, 0)
        return finish(canvas, self.ports, self.spice_lines(), list(drawn.pins))

    def draw(self, canvas: Canvas, x: int, y: int) -> DrawnLone:
        """The row with the bottom of every Activ at y and the first device's Activ starting at x."""
        pins = []
        extents = []
        implants = []
        left = x
        for lone in self.devices:
            drawn_pins, extent, units = self._draw_one(canvas, lone, left, y)
            pins += drawn_pins
            extents.append(extent)
            implants += [unit.implant for unit in units if unit.implant]
            left = extent.right + self.gap
        extent = bounding(extents)

        # one implant over the row, so that no narrow gap opens between devices
        if implants:
            canvas.box("pSD.drawing", bounding(implants))

        ring = None
        if self.ring:
            ring = GuardRing(self.tap, self.bulk, extent.enlarged(RING_CLEARANCE))
            pins.append(ring.draw(canvas))
            extent = ring.extent
        return DrawnLone(tuple(pins), extent, ring)

    def _draw_one(self, canvas: Canvas, lone: Lone, x: int, y: int) -> tuple[list[Pin], Box, list]:
        single = replace(lone.device, series=1)
        step = single.width(canvas, own_well=False) + SERIES_GAP
        units = [single.draw(canvas, x + index * step, y, own_well=False) for index in range(lone.device.series)]

        # series units joined across the gap on Metal1, drain strip to source strip, along the bottom of the strips
        # only, since a join as tall as the strips runs beside the gate strap closer than the wide-line spacing
        for low, high in zip(units, units[1:]):
            drain, source = low.drains[-1], high.sources[0]
            canvas.box("Metal1.drawing", Box(drain.left, drain.bottom, source.right, drain.bottom + rule("M1_a")))

        # one gate strap over every unit, with a Metal2 pad on it
        strap = bounding(unit.gate_strap for unit in units)
        canvas.box("Metal1.drawing", strap)
        for unit in units:
            for pad in unit.gate_pads:
                ViaStack("Metal1", "Metal2").draw(canvas, pad.center[0], strap.center[1])
        pads = [pad.center[0] for unit in units for pad in unit.gate_pads]
        gate = Pin(lone.gate, "Metal2", Strap.through("Metal2", True, strap.center[1], pads, via_reach()).box)

        # source and drain tracks under the Activ
        reach = via_reach()
        pins = [gate]
        bottom = min(unit.activ.bottom for unit in units)
        for index, (net, strips) in enumerate(((lone.source, units[0].sources), (lone.drain, units[-1].drains))):
            track = bottom - FIRST_TRACK - index * TRACK_PITCH_MIN
            for strip in strips:
                canvas.box("Metal1.drawing", Box(strip.left, track, strip.right, strip.bottom))
                ViaStack("Metal1", "Metal2").draw(canvas, strip.center[0], track, landing=True)
            places = [strip.center[0] for unit in units for strip in unit.all_strips]
            run = Strap.through("Metal2", True, track, places, reach)
            pins.append(Pin(net, "Metal2", run.box))

        return pins, bounding([*(unit.extent for unit in units), *(pin.box for pin in pins)]), units
