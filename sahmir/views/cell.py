from dataclasses import dataclass, field
from pathlib import Path

import klayout.db as db

from .cdl import cdl_text
from .gds import Canvas, Pin
from .lef import lef_text
from .spice import subcircuit_text

GENERATOR = "python -m sahmir.build"


@dataclass
class Schematic:
    """A block that has its netlist and no layout yet."""

    name: str
    ports: tuple[str, ...]
    lines: list[str]

    def spice(self) -> str:
        return subcircuit_text(self.name, self.ports, self.lines, GENERATOR)

    def cdl(self) -> str:
        return cdl_text(self.name, self.ports, self.lines, GENERATOR)

    def write(self, build: Path):
        # a line that the CDL view refuses stops the build before any view is written
        cdl = self.cdl()
        for folder in ("spice", "cdl"):
            (build / folder).mkdir(parents=True, exist_ok=True)
        (build / "spice" / f"{self.name}.spice").write_text(self.spice())
        (build / "cdl" / f"{self.name}.cdl").write_text(cdl)


@dataclass
class Cell(Schematic):
    canvas: Canvas
    pins: list[Pin]
    uses: dict[str, str] = field(default_factory=dict)

    def lef(self) -> str:
        return lef_text(self.name, self.canvas, self.pins, self.uses, GENERATOR)

    def write(self, build: Path):
        super().write(build)
        for folder in ("gds", "lef"):
            (build / folder).mkdir(parents=True, exist_ok=True)
        self.canvas.write(build / "gds" / f"{self.name}.gds")
        (build / "lef" / f"{self.name}.lef").write_text(self.lef())


def finish(canvas: Canvas, ports: tuple[str, ...], lines: list[str], pins: list[Pin],
           uses: dict[str, str] | None = None) -> Cell:
    """Move the drawing to the origin, label its pins and check that every port has one."""
    name = canvas.cell.name
    missing = set(ports) - {pin.net for pin in pins}
    if missing:
        raise ValueError(f"cell {name} has no pin for port {', '.join(sorted(missing))}")
    stray = {pin.net for pin in pins} - set(ports)
    if stray:
        raise ValueError(f"cell {name} has pins on {', '.join(sorted(stray))}, which are not ports")
    tops = [cell.name for cell in canvas.layout.top_cells()]
    if tops != [name]:
        raise ValueError(f"cell {name} leaves top cells {', '.join(tops)}; only {name} may be a top cell")

    if canvas.cell.bbox().empty():
        raise ValueError(f"cell {name} has nothing drawn")
    box = canvas.bbox()
    canvas.cell.transform(db.Trans(db.Vector(-box.left, -box.bottom)))
    moved = [Pin(p.net, p.layer, p.box.moved(-box.left, -box.bottom)) for p in pins]
    for pin in moved:
        canvas.pin(pin)
    return Cell(name, ports, lines, canvas, moved, uses or {})
