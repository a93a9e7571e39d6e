from pathlib import Path

import klayout.db as db

from sahmir import kit

STANDARD_CELLS = "libs.ref/sg13g2_stdcell/gds/sg13g2_stdcell.gds"
INVERTER = "sg13g2_inv_1"

# the inverter's common bounding box of Activ, GatPoly and Metal1, in nanometres
INVERTER_BOX = db.Box(0, -220, 1440, 4000)
INVERTER_INPUT = db.Box(310, 1520, 625, 1850)


def index(layout: db.Layout, name: str) -> int:
    return layout.layer(*kit.layer(name))


def kit_copy(path: Path, trans: db.Trans = db.Trans(), dbu: float = 0.001, cell: str = INVERTER) -> Path:
    """A kit standard cell copied into a new layout of its own, moved or turned, in a database unit of its own."""
    library = db.Layout()
    library.read(str(kit.kit_root() / STANDARD_CELLS))
    layout = db.Layout()
    layout.dbu = library.dbu
    copy = layout.create_cell("copy")
    copy.copy_tree(library.cell(cell))
    copy.transform(trans)
    if dbu != library.dbu:
        copy.transform(db.ICplxTrans(library.dbu / dbu))
        layout.dbu = dbu
    layout.write(str(path))
    return path


NAND = "sg13g2_nand2_1"


def kit_instances(path: Path, names: tuple[str, ...] = (NAND, INVERTER)) -> Path:
    """Verbatim copies of kit standard cells, each a cell of its own placed once side by side in the top cell."""
    library = db.Layout()
    library.read(str(kit.kit_root() / STANDARD_CELLS))
    layout = db.Layout()
    layout.dbu = library.dbu
    top = layout.create_cell("case")
    x = 0
    for name in names:
        copy = layout.create_cell(name)
        copy.copy_tree(library.cell(name))
        top.insert(db.CellInstArray(copy.cell_index(), db.Trans(db.Vector(x, 0))))
        x += copy.bbox().width() + 2000
    layout.write(str(path))
    return path


def magnified_copy(path: Path) -> Path:
    """The inverter drawn at half its size in a cell that the top cell places magnified twice, beside a Metal1
    square of the top cell's own, in a unit of half a nanometre."""
    library = db.Layout()
    library.read(str(kit.kit_root() / STANDARD_CELLS))
    layout = db.Layout()
    layout.dbu = library.dbu
    top = layout.create_cell("case")
    half = layout.create_cell("half")
    half.copy_tree(library.cell(INVERTER))

    # the kit's nanometre coordinates kept as half-nanometre units are the inverter at half its size
    layout.dbu = library.dbu / 2
    top.insert(db.CellInstArray(half.cell_index(), db.ICplxTrans(2, 0, False, 0, 0)))
    top.shapes(index(layout, "Metal1.drawing")).insert(db.Box(20_000, 0, 21_000, 1_000))
    layout.write(str(path))
    return path


def copy_in_own_shapes(path: Path) -> Path:
    """The inverter's shapes drawn in the top cell itself, which also places a cell of two Metal1 boxes.

    A cell of one Metal1 square would itself equal the kit's sg13g2_pr/dummy1."""
    kit_copy(path)
    layout = db.Layout()
    layout.read(str(path))
    top = layout.top_cell()
    boxes = layout.create_cell("boxes")
    boxes.shapes(index(layout, "Metal1.drawing")).insert(db.Box(0, 0, 1000, 1000))
    boxes.shapes(index(layout, "Metal1.drawing")).insert(db.Box(1500, 0, 2000, 3000))
    top.insert(db.CellInstArray(boxes.cell_index(), db.Trans(db.Vector(10_000, 0))))
    layout.write(str(path))
    return path


def edited_copy(path: Path, removed: db.Box | None, added: db.Box, dbu: float = 0.001) -> Path:
    """The inverter with one Metal1 box taken out and another drawn in, both in the copy's database unit."""
    kit_copy(path, dbu=dbu)
    layout = db.Layout()
    layout.read(str(path))
    shapes = layout.top_cell().shapes(index(layout, "Metal1.drawing"))
    if removed is not None:
        shapes.erase(next(shape for shape in shapes.each() if shape.is_box() and shape.box == removed))
    shapes.insert(added)
    layout.write(str(path))
    return path


def drawing(path: Path, boxes: dict[str, list[db.Box]], tops: int = 1) -> Path:
    """Boxes by layer name, drawn in each of a number of top cells."""
    layout = db.Layout()
    layout.dbu = 0.001
    for number in range(tops):
        cell = layout.create_cell(f"case{number}")
        for name, drawn in boxes.items():
            for box in drawn:
                cell.shapes(index(layout, name)).insert(box)
    layout.write(str(path))
    return path


def fake_kit(root: Path, libraries: dict[str, bytes | dict[str, list[db.Box]]]) -> Path:
    """A PDK_ROOT whose kit shares the real layer map but holds only the given GDS libraries, each as bytes or
    as one cell of boxes by layer name."""
    folder = root / kit.KIT
    folder.mkdir(parents=True)
    (folder / "libs.tech").symlink_to(kit.kit_root() / "libs.tech")
    for name, content in libraries.items():
        path = folder / "libs.ref" / name / "gds" / f"{name}.gds"
        path.parent.mkdir(parents=True)
        if isinstance(content, bytes):
            path.write_bytes(content)
        else:
            drawing(path, content)
    return root
