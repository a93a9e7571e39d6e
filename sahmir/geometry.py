import re
from dataclasses import dataclass
from decimal import Decimal, InvalidOperation

GRID = 5


def on_grid(value: int) -> bool:
    return value % GRID == 0


def um(value) -> int:
    """Micrometres to integer nanometres, refusing values off the 5 nm grid."""
    text = str(value)
    if isinstance(value, bool) or not re.fullmatch(r"[-+]?(\d+\.?\d*|\.\d+)([eE][-+]?\d+)?", text):
        raise ValueError(f"{value!r} is not a length in micrometres")
    try:
        nanometres = Decimal(text) * 1000
    except InvalidOperation:
        raise ValueError(f"{value!r} is not a length in micrometres") from None
    if not nanometres.is_finite() or nanometres != nanometres.to_integral_value():
        raise ValueError(f"{value} um is not a whole number of nanometres")
    result = int(nanometres)
    if not on_grid(result):
        raise ValueError(f"{value} um is off the {GRID} nm grid")
    return result


def nm_to_um(value: int) -> str:
    """A length in nanometres written in micrometres, as SPICE and LEF take it."""
    return f"{Decimal(value) / 1000:f}".rstrip("0").rstrip(".") if value % 1000 else str(value // 1000)


@dataclass(frozen=True)
class Box:
    left: int
    bottom: int
    right: int
    top: int

    def __post_init__(self):
        for name in ("left", "bottom", "right", "top"):
            value = getattr(self, name)
            if not isinstance(value, int) or isinstance(value, bool):
                raise TypeError(f"box {name} {getattr(self, name)!r} is not an integer of nanometres")
        if self.right < self.left or self.top < self.bottom:
            raise ValueError(f"box {self} has a negative size")

    @property
    def width(self) -> int:
        return self.right - self.left

    @property
    def height(self) -> int:
        return self.top - self.bottom

    @property
    def center(self) -> tuple[int, int]:
        return (self.left + self.right) // 2, (self.bottom + self.top) // 2

    def moved(self, dx: int, dy: int) -> "Box":
        return Box(self.left + dx, self.bottom + dy, self.right + dx, self.top + dy)

    def enlarged(self, dx: int, dy: int | None = None) -> "Box":
        dy = dx if dy is None else dy
        return Box(self.left - dx, self.bottom - dy, self.right + dx, self.top + dy)

    def union(self, other: "Box") -> "Box":
        return Box(min(self.left, other.left), min(self.bottom, other.bottom),
                   max(self.right, other.right), max(self.top, other.top))

    def contains(self, other: "Box") -> bool:
        return (self.left <= other.left and self.bottom <= other.bottom
                and self.right >= other.right and self.top >= other.top)

    def on_grid(self) -> bool:
        return all(on_grid(v) for v in (self.left, self.bottom, self.right, self.top))


def bounding(boxes) -> Box:
    """The smallest box around all the given boxes."""
    boxes = list(boxes)
    if not boxes:
        raise ValueError("no box to bound")
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def centered(x: int, y: int, width: int, height: int) -> Box:
    return Box(x - width // 2, y - height // 2, x - width // 2 + width, y - height // 2 + height)
