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
