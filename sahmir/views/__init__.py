from .cdl import cdl_text
from .cell import Cell, Schematic, finish
from .gds import Canvas, Pin
from .lef import lef_text
from .spice import subcircuit_text

__all__ = ["Canvas", "Cell", "Pin", "Schematic", "cdl_text", "finish", "lef_text", "subcircuit_text"]
