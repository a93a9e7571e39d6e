from .cell import Cell, Schematic, finish
from .gds import Canvas, Pin
from .lef import lef_text
from .spice import subcircuit_text

__all__ = ["Canvas", "Cell", "Pin", "Schematic", "finish", "lef_text", "subcircuit_text"]
