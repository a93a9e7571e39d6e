from pathlib import Path

import klayout.db as db

from sahmir import kit

UNIT = 1000
PITCH = 1600
ROW_PITCH = 2400
RING_WIDTH = 400
CLEARANCE = 800


class Drawing:
    def __init__(self, name: str = "case"):
        self.layout = db.Layout()
        self.layout.dbu = 0.001
        self.cell = self.layout.create_cell(name)

    def box(self, layer: str, left: int, bottom: int, right: int, top: int):
        index = self.layout.layer(*kit.layer(layer))
        self.cell.shapes(index).insert(db.Box(left, bottom, right, top))

    def label(self, layer: str, text: str, x: int, y: int):
        index = self.layout.layer(*kit.layer(layer))
        self.cell.shapes(index).insert(db.Text(text, x, y))

    def write(self, path: Path) -> Path:
        self.layout.write(str(path))
        return path


def unit(drawing: Drawing, x: int, y: int, dummy: bool, pmos: bool = False, width: int = UNIT, length: int = 200):
    """A one-finger device with its lower left Activ corner at (x, y), a dummy with gate, source and drain shorted.

    A wider unit keeps its gate where it is and moves its drain to its right end, and a longer gate grows to the
    right."""
    drawing.box("Activ.drawing", x, y, x + width, y + UNIT)
    drawing.box("GatPoly.drawing", x + 400, y - 200, x + 400 + length, y + UNIT + 150)
    drawing.box("GatPoly.drawing", x + 350, y + UNIT + 150, x + 450 + length, y + UNIT + 450)
    for left, bottom in ((x + 100, y + 420), (x + width - 260, y + 420), (x + 420, y + UNIT + 220)):
        drawing.box("Cont.drawing", left, bottom, left + 160, bottom + 160)
    if pmos:
        drawing.box("pSD.drawing", x - 100, y - 100, x + width + 100, y + UNIT + 100)
    if dummy:
        drawing.box("Metal1.drawing", x + 50, y + 370, x + width - 50, y + UNIT + 430)
    else:
        drawing.box("Metal1.drawing", x + 50, y + 370, x + 310, y + 630)
        drawing.box("Metal1.drawing", x + width - 310, y + 370, x + width - 50, y + 630)
        drawing.box("Metal1.drawing", x + 370, y + UNIT + 170, x + 630, y + UNIT + 430)


def grid(drawing: Drawing, rows: list[str], pmos: bool = False) -> db.Box:
    """Units from a picture, top row first: D a dummy, A an active unit, a space nothing."""
    extent = db.Box()
    for number, row in enumerate(rows):
        y = (len(rows) - 1 - number) * ROW_PITCH
        for column, letter in enumerate(row):
            if letter == " ":
                continue
            x = column * PITCH
            unit(drawing, x, y, dummy=letter == "D", pmos=pmos)
            extent += db.Box(x, y - 200, x + UNIT, y + UNIT + 450)
    return extent


