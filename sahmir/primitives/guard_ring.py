from dataclasses import dataclass

from ..geometry import GRID, Box
from ..kit import rule
from ..views.cell import Cell, finish
from ..views.gds import Canvas, Pin


@dataclass(frozen=True)
class GuardRing:
    kind: str
    net: str
    inner: Box
    width: int = 400

    def __post_init__(self):
        if self.kind not in ("ptap", "ntap"):
            raise ValueError(f"guard ring kind {self.kind!r} is neither ptap nor ntap")
        if not self.net:
            raise ValueError("guard ring net is empty")
        if not isinstance(self.width, int) or isinstance(self.width, bool):
            raise TypeError(f"guard ring width {self.width!r} is not an integer of nanometres")
        if self.width % GRID:
            raise ValueError(f"guard ring width {self.width} nm is off the {GRID} nm grid")
        if not self.inner.on_grid():
            raise ValueError(f"guard ring inner box {self.inner} is off the {GRID} nm grid")

        # a ring narrower than one contact plus its enclosure leaves a gap in Activ
        least = rule("Cnt_a") + 2 * rule("Cnt_c")
        if self.width < least:
            raise ValueError(f"guard ring width {self.width} nm is under {least} nm, one contact and its enclosure")

    @property
    def outer(self) -> Box:
        return self.inner.enlarged(self.width)

    @property
    def well(self) -> Box:
        """The NWell that an ntap ring needs around itself."""
        return self.outer.enlarged(rule("NW_e"))

    @property
    def extent(self) -> Box:
        """Everything the ring draws, its well included."""
        return self.well if self.kind == "ntap" else self.outer

    def sides(self) -> list[Box]:
        inner, outer = self.inner, self.outer
        return [
            Box(outer.left, outer.bottom, outer.right, inner.bottom),
            Box(outer.left, inner.top, outer.right, outer.top),
            Box(outer.left, inner.bottom, inner.left, inner.top),
            Box(inner.right, inner.bottom, outer.right, inner.top),
        ]

    def cell(self, name: str) -> Cell:
        """The ring alone, whose one port is its net."""
        canvas = Canvas(name)
        return finish(canvas, (self.net,), [], [self.draw(canvas)])

    def draw(self, canvas: Canvas) -> Pin:
        for side in self.sides():
            canvas.box("Activ.drawing", side)
            canvas.box("Metal1.drawing", side)
        if self.kind == "ptap":
            implant = rule("pSD_c1")
            for side in self.sides():
                canvas.box("pSD.drawing", side.enlarged(implant))
        else:
            canvas.box("NWell.drawing", self.well)
        for side in self.sides():
            self._contacts(canvas, side)
        return Pin(self.net, "Metal1", self.sides()[0])

    def _contacts(self, canvas: Canvas, side: Box):
        contact = rule("Cnt_a")
        pitch = contact + rule("Cnt_b")
        enclosure = rule("Cnt_c")
        horizontal = side.width >= side.height
        length = side.width if horizontal else side.height
        count = 1 + (length - 2 * enclosure - contact) // pitch
        if count < 1:
            return
        span = count * contact + (count - 1) * rule("Cnt_b")
        start = (side.left if horizontal else side.bottom) + (length - span) // 2
        start -= start % GRID
        across = (side.bottom + side.top) // 2 if horizontal else (side.left + side.right) // 2
        across -= across % GRID
        low = across - contact // 2
        for index in range(count):
            along = start + index * pitch
            if horizontal:
                canvas.box("Cont.drawing", Box(along, low, along + contact, low + contact))
            else:
                canvas.box("Cont.drawing", Box(low, along, low + contact, along + contact))
