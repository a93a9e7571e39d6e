import argparse
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.db as db

from .. import kit
from ..kit import KitError
from . import gds

LAYERS = ("Activ.drawing", "GatPoly.drawing", "Metal1.drawing")
ORIENTATIONS = {"R0": db.Trans.R0, "R90": db.Trans.R90, "R180": db.Trans.R180, "R270": db.Trans.R270,
                "M0": db.Trans.M0, "M45": db.Trans.M45, "M90": db.Trans.M90, "M135": db.Trans.M135}
LIBRARIES = "libs.ref/*/gds/*.gds"


class OriginalCheckError(RuntimeError):
    pass


@dataclass(frozen=True)
class Shapes:
    """Merged Activ, GatPoly and Metal1 of one cell, moved so that their common bounding box starts at the origin."""
    regions: tuple[db.Region, ...]
    box: db.Box
    dbu: float

    def turned(self, orientation: db.Trans) -> "Shapes":
        box = self.box.transformed(orientation)
        move = db.Trans(db.Vector(-box.left, -box.bottom)) * orientation
        return Shapes(tuple(region.transformed(move) for region in self.regions), self.box.transformed(move),
                      self.dbu)

    def placed(self, trans: db.ICplxTrans) -> "Shapes":
        """The shapes magnified or turned as an instance places them, moved back to the origin."""
        return at_origin([region.transformed(trans) for region in self.regions], self.dbu)

    def in_unit(self, unit: float) -> "Shapes":
        if self.dbu == unit:
            return self
        scale = db.ICplxTrans(self.dbu / unit)
        return Shapes(tuple(region.transformed(scale) for region in self.regions), self.box.transformed(scale), unit)

    def equals(self, other: "Shapes") -> bool:
        return self.box == other.box and all((mine ^ theirs).is_empty()
                                             for mine, theirs in zip(self.regions, other.regions))


def layer_indexes(layout: db.Layout) -> list[int | None]:
    return [layout.find_layer(*kit.layer(name)) for name in LAYERS]


def shapes(layout: db.Layout, cell: db.Cell, flat: bool = True) -> Shapes | None:
    """The cell's shapes, flattened or its own only, or None if it holds none of the three layers."""
    regions = []
    for index in layer_indexes(layout):
        if index is None:
            regions.append(db.Region())
        elif flat:
            regions.append(db.Region(db.RecursiveShapeIterator(layout, cell, index)).merged())
        else:
            regions.append(db.Region(cell.shapes(index)).merged())
    return at_origin(regions, layout.dbu)


def at_origin(regions: list[db.Region], dbu: float) -> Shapes | None:
    """The regions moved so that their common bounding box starts at the origin, or None if they are empty."""
    box = db.Box()
    for region in regions:
        box += region.bbox()
    if box.empty():
        return None
    move = db.Trans(db.Vector(-box.left, -box.bottom))
    return Shapes(tuple(region.transformed(move) for region in regions), box.transformed(move), dbu)


@dataclass
class KitCell:
    library: str
    layout: db.Layout
    index: int
    width: int
    height: int
    drawn: Shapes | None = None

    @property
    def name(self) -> str:
        return f"{self.library}/{self.layout.cell(self.index).name}"

    def size(self, unit: float) -> tuple[int, int]:
        scale = self.layout.dbu / unit
        return round(self.width * scale), round(self.height * scale)

    def shapes(self) -> Shapes:
        # a kit cell is flattened only once its size matches a layout, as the io and SRAM libraries are large
        if self.drawn is None:
            self.drawn = shapes(self.layout, self.layout.cell(self.index))
        return self.drawn


class KitCells:
    """Every cell of the kit's GDS libraries that holds Activ, GatPoly or Metal1, read once."""

    def __init__(self):
        root = kit.kit_root()
        paths = sorted(root.glob(LIBRARIES))
        if not paths:
            raise KitError(f"no kit library: {root / LIBRARIES} matches no file")
        self.libraries = len(paths)
        self.cells: list[KitCell] = []
        for path in paths:
            layout = db.Layout()
            try:
                layout.read(str(path))
            except RuntimeError as error:
                raise KitError(f"kit library {path} is unreadable: {error}") from None
            indexes = [index for index in layer_indexes(layout) if index is not None]
            for cell in layout.each_cell():
                box = db.Box()
                for index in indexes:
                    box += cell.bbox(index)
                if not box.empty():
                    self.cells.append(KitCell(path.stem, layout, cell.cell_index(), box.width(), box.height()))
        if not self.cells:
            raise KitError(f"no cell of the {self.libraries} kit libraries holds {', '.join(LAYERS)}")


@dataclass(frozen=True)
class View:
    """One cell of the layout as it is compared: flattened, its own shapes only, or as an instance places it."""
    cell: str
    how: str
    shapes: Shapes


@dataclass(frozen=True)
class Match:
    view: View
    equal: str

    def phrase(self) -> str:
        return f"cell {self.view.cell} {self.view.how} equals kit cell {self.equal}"


@dataclass(frozen=True)
class Verdict:
    path: Path
    cells: int
    libraries: int
    candidates: int
    matches: tuple[Match, ...] = ()
    views: int = 0
    layout_cells: int = 0

    @property
    def equal(self) -> str | None:
        return self.matches[0].equal if self.matches else None

    def line(self) -> str:
        if self.matches:
            return f"{self.path}: {'; '.join(match.phrase() for match in self.matches)}: fail"
        return (f"{self.path}: {self.views} views of {self.layout_cells} cells, original against {self.cells} kit "
                f"cells of {self.libraries} libraries")


