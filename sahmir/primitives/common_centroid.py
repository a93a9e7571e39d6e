from dataclasses import dataclass
from fractions import Fraction
from string import ascii_uppercase

from ..geometry import GRID, Box, bounding
from ..kit import rule
from ..views.gds import Canvas, Pin
from .guard_ring import GuardRing
from .group import DeviceGroup, DrawnGroup
from .matched_pair import UNIT_GAP
from .transistor import FIRST_TRACK, RING_CLEARANCE, TRACK_PITCH_MIN, gate_row, tracks
from .wiring import STRAP_WIDTH, Strap, ViaStack

DUMMY = "."


@dataclass(frozen=True)
class CommonCentroid(DeviceGroup):
    units: int | tuple[int, ...] = 2
    rows: int = 2
    pattern: tuple[str, ...] = ()
    dummies: bool = True
    track_pitch: int = TRACK_PITCH_MIN
    short_tracks: bool = False

    def __post_init__(self):
        self.check_nets()
        if len(self.names) > len(ascii_uppercase):
            raise ValueError(f"{len(self.names)} devices are more than the {len(ascii_uppercase)} pattern letters")

        counts = self.counts
        for value in (self.rows, *counts):
            if not isinstance(value, int) or isinstance(value, bool):
                raise TypeError(f"{value!r} is not an integer count")
        if self.rows < 1 or min(counts) < 1:
            raise ValueError(f"rows {self.rows} and units {counts} must be at least 1")
        if sum(counts) % self.rows and not self.pattern:
            raise ValueError(f"{sum(counts)} units do not fill {self.rows} equal rows")

        if self.pattern:
            pattern = tuple(self.pattern)
            self._check(pattern)
        else:
            pattern = centroid_pattern(counts, self.rows)
        object.__setattr__(self, "pattern", pattern)

        joins = self.device.series_track_count
        if joins:
            tracks(self.device.finger_width, joins)
        if not isinstance(self.track_pitch, int) or isinstance(self.track_pitch, bool):
            raise TypeError(f"track pitch {self.track_pitch!r} is not an integer of nanometres")
        if self.track_pitch < TRACK_PITCH_MIN or self.track_pitch % GRID:
            raise ValueError(f"track pitch {self.track_pitch} nm is under {TRACK_PITCH_MIN} nm or off the "
                             f"{GRID} nm grid")

    @property
    def counts(self) -> tuple[int, ...]:
        if isinstance(self.units, tuple):
            if len(self.units) != len(self.names):
                raise ValueError(f"units {self.units!r} do not give one count per device")
            return self.units
        return (self.units,) * len(self.names)

    def _check(self, pattern: tuple[str, ...]):
        letters = ascii_uppercase[:len(self.names)]
        if len(pattern) != self.rows:
            raise ValueError(f"pattern has {len(pattern)} rows, not {self.rows}")
        if len({len(row) for row in pattern}) != 1:
            raise ValueError(f"pattern rows {pattern!r} differ in length")
        stray = set("".join(pattern)) - set(letters) - {DUMMY}
        if stray:
            raise ValueError(f"pattern holds {''.join(sorted(stray))}, not only the letters {letters} and "
                             f"{DUMMY} for a dummy")
        for row in pattern:
            inner = row.strip(DUMMY)
            if DUMMY in inner or not inner:
                raise ValueError(f"pattern row {row!r} has a dummy between devices or no device; a dummy in the "
                                 f"pattern must sit at a row end, where it can be tied to the ring")
        for letter, count in zip(letters, self.counts):
            found = "".join(pattern).count(letter)
            if found != count:
                raise ValueError(f"pattern holds {found} units of {letter}, not {count}")
        centre = (Fraction(len(pattern) - 1, 2), Fraction(len(pattern[0]) - 1, 2))
        for letter in letters:
            if centroid(pattern, letter) != centre:
                row, column = centroid(pattern, letter)
                raise ValueError(f"pattern {pattern!r} is not common-centroid: {letter} sits at row {row}, "
                                 f"column {column}, and the centre is at row {centre[0]}, column {centre[1]}")

    @property
    def grid(self) -> tuple[str, ...]:
        """The rows from top to bottom with the dummy ring, a dot for a dummy."""
        if not self.dummies:
            return self.pattern
        edge = DUMMY * (len(self.pattern[0]) + 2)
        return (edge, *(DUMMY + row + DUMMY for row in self.pattern), edge)

    def spice_lines(self) -> list[str]:
        lines = []
        counts = [0] * len(self.names)
        for row_index, row in enumerate(self.grid):
            for column, letter in enumerate(row):
                if letter == DUMMY:
                    lines += self.unit_lines(f"Xdummy_{row_index}_{column}", None)
                    continue
                index = ascii_uppercase.index(letter)
                counts[index] += 1
                lines += self.unit_lines(f"X{self.names[index]}_{counts[index]}", index)
        return lines

    def draw(self, canvas: Canvas) -> DrawnGroup:
        device = self.device
        grid = self.grid
        height = device.unit_height(canvas, own_well=False)
        unit_width = device.width(canvas, own_well=False)
        pitch = unit_width + UNIT_GAP
        nets = (self.source, *self.drains)
        joins = device.series_track_count
        series_tracks = tuple(tracks(device.finger_width, joins)) if joins else ()
        active = [any(letter != DUMMY for letter in row) for row in grid]
        bottoms = self._row_bottoms(grid, active, height, len(nets), self.track_pitch)

        units = []
        for row, bottom in zip(grid, bottoms):
            units.append(tuple(device.draw(canvas, column * pitch, bottom, own_well=False,
                                           series_tracks=series_tracks) for column in range(len(row))))

        # one implant over the array, so that no narrow gap opens between units
        if device.is_pmos:
            canvas.box("pSD.drawing", bounding(unit.implant for placed in units for unit in placed))

        # metal3 columns over the outermost units, one per net on each side, mirrored
        order = (self.gate, *nets)
        left_centre = unit_width // 2
        right_centre = (len(grid[0]) - 1) * pitch + unit_width // 2
        left = column_places(left_centre, len(order))
        right = column_places(right_centre, len(order))[::-1]
        columns = {net: (x_left, x_right) for net, x_left, x_right in zip(order, left, right)}
        reach = ViaStack("Metal2", "Metal3").reach
        track_low, track_high = min(left) - reach, max(right) + reach

        # strips that each channel track serves, row by row
        served = []
        for row, bottom, placed, has_active in zip(grid, bottoms, units, active):
            if not has_active:
                served.append(None)
                continue
            strips = {net: [] for net in nets}
            for letter, unit in zip(row, placed):
                if letter == DUMMY:
                    continue
                drain = 1 + ascii_uppercase.index(letter)
                for found, index in ((unit.sources, 0), (unit.drains, drain)):
                    y = bottom - FIRST_TRACK - index * self.track_pitch
                    for strip in found:
                        canvas.box("Metal1.drawing", Box(strip.left, y, strip.right, strip.bottom))
                        ViaStack("Metal1", "Metal2").draw(canvas, strip.center[0], y, landing=True)
                    strips[nets[index]] += [strip.center[0] for strip in found]
            served.append(strips)

        # the side of the array whose column each drain track runs to, the nearer over all rows when tracks are
        # short, and both sides otherwise
        sides = {net: (True, True) for net in order}
        if self.short_tracks:
            for net in self.drains:
                rows = [strips[net] for strips in served if strips and strips[net]]
                left_run = sum(max(xs) - track_low for xs in rows)
                right_run = sum(track_high - min(xs) for xs in rows)
                sides[net] = (left_run <= right_run, left_run > right_run)

        # channel tracks under each row with active units, and the gate track over its strap
        track_rows = {net: ([], []) for net in order}
        for row, bottom, placed, strips in zip(grid, bottoms, units, served):
            if strips is None:
                continue
            for index, net in enumerate(nets):
                y = bottom - FIRST_TRACK - index * self.track_pitch
                low, high = track_low, track_high
                if self.short_tracks and net in self.drains:
                    if not strips[net]:
                        continue
                    on_left, on_right = sides[net]
                    low = low if on_left else min(strips[net]) - reach
                    high = high if on_right else max(strips[net]) + reach
                Strap.through("Metal2", True, y, [low + reach, high - reach], reach).draw(canvas)
                for side, used in enumerate(sides[net]):
                    if used:
                        track_rows[net][side].append(y)

            gates = [unit for letter, unit in zip(row, placed) if letter != DUMMY]
            strap = bounding(unit.gate_strap for unit in gates)
            canvas.box("Metal1.drawing", strap)
            y = strap.center[1]
            for unit in gates:
                for pad in unit.gate_pads:
                    ViaStack("Metal1", "Metal2").draw(canvas, pad.center[0], y)
            Strap("Metal2", True, y, track_low, track_high).draw(canvas)
            for side in (0, 1):
                track_rows[self.gate][side].append(y)

        # the pin on the first side that a net's tracks reach, and the other side's column as a tap
        pins = []
        taps = []
        column_reach = ViaStack("Metal2", "Metal3").reach
        for net in dict.fromkeys(order):
            found = []
            for side, x in enumerate(columns[net]):
                places = track_rows[net][side]
                if not places:
                    continue
                for y in places:
                    ViaStack("Metal2", "Metal3").draw(canvas, x, y)
                found.append(Pin(net, "Metal3", Strap.through("Metal3", False, x, places, column_reach).box))
            pins.append(found[0])
            for tap in found[1:]:
                canvas.box("Metal3.drawing", tap.box)
                taps.append(tap)

        extent = bounding(unit.extent for placed in units for unit in placed)
        ring = GuardRing(device.tap, self.bulk, extent.enlarged(RING_CLEARANCE))

        # dummies tied to the bulk ring, a whole dummy row from side to side
        for row, placed in zip(grid, units):
            if all(letter == DUMMY for letter in row):
                placed[0].tie(canvas, ring.inner.left, ring.inner.right)
                for unit in placed[1:]:
                    unit.tie(canvas)
                continue
            self.tie_row_ends(canvas, [letter == DUMMY for letter in row], placed, ring)

        pins.append(ring.draw(canvas))
        return DrawnGroup(tuple(units), ring, tuple(pins), ring.extent, tuple(taps))

    @staticmethod
    def _row_bottoms(grid, active, height: int, track_count: int, pitch: int) -> list[int]:
        """The bottom of Activ in each row, top row first, the bottom row at zero."""
        row = gate_row()
        gate_top = max(row.pad_top, (row.strap_bottom + row.strap_top) // 2 + STRAP_WIDTH // 2)
        space = pitch - STRAP_WIDTH
        channel = FIRST_TRACK + (track_count - 1) * pitch + STRAP_WIDTH // 2

        # a row without tracks only keeps its gate endcaps clear of the gate heads below
        endcap = rule("Gat_c") + rule("Gat_b")

        bottoms = [0] * len(grid)
        for index in range(len(grid) - 2, -1, -1):
            gap = space + channel if active[index] else endcap
            bottoms[index] = bottoms[index + 1] + height + gate_top + gap
        return bottoms


def column_places(centre: int, count: int) -> list[int]:
    """Centres of count metal columns at the track pitch, spread about centre."""
    first = centre - (count - 1) * TRACK_PITCH_MIN // 2
    first -= first % GRID
    return [first + index * TRACK_PITCH_MIN for index in range(count)]


def centroid(pattern: tuple[str, ...], letter: str) -> tuple[Fraction, Fraction] | None:
    places = [(row, column) for row, text in enumerate(pattern) for column, value in enumerate(text)
              if value == letter]
    if not places:
        return None
    return (Fraction(sum(r for r, _ in places), len(places)), Fraction(sum(c for _, c in places), len(places)))


def centroid_pattern(counts: tuple[int, ...], rows: int) -> tuple[str, ...]:
    """A point-symmetric pattern: pairs of units dealt in turn over the first half, each row turned, then mirrored."""
    total = sum(counts)
    if total % rows:
        raise ValueError(f"{total} units do not fill {rows} equal rows")
    columns = total // rows
    odd = [index for index, count in enumerate(counts) if count % 2]
    centre = rows % 2 == 1 and columns % 2 == 1
    if len(odd) > (1 if centre else 0):
        letters = "".join(ascii_uppercase[index] for index in odd)
        where = "one centre place" if centre else "no centre place"
        raise ValueError(f"units {counts} cannot be placed symmetrically in {rows} rows of {columns}: "
                         f"{letters} have odd counts and the array has {where}")

    remaining = [count // 2 for count in counts]
    dealt = []
    while any(remaining):
        for index, left in enumerate(remaining):
            if left:
                dealt.append(index)
                remaining[index] -= 1

    # the first half is every place whose mirror comes later in row order
    cells = [[None] * columns for _ in range(rows)]
    half = [(r, c) for r in range(rows) for c in range(columns) if r * columns + c < total - 1 - (r * columns + c)]
    turn = max(len(counts) // 2, 1)
    start = 0
    for r in range(rows):
        places = [(rr, c) for rr, c in half if rr == r]
        if not places:
            continue
        chunk = dealt[start:start + len(places)]
        start += len(places)
        shift = (r * turn) % len(chunk)
        chunk = chunk[shift:] + chunk[:shift]
        for (rr, c), index in zip(places, chunk):
            cells[rr][c] = index
            cells[rows - 1 - rr][columns - 1 - c] = index
    if odd:
        cells[rows // 2][columns // 2] = odd[0]
    return tuple("".join(ascii_uppercase[index] for index in row) for row in cells)
