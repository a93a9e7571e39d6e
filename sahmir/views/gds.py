from dataclasses import dataclass

import klayout.db as db

from .. import kit
from ..geometry import Box


@dataclass(frozen=True)
class Pin:
    net: str
    layer: str
    box: Box


class Canvas:
    """A klayout.db layout with one top cell that primitives draw into."""

    def __init__(self, name: str):
        self.layout = kit.new_layout()
        self.cell = self.layout.create_cell(name)
        self._indexes: dict[str, int] = {}
        self._variants: dict[tuple, int] = {}

    def child(self, name: str) -> "Canvas":
        """A canvas on a new cell of the same layout, which the parent places as an instance."""
        other = Canvas.__new__(Canvas)
        other.layout = self.layout
        other.cell = self.layout.create_cell(name)
        other._indexes = self._indexes
        other._variants = self._variants
        return other

    def index(self, layer: str) -> int:
        if layer not in self._indexes:
            number, datatype = kit.layer(layer)
            self._indexes[layer] = self.layout.layer(number, datatype)
        return self._indexes[layer]

    def box(self, layer: str, box: Box):
        if not box.on_grid():
            raise ValueError(f"{layer} box {box} is off the grid")
        self.cell.shapes(self.index(layer)).insert(db.Box(box.left, box.bottom, box.right, box.top))

    def pcell(self, name: str, parameters: dict[str, str], drop: tuple[str, ...] = ()) -> int:
        """A static copy of a kit PCell variant, without the layers named in drop."""
        key = (name, tuple(sorted(parameters.items())), drop)
        if key not in self._variants:
            variant = self.layout.create_cell(name, "SG13_dev", parameters)
            if variant is None:
                raise RuntimeError(f"PCell {name} is not in SG13_dev")
            index = self.layout.convert_cell_to_static(variant.cell_index())
            static = self.layout.cell(index)
            static.name = f"{self.cell.name}_{name}_{len(self._variants)}"
            for layer in drop:
                static.shapes(self.index(layer)).clear()
            self.layout.delete_cell(variant.cell_index())
            self._variants[key] = index
        return self._variants[key]

    def place(self, cell_index: int, x: int, y: int):
        self.cell.insert(db.CellInstArray(cell_index, db.Trans(db.Vector(x, y))))

    def shapes_of(self, cell_index: int, layer: str) -> list[Box]:
        region = db.Region(self.layout.cell(cell_index).begin_shapes_rec(self.index(layer)))
        return [Box(b.left, b.bottom, b.right, b.top) for b in (p.bbox() for p in region.merged().each())]

    def region(self, layer: str) -> db.Region:
        return db.Region(self.cell.begin_shapes_rec(self.index(layer))).merged()

    def bbox_of(self, layer: str) -> Box:
        box = self.region(layer).bbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def bbox(self) -> Box:
        box = self.cell.bbox()
        return Box(box.left, box.bottom, box.right, box.top)

    def pin(self, pin: Pin):
        """A labelled pin, drawn on the metal, its pin purpose and its text."""
        self.box(pin.layer, pin.box)
        self.box(f"{pin.layer}.pin", pin.box)
        x, y = pin.box.center
        text = db.Text(pin.net, db.Trans(db.Vector(x, y)))
        self.cell.shapes(self.index(f"{pin.layer}.pin")).insert(text)
        self.cell.shapes(self.index(f"{pin.layer}.text")).insert(text)

    def write(self, path):
        self.layout.write(str(path))