def read_layout(path: Path) -> tuple[db.Layout, db.Cell]:
    try:
        return gds.read_layout(path)
    except gds.UnreadableLayout as error:
        raise OriginalCheckError(f"{error}") from None


def placements(layout: db.Layout, top: db.Cell) -> dict[int, dict[tuple, db.ICplxTrans]]:
    """Every magnification, angle and mirroring under which each cell below the top is placed, moves left out."""
    found: dict[int, dict[tuple, db.ICplxTrans]] = {top.cell_index(): {(1.0, 0.0, False): db.ICplxTrans()}}
    below = set(top.called_cells())
    for index in layout.each_cell_top_down():
        if index not in found:
            continue
        for instance in layout.cell(index).each_inst():
            own = instance.cplx_trans
            step = db.ICplxTrans(own.mag, own.angle, own.is_mirror(), 0, 0)
            for parent in list(found[index].values()):
                trans = parent * step
                key = (round(trans.mag, 9), round(trans.angle % 360, 6), trans.is_mirror())
                found.setdefault(instance.cell_index, {})[key] = trans
    return {index: placed for index, placed in found.items() if index in below}


def orthogonal(trans: db.ICplxTrans) -> bool:
    """Whether a placement only turns by quarter turns or mirrors, which the eight orientations cover."""
    return abs(trans.mag - 1) < 1e-9 and abs(round(trans.angle / 90) * 90 - trans.angle) < 1e-6


def views(layout: db.Layout, top: db.Cell) -> tuple[list[View], int]:
    """Every cell of the hierarchy flattened, its own shapes when it also places others, and as placed when an
    instance magnifies it or turns it off the quarter turns; the top cell flattened comes first."""
    placed = placements(layout, top)
    indexes = [top.cell_index(), *sorted(top.called_cells())]
    found = []
    for index in indexes:
        cell = layout.cell(index)
        whole = shapes(layout, cell)
        if whole is None:
            continue
        found.append(View(cell.name, "flattened" if cell.child_cells() else "as drawn", whole))
        if cell.child_cells():
            own = shapes(layout, cell, flat=False)
            if own is not None:
                found.append(View(cell.name, "in its own shapes", own))
        for trans in placed.get(index, {}).values():
            if not orthogonal(trans):
                found.append(View(cell.name, f"as placed at magnification {trans.mag:g} and {trans.angle:g} degrees"
                                  f"{' mirrored' if trans.is_mirror() else ''}", whole.placed(trans)))
    return found, len(indexes)


def equal_kit_cell(ours: Shapes, dbu: float, kit_cells: KitCells) -> tuple[str | None, int]:
    """The kit cell and orientation that the shapes equal, if any, and how many kit cells had their size."""
    candidates = 0
    for reference in kit_cells.cells:
        # both are compared in the finer of their two units, so that no rounding hides a difference
        unit = min(dbu, reference.layout.dbu)
        mine = ours.in_unit(unit)
        size = (mine.box.width(), mine.box.height())
        if size != reference.size(unit) and size[::-1] != reference.size(unit):
            continue
        candidates += 1
        theirs = reference.shapes().in_unit(unit)
        for name, orientation in ORIENTATIONS.items():
            if theirs.turned(orientation).equals(mine):
                return f"{reference.name} turned {name}", candidates
    return None, candidates


def check(path: Path, kit_cells: KitCells) -> Verdict:
    layout, top = read_layout(path)
    found, count = views(layout, top)
    if not found:
        names = ", ".join(f"{name} ({'/'.join(map(str, kit.layer(name)))})" for name in LAYERS)
        raise OriginalCheckError(f"nothing to compare: no shape on {names}")

    candidates = 0
    matches = []
    for view in found:
        equal, sized = equal_kit_cell(view.shapes, layout.dbu, kit_cells)
        candidates += sized
        if equal:
            matches.append(Match(view, equal))
    return Verdict(path, len(kit_cells.cells), kit_cells.libraries, candidates, tuple(matches), len(found), count)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sahmir.checks.original",
                                     description="no cell of a layout, flattened, in its own shapes or as "
                                                 "placed, equals a kit cell in Activ, GatPoly and Metal1, however "
                                                 "it is moved or turned")
    parser.add_argument("layouts", nargs="+", type=Path, metavar="GDS")
    arguments = parser.parse_args(argv)

    try:
        kit_cells = KitCells()
    except KitError as error:
        print(f"original FAIL: {error}")
        return 1

    failures = 0
    for path in arguments.layouts:
        try:
            verdict = check(path, kit_cells)
        except (OriginalCheckError, KitError) as error:
            print(f"{path}: fail: {error}")
            failures += 1
            continue
        print(verdict.line())
        failures += verdict.equal is not None

    count = len(arguments.layouts)
    if failures:
        print(f"original FAIL: {failures} of {count} layouts failing")
        return 1
    print(f"original PASS: {count} layouts against {len(kit_cells.cells)} kit cells of {kit_cells.libraries} "
          f"libraries")
    return 0


if __name__ == "__main__":
    sys.exit(main())
