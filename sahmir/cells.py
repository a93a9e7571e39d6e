from .primitives import CommonCentroid, GuardRing, MatchedPair, Transistor
from .views import Canvas, Cell, finish

SUBSTRATE_CLEARANCE = 1000


def pair_row() -> MatchedPair:
    device = Transistor(kind="lv_pmos", w=10_000, l=4_000, fingers=2)
    return MatchedPair(device, names=("A", "B"), drains=("DA", "DB"), gate="G", source="S", bulk="W",
                       units=2, pattern="ABBA")


def pair() -> Cell:
    """A PMOS matched pair in one n-well tied to W, inside a ptap ring at VSS."""
    matched = pair_row()
    canvas = Canvas("pair")
    drawn = matched.draw(canvas)
    ring = GuardRing("ptap", "VSS", drawn.extent.enlarged(SUBSTRATE_CLEARANCE))
    pins = [*drawn.pins, ring.draw(canvas)]
    return finish(canvas, ("DA", "DB", "G", "S", "W", "VSS"), matched.spice_lines(), pins, {"VSS": "GROUND"})


def centroid_array() -> CommonCentroid:
    device = Transistor(kind="lv_nmos", w=2_000, l=4_000)
    return CommonCentroid(device, names=("A", "B", "C", "D"), drains=("DA", "DB", "DC", "DD"), gate="G",
                          source="S", bulk="VSS", units=4, rows=4)


def centroid() -> Cell:
    """An NMOS array in the shape of the mirror's sink array, whose own ptap ring is at VSS."""
    cell = centroid_array().cell("centroid")
    cell.uses["VSS"] = "GROUND"
    return cell


CELLS = {"pair": pair, "centroid": centroid}
ROWS = {"pair": pair_row, "centroid": centroid_array}


def dummied(name: str) -> dict[str, tuple[str, ...]]:
    """The devices of a test cell, all drawn with dummies in its top cell."""
    return {name: ROWS[name]().names}
