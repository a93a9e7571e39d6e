from .primitives import GuardRing, MatchedPair, Transistor
from .views import Canvas, Cell, finish

SUBSTRATE_CLEARANCE = 1000


def pair() -> Cell:
    """A PMOS matched pair in one n-well tied to W, inside a ptap ring at VSS."""
    device = Transistor(kind="lv_pmos", w=10_000, l=4_000, fingers=2)
    matched = MatchedPair(device, names=("A", "B"), drains=("DA", "DB"), gate="G", source="S", bulk="W",
                          units=2, pattern="ABBA")
    canvas = Canvas("pair")
    drawn = matched.draw(canvas)
    ring = GuardRing("ptap", "VSS", drawn.extent.enlarged(SUBSTRATE_CLEARANCE))
    pins = [*drawn.pins, ring.draw(canvas)]
    return finish(canvas, ("DA", "DB", "G", "S", "W", "VSS"), matched.spice_lines(), pins, {"VSS": "GROUND"})


CELLS = {"pair": pair}
