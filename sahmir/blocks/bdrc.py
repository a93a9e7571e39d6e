from dataclasses import dataclass
from pathlib import Path

from ..sizing.bdrc import PORTS, Sizing, schematic
from ..views.cell import Cell, Schematic
from . import floorplan

NETS = frozenset(PORTS) | {"VG", "X", "Y", "A", "B", "SR", "S1", "S2", "D", "F"}


@dataclass(frozen=True)
class Bdrc:
    """The bulk-driven regulated cascode mirror as sized, one netlist line per unit."""

    sizing: Sizing

    def __post_init__(self):
        for name, part in self.sizing.parts.items():
            stray = {part.drain, part.gate, part.source, part.bulk} - NETS
            if stray:
                raise ValueError(f"device {name} is on {', '.join(sorted(stray))}, which the mirror does not have")
            if part.units < 1:
                raise ValueError(f"device {name} has {part.units} units")

    def schematic(self, name: str = "bdrc") -> Schematic:
        return schematic(self.sizing, name)

    def cell(self, name: str = "bdrc") -> Cell:
        """The layout and the netlist that it is compared with."""
        drawn = self.schematic(name)
        return floorplan.draw(self.sizing, name, drawn.ports, drawn.lines)


def bdrc(build: Path) -> Cell:
    """The mirror sized from single-device runs at tt, whose folders go under build/sizing/bdrc."""
    from ..sizing import DeviceTable, corners
    from ..sizing.bdrc import size

    table = DeviceTable(corners()["tt"], build / "sizing" / "bdrc")
    return Bdrc(size(table)).cell()