def ring(drawing: Drawing, inner: db.Box, kind: str = "ptap", gap: int | None = None, net: str | None = None):
    """A tap ring around inner, its right side cut by a gap of the given size, or split in two abutting halves at 0."""
    left, bottom, right, top = inner.left, inner.bottom, inner.right, inner.top
    width = RING_WIDTH
    sides = [(left - width, bottom - width, right + width, bottom),
             (left - width, top, right + width, top + width),
             (left - width, bottom, left, top)]
    if gap is None:
        sides.append((right, bottom, right + width, top))
    else:
        middle = (bottom + top) // 2
        sides.append((right, bottom, right + width, middle))
        sides.append((right, middle + gap, right + width, top))
    for side in sides:
        drawing.box("Activ.drawing", *side)
        drawing.box("Metal1.drawing", *side)
        if kind == "ptap":
            drawing.box("pSD.drawing", side[0] - 30, side[1] - 30, side[2] + 30, side[3] + 30)
    if kind == "ntap":
        drawing.box("NWell.drawing", left - width - 300, bottom - width - 300, right + width + 300, top + width + 300)
    drawing.box("Cont.drawing", left, bottom - 280, left + 160, bottom - 120)
    if net is not None:
        drawing.label("Metal1.text", net, left, bottom - width // 2)


def row_case(rows: list[str], gap: int | None = None, with_ring: bool = True, pmos: bool = False,
             kind: str = "ptap"):
    def build(path: Path) -> Path:
        drawing = Drawing()
        extent = grid(drawing, rows, pmos=pmos)
        if with_ring:
            ring(drawing, extent.enlarged(CLEARANCE, CLEARANCE), kind=kind, gap=gap)
        return drawing.write(path)
    return build


def placed_case(rows: list[str], copies: int = 1):
    """A top cell that places, side by side, copies of the cell case_row, which holds the rows in a ptap ring."""
    def build(path: Path) -> Path:
        drawing = Drawing()
        top = drawing.cell
        drawing.cell = drawing.layout.create_cell("case_row")
        extent = grid(drawing, rows)
        ring(drawing, extent.enlarged(CLEARANCE, CLEARANCE))
        for copy in range(copies):
            top.insert(db.CellInstArray(drawing.cell.cell_index(), db.Trans(db.Vector(copy * 20 * PITCH, 0))))
        drawing.cell = top
        return drawing.write(path)
    return build


def nested_case(inner_kind: str, outer_kind: str, inner_gap: int | None = None, outer_gap: int | None = None):
    """A PMOS row inside two rings, the inner of one kind and the outer of the other."""
    def build(path: Path) -> Path:
        drawing = Drawing()
        extent = grid(drawing, ["DAAD"], pmos=True)
        inner = extent.enlarged(CLEARANCE, CLEARANCE)
        ring(drawing, inner, kind=inner_kind, gap=inner_gap)
        ring(drawing, inner.enlarged(RING_WIDTH + 1500, RING_WIDTH + 1500), kind=outer_kind, gap=outer_gap)
        return drawing.write(path)
    return build


def units_case(places: list[tuple[int, str, int]]):
    """One row of units, each at its x with its Activ width: D a dummy, A an active unit, L one with a longer gate."""
    def build(path: Path) -> Path:
        drawing = Drawing()
        extent = db.Box()
        for x, letter, width in places:
            unit(drawing, x, 0, dummy=letter == "D", width=width, length=400 if letter == "L" else 200)
            extent += db.Box(x, -200, x + width, UNIT + 450)
        ring(drawing, extent.enlarged(CLEARANCE, CLEARANCE))
        return drawing.write(path)
    return build


def wired_case(count: int, series: bool):
    """A row of active units without dummies, joined in series drain to source, or in parallel on two rails."""
    def build(path: Path) -> Path:
        drawing = Drawing()
        extent = grid(drawing, ["A" * count])
        last = (count - 1) * PITCH
        for x in range(0, last + 1, PITCH):
            if series and x < last:
                drawing.box("Metal1.drawing", x + 690, 370, x + PITCH + 310, 630)
            if not series:
                drawing.box("Metal1.drawing", x + 100, -700, x + 260, 400)
                drawing.box("Via1.drawing", x + 760, 440, x + 880, 560)
        if not series:
            drawing.box("Metal1.drawing", 0, -700, last + 360, -500)
            drawing.box("Metal2.drawing", 700, 420, last + 940, 580)
        ring(drawing, (extent + db.Box(0, -700, last + UNIT, 0)).enlarged(CLEARANCE, CLEARANCE))
        return drawing.write(path)
    return build


def nested_arrays_case(rows: list[str], below: bool = False):
    """An NMOS array in its ptap ring on B, and to its right or below it a lone NMOS unit, both inside a ptap ring
    on VSS."""
    def build(path: Path) -> Path:
        drawing = Drawing()
        extent = grid(drawing, rows)
        inner = extent.enlarged(CLEARANCE, CLEARANCE)
        ring(drawing, inner, net="B")
        if below:
            x, y = PITCH, inner.bottom - RING_WIDTH - 1500 - UNIT - 450
        else:
            x, y = inner.right + RING_WIDTH + 1500, 0
        unit(drawing, x, y, dummy=False)
        outer = (inner + db.Box(x, y - 200, x + UNIT, y + UNIT + 450)).enlarged(RING_WIDTH + 1500, RING_WIDTH + 1500)
        ring(drawing, outer, net="VSS")
        return drawing.write(path)
    return build


def two_tops(path: Path) -> Path:
    drawing = Drawing()
    grid(drawing, ["DAAD"])
    drawing.layout.create_cell("other").shapes(drawing.layout.layer(*kit.layer("Activ.drawing"))).insert(
        db.Box(0, 0, 500, 500))
    return drawing.write(path)


def garbled(path: Path) -> Path:
    path.write_bytes(b"\x00\x06\x00\x02\x00\x03this is not a stream file\n" * 8)
    return path


def truncated(path: Path) -> Path:
    row_case(["DAAD"])(path)
    data = path.read_bytes()
    path.write_bytes(data[:len(data) // 2])
    return path


def metal_only(path: Path) -> Path:
    drawing = Drawing()
    drawing.box("Metal1.drawing", 0, 0, 2000, 1000)
    return drawing.write(path)


def activ_only(path: Path) -> Path:
    drawing = Drawing()
    drawing.box("Activ.drawing", 0, 0, UNIT, UNIT)
    drawing.box("Metal1.drawing", 0, 0, UNIT, UNIT)
    return drawing.write(path)


def poly_only(path: Path) -> Path:
    drawing = Drawing()
    drawing.box("GatPoly.drawing", 0, 0, 200, UNIT)
    return drawing.write(path)


def poly_beside_activ(overlap: int):
    """A GatPoly strip whose left edge reaches the given distance into Activ, touching it at 0."""
    def build(path: Path) -> Path:
        drawing = Drawing()
        drawing.box("Activ.drawing", 0, 0, UNIT, UNIT)
        drawing.box("GatPoly.drawing", UNIT - overlap, -200, UNIT - overlap + 200, UNIT + 200)
        return drawing.write(path)
    return build


def shifted(source: Path, path: Path, offset: int = 50) -> Path:
    """A copy of source with every layer moved to its datatype plus offset."""
    layout = db.Layout()
    layout.read(str(source))
    for index in layout.layer_indexes():
        info = layout.get_info(index)
        layout.set_info(index, db.LayerInfo(info.layer, info.datatype + offset))
    layout.write(str(path))
    return path


FULL = ["DDDD", "DAAD", "DAAD", "DDDD"]

# name: builder, and the phrases the check must print, none for a pass
CASES = {
    "row_both_dummies": (row_case(["DAAD"]), []),
    "row_without_left_dummy": (row_case([" AAD"]), ["row end without a dummy: left"]),
    "row_without_right_dummy": (row_case(["DAA "]), ["row end without a dummy: right"]),
    "ring_just_closed": (row_case(["DAAD"], gap=0), []),
    "ring_with_one_step_gap": (row_case(["DAAD"], gap=5), ["open guard ring"]),
    "no_ring": (row_case(["DAAD"], with_ring=False), ["no guard ring"]),
    "array_with_full_dummy_ring": (row_case(FULL), []),
    "array_without_top_side": (row_case(FULL[1:]), ["side without a dummy: top"]),
    "array_without_bottom_side": (row_case(FULL[:-1]), ["side without a dummy: bottom"]),
    "array_without_left_side": (row_case(["DDDD", " AAD", " AAD", "DDDD"]),
                                ["row end without a dummy: left of row 2",
                                 "row end without a dummy: left of row 3"]),
    "array_without_right_side": (row_case(["DDDD", "DAA ", "DAA ", "DDDD"]),
                                 ["row end without a dummy: right of row 2"]),
    "array_with_gap_in_top_side": (row_case(["DD D", "DAAD", "DAAD", "DDDD"]),
                                   ["side without a dummy: top, over 2 active gates"]),
    "pmos_in_ntap_ring": (row_case(["DAAD"], pmos=True, kind="ntap"), []),
    "pmos_in_ptap_ring": (row_case(["DAAD"], pmos=True, kind="ptap"), ["wrong tap kind"]),
    "ntap_inside_ptap": (nested_case("ntap", "ptap"), []),
    "ptap_inside_ntap": (nested_case("ptap", "ntap"), ["wrong tap kind: the innermost ring is ptap"]),
    "inner_open_outer_closed": (nested_case("ntap", "ptap", inner_gap=5), ["open guard ring: the ntap ring"]),
    "inner_closed_outer_open": (nested_case("ntap", "ptap", outer_gap=5), ["open guard ring: the ptap ring"]),
}

# name: builder, and for each group from the left, whether it is lone and the phrases the check must print
GROUPS = {
    "two_rows_in_one_ring_left_end_open": (
        row_case(["DAA  DAAD"]), [(False, ["row end without a dummy: right"]), (False, [])]),
    "two_rows_in_one_ring_right_end_open": (
        row_case(["DAAD  AAD"]), [(False, []), (False, ["row end without a dummy: left"])]),
    "two_rows_one_empty_place_apart": (
        row_case(["DAA DAAD"]), [(False, ["row end without a dummy: right"]), (False, [])]),
    "lone_device_beside_an_array": (row_case(["DAAD", "    ", "     A"]), [(False, []), (True, [])]),
    "lone_device_beside_an_array_without_right_dummy": (
        row_case(["DAA ", "    ", "     A"]), [(False, ["row end without a dummy: right"]), (True, [])]),
    "lone_device_one_unit_away": (
        units_case([(0, "D", UNIT), (PITCH, "A", UNIT), (2 * PITCH, "A", UNIT), (3 * PITCH, "D", UNIT),
                    (3 * PITCH + 2 * UNIT, "A", UNIT)]), [(False, []), (True, [])]),
    "lone_device_one_step_short_of_a_unit_away": (
        units_case([(0, "D", UNIT), (PITCH, "A", UNIT), (2 * PITCH, "A", UNIT), (3 * PITCH, "D", UNIT),
                    (3 * PITCH + 2 * UNIT - 5, "A", UNIT)]), [(False, ["row end without a dummy: right"])]),
    "longer_gate_one_pitch_beside_an_array": (
        units_case([(0, "D", UNIT), (PITCH, "A", UNIT), (2 * PITCH, "A", UNIT), (3 * PITCH, "D", UNIT),
                    (4 * PITCH, "L", 1400)]), [(False, []), (True, [])]),
    "wide_lone_device_right_of_an_array": (
        units_case([(0, "D", UNIT), (PITCH, "A", UNIT), (2 * PITCH, "A", UNIT), (3 * PITCH, "D", UNIT),
                    (3 * PITCH + UNIT + 1500, "A", 3 * UNIT)]), [(False, []), (True, [])]),
    "wide_lone_device_left_of_an_array": (
        units_case([(0, "A", 3 * UNIT), (3 * UNIT + 1500, "D", UNIT), (3 * UNIT + 1500 + PITCH, "A", UNIT),
                    (3 * UNIT + 1500 + 2 * PITCH, "A", UNIT), (3 * UNIT + 1500 + 3 * PITCH, "D", UNIT)]),
        [(True, []), (False, [])]),
    "lone_pmos_in_ntap_ring": (row_case(["A"], pmos=True, kind="ntap"), [(True, [])]),
    "lone_pmos_in_ptap_ring": (row_case(["A"], pmos=True, kind="ptap"),
                               [(True, ["wrong tap kind: the innermost ring is ptap"])]),
    "lone_device_in_an_open_ring": (row_case(["A"], gap=5), [(True, ["open guard ring"])]),
    "series_units_without_dummies": (wired_case(2, series=True), [(True, [])]),
    "parallel_units_without_dummies": (
        wired_case(4, series=False),
        [(False, ["row end without a dummy: left", "row end without a dummy: right"])]),
    "nested_array_and_lone_device": (nested_arrays_case(["DAAD"]), [(False, []), (True, [])]),
    "nested_array_and_lone_device_below": (nested_arrays_case(["DAAD"], below=True), [(False, []), (True, [])]),
    "nested_array_without_left_dummy": (
        nested_arrays_case([" AAD"]), [(False, ["row end without a dummy: left"]), (True, [])]),
}

ROW_CELL = {"case_row": ("A",)}

# name: builder, the description of the top cell case, and the phrases that its line must print, none for a pass
DUMMIED = {
    "flanked_row": (placed_case(["DAD"]), ROW_CELL, []),
    "flanked_row_without_left_dummy": (placed_case([" AD"]), ROW_CELL, ["no dummy at the left end of A"]),
    "flanked_row_without_right_dummy": (placed_case(["DA "]), ROW_CELL, ["no dummy at the right end of A"]),
    "flanked_row_without_either_dummy": (placed_case(["A"]), ROW_CELL,
                                         ["no dummy at the left end of A", "no dummy at the right end of A"]),
    "flanked_row_of_two_units_without_dummies": (placed_case(["AA"]), ROW_CELL,
                                                 ["no dummy at the left end of A", "no dummy at the right end of A"]),
    "top_cell_described": (row_case(["DAD"]), {"case": ("A",)}, []),
    "top_cell_without_left_dummy": (row_case([" AD"]), {"case": ("A",)}, ["no dummy at the left end of A"]),
    "array_described": (placed_case(FULL), {"case_row": ("A", "B")}, []),
    "array_without_top_side": (placed_case(FULL[1:]), {"case_row": ("A", "B")},
                               ["no dummy on the top side of A and B, over 4 active gates"]),
    "array_without_left_side": (placed_case(["DDDD", " AAD", "DAAD", "DDDD"]), {"case_row": ("A", "B", "C")},
                                ["no dummy at the left end of row 2 of A, B and C"]),
    "described_cell_missing": (placed_case(["DAD"]), {"other_row": ("A",)}, ["no cell other_row in the layout"]),
    "described_cell_placed_twice": (placed_case(["DAD"], copies=2), ROW_CELL,
                                    ["cell case_row is placed 2 times in case, not once"]),
    "described_cell_without_active_gate": (placed_case(["DDD"]), ROW_CELL, ["no active gate in case_row"]),
    "active_gates_in_two_groups": (placed_case(["DA    AD"]), ROW_CELL,
                                   ["the active gates of A fall in 2 groups"]),
}

# name: builder, the phrases the check should print and does not, and why
MISSED = {
    "two_rows_stacked_in_one_ring": (
        row_case(["DAAD", "    ", "    ", "DAAD"]), [],
        "gates of one size that overlap in x are joined at any distance, so two rows one above the other in one "
        "ring are read as one array whose sides lack dummies"),
}

# name: builder, and a phrase of the error that must stop the check
UNREADABLE = {
    "garbled": (garbled, "unreadable GDS"),
    "truncated": (truncated, "unreadable GDS"),
    "two_top_cells": (two_tops, "2 top cells"),
}

# name: builder, and a phrase of the error: layouts that hold no transistor to judge
EMPTY = {
    "metal_only": (metal_only, r"no shape on Activ\.drawing"),
    "activ_only": (activ_only, r"no shape on GatPoly\.drawing"),
    "poly_only": (poly_only, r"no shape on Activ\.drawing"),
    "poly_touching_activ": (poly_beside_activ(0), "no GatPoly.drawing crosses Activ.drawing"),
}
