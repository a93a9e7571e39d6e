from dataclasses import dataclass

from ..geometry import GRID, Box, nm_to_um
from ..kit import area_rule, rule
from ..views.cell import Cell, finish
from ..views.gds import Canvas, Pin
from .wiring import Strap, ViaStack, stretch

KINDS = {"lv_pmos": ("pmos", "sg13_lv_pmos"), "lv_nmos": ("nmos", "sg13_lv_nmos")}

LENGTH_MIN = 130
LENGTH_MAX = 10_000
FINGER_MIN = 150
FINGER_MAX = 10_000
NARROW_FINGER = 300
NARROW_FINGER_STEP = 10

SERIES_GAP = 600
TRACK_PITCH_MIN = 600
FIRST_TRACK = 450
RING_CLEARANCE = 700


@dataclass(frozen=True)
class GateRow:
    """Heights of the gate contact row above the top of Activ."""

    strap_bottom: int
    contact_bottom: int
    strap_top: int
    pad_top: int


def gate_row() -> GateRow:
    # the strap clears the source and drain strips, which end at the top of Activ
    strap_bottom = rule("M1_b") + 4 * GRID
    contact_bottom = strap_bottom + rule("M1_c1")
    contact_top = contact_bottom + rule("Cnt_a")
    return GateRow(strap_bottom, contact_bottom, contact_top + rule("M1_c1"), contact_top + rule("Cnt_d"))


