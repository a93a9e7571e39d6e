from dataclasses import dataclass
from math import isqrt

from ..geometry import GRID, Box, centered
from ..kit import area_rule, rule
from ..views.gds import Canvas

METALS = ("Metal1", "Metal2", "Metal3", "Metal4", "Metal5")
STRAP_WIDTH = 300


def metal_level(layer: str) -> int:
    if layer not in METALS:
        raise ValueError(f"{layer!r} is not a routing metal; use one of {', '.join(METALS)}")
    return METALS.index(layer) + 1


def least_width(layer: str) -> int:
    return rule("M1_a") if metal_level(layer) == 1 else rule("Mn_a")


def least_area(layer: str) -> int:
    return area_rule("M1_d") if metal_level(layer) == 1 else area_rule("Mn_d")


def cut_size(level: int) -> int:
    return rule("V1_a") if level == 1 else rule("Vn_a")


def enclosure_below(level: int) -> tuple[int, int]:
    """Enclosure of Via(level) by the metal under it, on every side and on two opposite sides."""
    return (rule("V1_c"), rule("V1_c1")) if level == 1 else (rule("Vn_c"), rule("Vn_c1"))


def enclosure_above(level: int) -> tuple[int, int]:
    """Enclosure of Via(level) by the metal over it, on every side and on two opposite sides."""
    return rule("Mn_c"), rule("Mn_c1")


def stretch(left: int, right: int, length: float) -> tuple[int, int]:
    """A span on the grid around left to right, at least length long, for a metal's minimum area."""
    if right - left >= length:
        return left, right
    grow = -(-(length - (right - left)) // (2 * GRID)) * GRID
    return left - int(grow), right + int(grow)


@dataclass(frozen=True)
class ViaStack:
    bottom: str = "Metal1"
    top: str = "Metal2"

    def __post_init__(self):
        if metal_level(self.bottom) >= metal_level(self.top):
            raise ValueError(f"via stack from {self.bottom} to {self.top} does not go up")

    @property
    def levels(self) -> range:
        return range(metal_level(self.bottom), metal_level(self.top))

    @property
    def reach(self) -> int:
        """How far a metal line must run past the stack's centre to enclose its cut on two opposite sides."""
        return max(cut_size(level) // 2 + max(enclosure_below(level)[1], enclosure_above(level)[1])
                   for level in self.levels)

    def pad(self, level: int) -> int:
        """Side of the square pad on a metal between two cuts, which also meets the metal's minimum area."""
        least = max(cut_size(level - 1) + 2 * enclosure_above(level - 1)[1],
                    cut_size(level) + 2 * enclosure_below(level)[1],
                    isqrt(least_area(METALS[level - 1]) - 1) + 1)
        return -(-least // (2 * GRID)) * 2 * GRID

    def draw(self, canvas: Canvas, x: int, y: int, landing: bool = False):
        """Cuts centred at (x, y), a pad on each metal in between, and with landing a pad on the bottom metal."""
        x -= x % GRID
        y -= y % GRID
        for level in self.levels:
            size = cut_size(level)
            canvas.box(f"Via{level}.drawing", centered(x, y, size, size))
        for level in self.levels[1:]:
            side = self.pad(level)
            canvas.box(f"{METALS[level - 1]}.drawing", centered(x, y, side, side))

        # a landing pad is long across the strip it sits on, so that its wide enclosure lies along the strip
        if landing:
            level = self.levels[0]
            size = cut_size(level)
            narrow, wide = enclosure_below(level)
            canvas.box(f"{self.bottom}.drawing", centered(x, y, size + 2 * narrow, size + 2 * wide))


@dataclass(frozen=True)
class Strap:
    layer: str
    horizontal: bool
    at: int
    low: int
    high: int
    width: int = STRAP_WIDTH

    def __post_init__(self):
        metal_level(self.layer)
        for name in ("at", "low", "high", "width"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool):
                raise TypeError(f"strap {name} {value!r} is not an integer of nanometres")
        if self.width < least_width(self.layer):
            raise ValueError(f"strap width {self.width} nm is under the {self.layer} minimum of "
                             f"{least_width(self.layer)} nm")
        if self.width % (2 * GRID) or self.at % GRID or self.low % GRID or self.high % GRID:
            raise ValueError(f"strap on {self.layer} at {self.at} from {self.low} to {self.high}, "
                             f"{self.width} nm wide, has an edge off the {GRID} nm grid")
        if self.high <= self.low:
            raise ValueError(f"strap on {self.layer} runs from {self.low} to {self.high}, which is empty")

    @classmethod
    def through(cls, layer: str, horizontal: bool, at: int, places: list[int], reach: int,
                width: int = STRAP_WIDTH) -> "Strap":
        """A strap through every place, past the outermost by reach, and long enough for the metal's minimum area."""
        low, high = stretch(min(places) - reach, max(places) + reach, least_area(layer) / width)
        return cls(layer, horizontal, at, low, high, width)

    @property
    def box(self) -> Box:
        half = self.width // 2
        if self.horizontal:
            return Box(self.low, self.at - half, self.high, self.at + half)
        return Box(self.at - half, self.low, self.at + half, self.high)

    def draw(self, canvas: Canvas) -> Box:
        canvas.box(f"{self.layer}.drawing", self.box)
        return self.box
