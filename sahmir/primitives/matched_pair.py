from dataclasses import dataclass
from fractions import Fraction

from ..geometry import Box, bounding
from ..views.gds import Canvas, Pin
from .guard_ring import GuardRing
from .group import DeviceGroup, DrawnGroup
from .transistor import FIRST_TRACK, RING_CLEARANCE, TRACK_PITCH_MIN, tracks, via, via_pad, via_reach
from .wiring import STRAP_WIDTH

UNIT_GAP = 400


@dataclass(frozen=True)
class DeviceRow(DeviceGroup):
    """Devices of one size in one row, their tracks over the channel and a dummy at each end."""

    pattern: str = "A"
    dummies: bool = True

    @property
    def row(self) -> str:
        """The row from left to right, D for a dummy."""
        return f"D{self.pattern}D" if self.dummies else self.pattern

    @property
    def letters(self) -> str:
        return "AB"[:len(self.names)]

    @property
    def track_count(self) -> int:
        return 1 + len(self.names) + self.device.series_track_count

    def device_of(self, letter: str) -> int:
        return self.letters.index(letter)

    def spice_lines(self) -> list[str]:
        lines = []
        counts = {letter: 0 for letter in self.letters + "D"}
        for letter in self.row:
            counts[letter] += 1
            if letter == "D":
                lines += self.unit_lines(f"Xdummy_{('left', 'right')[counts[letter] - 1]}", None)
            else:
                index = self.device_of(letter)
                lines += self.unit_lines(f"X{self.names[index]}_{counts[letter]}", index)
        return lines

    def draw(self, canvas: Canvas) -> DrawnGroup:
        device = self.device
        pitch = device.width(canvas, own_well=False) + UNIT_GAP
        joins = device.series_track_count
        if self.over_channel:
            heights = tracks(device.finger_width, self.track_count)
        else:
            # a finger too narrow for the tracks has them under the row, each strip run down to its own
            heights = [-FIRST_TRACK - index * TRACK_PITCH_MIN for index in range(self.track_count)]
        series_tracks = tuple(heights[1:1 + joins])
        source_track, drain_tracks = heights[0], heights[1 + joins:1 + joins + len(self.names)]

        drawn = []
        for index, letter in enumerate(self.row):
            drawn.append(device.draw(canvas, index * pitch, 0, own_well=False, series_tracks=series_tracks))

        # one implant over the row, so that no narrow gap opens between units
        if device.is_pmos:
            canvas.box("pSD.drawing", bounding(unit.implant for unit in drawn))

        active = [(letter, unit) for letter, unit in zip(self.row, drawn) if letter != "D"]
        extent = bounding(unit.extent for unit in drawn)
        if not self.over_channel:
            low = min(heights) - STRAP_WIDTH // 2
            extent = extent.union(Box(extent.left, low, extent.right, extent.bottom))
        ring = GuardRing(device.tap, self.bulk, extent.enlarged(RING_CLEARANCE))

        # source and drain tracks over the channel
        pins = []
        reach = via_reach()
        strips = [s for _, u in active for s in u.all_strips]
        left = min(s.center[0] for s in strips) - reach
        right = max(s.center[0] for s in strips) + reach
        for y, net, owned in self._track_plan(active, source_track, drain_tracks):
            for strip in owned:
                if not self.over_channel:
                    canvas.box("Metal1.drawing", Box(strip.left, y, strip.right, strip.bottom))
                via_pad(canvas, strip.center[0], y)
            pins.append(Pin(net, "Metal2", Box(left, y - STRAP_WIDTH // 2, right, y + STRAP_WIDTH // 2)))

        # gate strap over the active units
        strap = bounding(unit.gate_strap for _, unit in active)
        canvas.box("Metal1.drawing", strap)
        for _, unit in active:
            for pad in unit.gate_pads:
                via(canvas, pad.center[0], strap.center[1])
        pins.append(Pin(self.gate, "Metal2", strap))

        # dummies tied to the bulk ring
        self.tie_row_ends(canvas, [letter == "D" for letter in self.row], tuple(drawn), ring)

        pins.append(ring.draw(canvas))
        return DrawnGroup(tuple(drawn), ring, tuple(pins), ring.extent)

    @property
    def over_channel(self) -> bool:
        """Whether the source and drain tracks fit over the channel, which series joins always need."""
        try:
            tracks(self.device.finger_width, self.track_count)
        except ValueError:
            if self.device.series_track_count:
                raise
            return False
        return True

    def _track_plan(self, active, source_track, drain_tracks):
        sources = [s for _, u in active for s in u.sources]
        plan = [(source_track, self.source, sources)]
        for index, letter in enumerate(self.letters):
            drains = [s for l, u in active if l == letter for s in u.drains]
            plan.append((drain_tracks[index], self.drains[index], drains))
        return plan


@dataclass(frozen=True)
class FlankedDevice(DeviceRow):
    """One device with a dummy of its own size at each end, inside the ring of its bulk."""

    def __post_init__(self):
        if len(self.names) != 1:
            raise ValueError(f"names {self.names!r} are not one device name")
        self.check_nets()
        if self.pattern != "A":
            raise ValueError(f"pattern {self.pattern!r} is not the one unit A")
        self.over_channel


@dataclass(frozen=True)
class MatchedPair(DeviceRow):
    units: int = 2
    pattern: str = "ABBA"

    def __post_init__(self):
        if len(self.names) != 2 or len(set(self.names)) != 2:
            raise ValueError(f"names {self.names!r} are not two distinct device names")
        self.check_nets()
        if not isinstance(self.units, int) or isinstance(self.units, bool):
            raise TypeError(f"units {self.units!r} is not an integer")
        if self.units < 2:
            raise ValueError(f"units {self.units} is under 2, the fewest that can share a centroid in a row")
        if set(self.pattern) - {"A", "B"}:
            raise ValueError(f"pattern {self.pattern!r} holds letters other than A and B")
        for letter in "AB":
            if self.pattern.count(letter) != self.units:
                raise ValueError(f"pattern {self.pattern!r} holds {self.pattern.count(letter)} units of "
                                 f"{letter}, not {self.units}")
        if centroid(self.pattern, "A") != centroid(self.pattern, "B"):
            raise ValueError(f"pattern {self.pattern!r} is not common-centroid: A sits at "
                             f"{centroid(self.pattern, 'A')} and B at {centroid(self.pattern, 'B')}")
        tracks(self.device.finger_width, self.track_count)


def centroid(pattern: str, letter: str):
    places = [index for index, value in enumerate(pattern) if value == letter]
    return Fraction(sum(places), len(places)) if places else None