def tracks(height: int, count: int) -> list[int]:
    """Heights of count Metal2 tracks spread evenly over a channel of the given width."""
    if (count + 1) * TRACK_PITCH_MIN > height:
        raise ValueError(f"finger width {height} nm is too narrow for {count} Metal2 tracks over the channel")
    places = [height * (k + 1) // (count + 1) for k in range(count)]
    return [p - p % GRID for p in places]


@dataclass(frozen=True)
class DrawnTransistor:
    activ: Box
    sources: tuple[Box, ...]
    drains: tuple[Box, ...]
    all_strips: tuple[Box, ...]
    gate_pads: tuple[Box, ...]
    gate_strap: Box
    extent: Box
    implant: Box | None = None

    def tie(self, canvas: Canvas, left: int | None = None, right: int | None = None):
        """Every terminal on one net, the strips run up to the gate strap and the strap on to left and right."""
        strap = self.gate_strap
        strips = self.all_strips
        for strip in strips:
            canvas.box("Metal1.drawing", Box(strip.left, strip.top - 100, strip.right, strap.top))
        left = min(s.left for s in strips) if left is None else left
        right = max(s.right for s in strips) if right is None else right
        canvas.box("Metal1.drawing", Box(left, strap.bottom, right, strap.top))


@dataclass(frozen=True)
class Transistor:
    kind: str
    w: int
    l: int
    fingers: int = 1
    series: int = 1

    def __post_init__(self):
        if self.kind not in KINDS:
            raise ValueError(f"kind {self.kind!r} is unknown; use one of {', '.join(KINDS)}")
        for name in ("w", "l", "fingers", "series"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool):
                raise TypeError(f"{name} {value!r} is not an integer")
        if self.fingers < 1:
            raise ValueError(f"fingers {self.fingers} is under 1")
        if self.series < 1:
            raise ValueError(f"series {self.series} is under 1")
        for name in ("w", "l"):
            if getattr(self, name) % GRID:
                raise ValueError(f"{name} {getattr(self, name)} nm is off the {GRID} nm grid")
        if self.l < LENGTH_MIN:
            raise ValueError(f"l {self.l} nm is under the model's {LENGTH_MIN} nm")
        if self.l > LENGTH_MAX:
            raise ValueError(f"l {self.l} nm is over the model's {LENGTH_MAX} nm per unit; use series units")
        if self.w % self.fingers or (self.w // self.fingers) % GRID:
            raise ValueError(f"w {self.w} nm over {self.fingers} fingers gives a finger off the {GRID} nm grid")
        finger = self.finger_width
        if finger < FINGER_MIN:
            raise ValueError(f"finger width {finger} nm (w over fingers) is under the model's {FINGER_MIN} nm")
        if finger > FINGER_MAX:
            raise ValueError(f"finger width {finger} nm (w over fingers) is over the model's {FINGER_MAX} nm")
        if finger < NARROW_FINGER and finger % NARROW_FINGER_STEP:
            raise ValueError(f"finger width {finger} nm is under {NARROW_FINGER} nm and no multiple of "
                             f"{NARROW_FINGER_STEP} nm, which the kit's PCell draws without contacts")

    @property
    def finger_width(self) -> int:
        return self.w // self.fingers

    @property
    def model(self) -> str:
        return KINDS[self.kind][1]

    @property
    def pcell(self) -> str:
        return KINDS[self.kind][0]

    @property
    def series_track_count(self) -> int:
        """Metal2 tracks that join series units, two when a middle unit has joins on both sides."""
        return min(self.series - 1, 2)

    @property
    def is_pmos(self) -> bool:
        return self.kind == "lv_pmos"

    @property
    def tap(self) -> str:
        """The guard ring kind that ties this device's bulk."""
        return "ntap" if self.is_pmos else "ptap"

    def series_units(self, name: str, drain: str, gate: str, source: str,
                     bulk: str) -> list[tuple[str, str, str, str, str]]:
        """Label, drain, gate, source and bulk of each series unit, from source to drain."""
        tied = drain == gate == source == bulk
        found = []
        for unit in range(1, self.series + 1):
            low = source if unit == 1 or tied else f"{name}_n{unit - 1}"
            high = drain if unit == self.series or tied else f"{name}_n{unit}"
            label = name if self.series == 1 else f"{name}_{unit}"
            found.append((label, high, gate, low, bulk))
        return found

    def spice_lines(self, name: str, drain: str, gate: str, source: str, bulk: str) -> list[str]:
        """One subcircuit line per series unit, from source to drain."""
        size = f"w={nm_to_um(self.w)}u l={nm_to_um(self.l)}u ng={self.fingers}"
        return [f"{label} {high} {gate} {low} {bulk} {self.model} {size}"
                for label, high, gate, low, bulk in self.series_units(name, drain, gate, source, bulk)]

    def cell(self, name: str) -> Cell:
        """The device alone, with ports D, G, S and B, inside a ring of its bulk."""
        from .guard_ring import GuardRing

        joins = self.series_track_count
        heights = tracks(self.finger_width, 2 + joins)

        canvas = Canvas(name)
        drawn = self.draw(canvas, 0, 0, own_well=False, series_tracks=tuple(heights[1:1 + joins]))
        pins = [Pin("S", "Metal2", self.strap(canvas, list(drawn.sources), heights[0])),
                Pin("D", "Metal2", self.strap(canvas, list(drawn.drains), heights[1 + joins])),
                Pin("G", "Metal1", drawn.gate_strap)]
        ring = GuardRing(self.tap, "B", drawn.extent.enlarged(RING_CLEARANCE))
        pins.append(ring.draw(canvas))
        return finish(canvas, ("D", "G", "S", "B"), self.spice_lines("XM1", "D", "G", "S", "B"), pins)

    def unit_cell(self, canvas: Canvas, own_well: bool = True) -> int:
        parameters = {"w": f"{nm_to_um(self.w)}u", "l": f"{nm_to_um(self.l)}u", "ng": str(self.fingers)}
        drop = () if own_well or not self.is_pmos else ("NWell.drawing",)
        return canvas.pcell(self.pcell, parameters, drop)

    def unit_width(self, canvas: Canvas, own_well: bool = True) -> int:
        activ = canvas.shapes_of(self.unit_cell(canvas, own_well), "Activ.drawing")
        return max(b.right for b in activ) - min(b.left for b in activ)

    def unit_height(self, canvas: Canvas, own_well: bool = True) -> int:
        """Height of Activ, which for a narrow finger is the PCell's widening at the contacts."""
        activ = canvas.shapes_of(self.unit_cell(canvas, own_well), "Activ.drawing")
        return max(b.top for b in activ) - min(b.bottom for b in activ)

    def width(self, canvas: Canvas, own_well: bool = True) -> int:
        """Width of Activ over all series units, from the same PCell variant that draw places."""
        return self.series * self.unit_width(canvas, own_well) + (self.series - 1) * SERIES_GAP

    def draw(self, canvas: Canvas, x: int, y: int, own_well: bool = True,
             series_tracks: tuple[int, ...] = ()) -> DrawnTransistor:
        """Series units left to right, the lower left corner of the first unit's Activ at (x, y)."""
        cell = self.unit_cell(canvas, own_well)
        activ = canvas.shapes_of(cell, "Activ.drawing")
        origin_x = min(b.left for b in activ)
        origin_y = min(b.bottom for b in activ)
        unit_width = max(b.right for b in activ) - origin_x
        height = self.finger_width
        strips = sorted(canvas.shapes_of(cell, "Metal1.drawing"), key=lambda b: b.left)
        gates = sorted(canvas.shapes_of(cell, "GatPoly.drawing"), key=lambda b: b.left)
        if len(strips) != self.fingers + 1 or len(gates) != self.fingers:
            raise RuntimeError(f"PCell {self.pcell} drew {len(strips)} strips and {len(gates)} gates "
                               f"for {self.fingers} fingers")

        units = []
        offsets = [(x + unit * (unit_width + SERIES_GAP) - origin_x, y - origin_y) for unit in range(self.series)]
        for dx, dy in offsets:
            canvas.place(cell, dx, dy)
            units.append(([s.moved(dx, dy) for s in strips], [g.moved(dx, dy) for g in gates]))

        # one implant over all series units
        implant = None
        if self.is_pmos:
            shapes = canvas.shapes_of(cell, "pSD.drawing")
            first = Box(min(b.left for b in shapes), min(b.bottom for b in shapes),
                        max(b.right for b in shapes), max(b.top for b in shapes))
            implant = first.moved(*offsets[0]).union(first.moved(*offsets[-1]))
            if self.series > 1:
                canvas.box("pSD.drawing", implant)

        # gate contacts and their strap, above the Activ that the PCell widens at the contacts of a narrow finger
        top = y + max(b.top for b in activ) - origin_y
        row = gate_row()
        pads = [self._gate_pad(canvas, gate, top, row) for _, placed in units for gate in placed]
        left, right = stretch(min(p.left for p in pads), max(p.right for p in pads),
                              area_rule("M1_d") / (row.strap_top - row.strap_bottom))
        strap = Box(left, top + row.strap_bottom, right, top + row.strap_top)
        canvas.box("Metal1.drawing", strap)

        # series units joined drain to source on Metal2, alternate joins on separate tracks
        if self.series > 1:
            series_tracks = series_tracks or tuple(tracks(height, self.series_track_count))
            if len(series_tracks) != self.series_track_count:
                raise ValueError(f"{self.series} series units need {self.series_track_count} tracks, "
                                 f"not {len(series_tracks)}")
            for unit in range(self.series - 1):
                track = series_tracks[unit % len(series_tracks)]
                self.strap(canvas, units[unit][0][1::2] + units[unit + 1][0][0::2], y + track)

        sources = tuple(units[0][0][0::2])
        drains = tuple(units[-1][0][1::2])
        every_strip = tuple(s for placed, _ in units for s in placed)
        activ_box = Box(x, y, x + self.width(canvas, own_well), top)
        extent = Box(min(activ_box.left, strap.left), y - rule("Gat_c"),
                     max(activ_box.right, strap.right), top + row.pad_top)
        return DrawnTransistor(activ_box, sources, drains, every_strip, tuple(pads), strap, extent, implant)

    def _gate_pad(self, canvas: Canvas, gate: Box, top: int, row: GateRow) -> Box:
        contact = rule("Cnt_a")
        enclosure = rule("Cnt_d")
        pitch = contact + rule("Cnt_b")

        # a short gate gets a wider head, raised clear of the source and drain contacts
        head_width = max(gate.width, contact + 2 * enclosure)
        head_left = gate.left - (head_width - gate.width) // 2
        head_left -= head_left % GRID
        head = Box(head_left, top + row.contact_bottom - enclosure, head_left + head_width, top + row.pad_top)
        stem = Box(gate.left, top, gate.right, top + row.pad_top)
        canvas.box("GatPoly.drawing", stem)
        canvas.box("GatPoly.drawing", head)

        count = 1 + (head.width - 2 * enclosure - contact) // pitch
        span = count * contact + (count - 1) * rule("Cnt_b")
        left = head.left + (head.width - span) // 2
        left -= left % GRID
        bottom = top + row.contact_bottom
        for index in range(count):
            cx = left + index * pitch
            canvas.box("Cont.drawing", Box(cx, bottom, cx + contact, bottom + contact))
        return stem.union(head)

    @staticmethod
    def strap(canvas: Canvas, strips: list[Box], y: int) -> Box:
        """A Metal2 strap at height y over the given Metal1 strips, with a via on each."""
        for strip in strips:
            via_pad(canvas, strip.center[0], y)
        return Strap.through("Metal2", True, y, [s.center[0] for s in strips], via_reach()).draw(canvas)


def via_reach() -> int:
    """How far Metal2 must run past a strip's centre to enclose its Via1."""
    return ViaStack("Metal1", "Metal2").reach


def via_pad(canvas: Canvas, x: int, y: int):
    """A Via1 on a Metal1 strip, with the strip widened to enclose it."""
    ViaStack("Metal1", "Metal2").draw(canvas, x, y, landing=True)


def via(canvas: Canvas, x: int, y: int):
    """A Via1 where both metals already enclose it."""
    ViaStack("Metal1", "Metal2").draw(canvas, x, y)
