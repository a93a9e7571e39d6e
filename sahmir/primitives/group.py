import re
from dataclasses import dataclass

from ..geometry import Box
from ..views.cell import Cell, finish
from ..views.gds import Canvas, Pin
from .guard_ring import GuardRing
from .transistor import Transistor


@dataclass(frozen=True)
class DrawnGroup:
    units: tuple
    ring: GuardRing
    pins: tuple[Pin, ...]
    extent: Box
    taps: tuple[Pin, ...] = ()


@dataclass(frozen=True)
class DeviceGroup:
    """Devices of one size that share gate, source and bulk, each with its own drain."""

    device: Transistor
    names: tuple[str, ...]
    drains: tuple[str, ...]
    gate: str
    source: str
    bulk: str

    def check_nets(self):
        if not self.names:
            raise ValueError("the device list is empty")
        if len(set(self.names)) != len(self.names):
            raise ValueError(f"names {self.names!r} are not distinct")

        # instance names are X, the name, an underscore and a unit number, so a name holds no underscore
        for name in self.names:
            if not isinstance(name, str) or not re.fullmatch(r"[A-Za-z][A-Za-z0-9]*", name):
                raise ValueError(f"device name {name!r} is not a letter followed by letters and digits")
        if len(self.drains) != len(self.names) or len(set(self.drains)) != len(self.drains):
            raise ValueError(f"drains {self.drains!r} are not {len(self.names)} distinct nets, one per device")
        if not all([*self.drains, self.gate, self.source, self.bulk]):
            raise ValueError("a net of the devices is empty")
        if self.source in self.drains:
            raise ValueError(f"source {self.source!r} is also a drain")

    def unit_lines(self, name: str, index: int | None) -> list[str]:
        """Netlist lines of one unit of the device at index, or of a dummy with every terminal on the bulk."""
        if index is None:
            return self.device.spice_lines(name, self.bulk, self.bulk, self.bulk, self.bulk)
        return self.device.spice_lines(name, self.drains[index], self.gate, self.source, self.bulk)

    @staticmethod
    def tie_row_ends(canvas: Canvas, dummies: list[bool], placed: tuple, ring: GuardRing):
        """The dummies at the two ends of a row, each tied to the side of the ring beside it."""
        leading = next((index for index, dummy in enumerate(dummies) if not dummy), len(dummies))
        trailing = next((index for index, dummy in enumerate(reversed(dummies)) if not dummy), len(dummies))
        if any(dummies[leading:len(dummies) - trailing]):
            raise ValueError("a dummy sits between devices of a row, where nothing ties it to the ring")
        for unit in placed[:leading]:
            unit.tie(canvas, left=ring.inner.left)
        for unit in placed[len(placed) - trailing:]:
            unit.tie(canvas, right=ring.inner.right)

    @property
    def ports(self) -> tuple[str, ...]:
        return (*self.drains, self.gate, self.source, self.bulk)

    def cell(self, name: str) -> Cell:
        """The devices alone, inside the ring of their bulk."""
        canvas = Canvas(name)
        drawn = self.draw(canvas)
        return finish(canvas, tuple(dict.fromkeys(self.ports)), self.spice_lines(), list(drawn.pins))
