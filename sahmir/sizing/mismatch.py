import math
import re
from dataclasses import dataclass

from ..kit import models_dir
from ..primitives import Transistor

FIELDS = ("delvto", "factuo", "dw", "dl")


@dataclass(frozen=True)
class Mismatch:
    """One sigma of the kit's mismatch for one device kind, as its statistical models apply it."""

    threshold: float
    current_factor: float
    width: float
    length: float

    def unit_sigma(self, device: Transistor, gm_over_id: float) -> float:
        """Relative sigma of the drain current of one device at a given gm over id."""
        area = device.w * device.l * 1e-6
        threshold = self.threshold / math.sqrt(area) * gm_over_id
        factor = self.current_factor / math.sqrt(area)
        width = self.width / (device.w * 1e-9)
        length = self.length / (device.l * 1e-9)
        return math.sqrt(threshold ** 2 + factor ** 2 + width ** 2 + length ** 2)

    def threshold_sigma(self, device: Transistor) -> float:
        return self.threshold / math.sqrt(device.w * device.l * 1e-6)

    def factor_sigma(self, device: Transistor) -> float:
        return self.current_factor / math.sqrt(device.w * device.l * 1e-6)


def parse(text: str) -> dict[str, Mismatch]:
    """The lv mismatch parameters of the kit's statistical library, by device kind."""
    values = {}
    for kind, field, number in re.findall(r"(?im)^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+?)_mm\s*=\s*(\S+)", text):
        try:
            values[(kind.lower(), field.lower())] = float(number)
        except ValueError:
            raise ValueError(f"mismatch parameter {kind}_{field} is {number!r}, not a number") from None
    found = {}
    for kind in ("nmos", "pmos"):
        missing = [field for field in FIELDS if (kind, field) not in values]
        if missing:
            raise ValueError(f"the mismatch library lacks {', '.join(missing)} for lv {kind}")
        found[f"lv_{kind}"] = Mismatch(*(values[(kind, field)] for field in FIELDS))
    return found


def kit_mismatch() -> dict[str, Mismatch]:
    path = models_dir() / "sg13g2_moslv_mismatch.lib"
    if not path.is_file():
        raise ValueError(f"the kit's mismatch library {path} is missing")
    return parse(path.read_text())
