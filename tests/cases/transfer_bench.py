def cell(output: str) -> str:
    """A bdrc stand-in that draws Iin from VDD through vin, 0.1 V above IIN, and drives IOUT with the given lines."""
    return f""".subckt bdrc VDD VSS IIN IOUT IBIAS EN
vin VDD IIN 0.1
rbias IBIAS VSS 1meg
{output}
.ends bdrc
"""


def linear(gain: float, offset_ua: float = 0) -> str:
    """Iout of the gain times Iin, plus an offset."""
    return f"bout VDD IOUT i = {gain:.12g} * i(vin) + {offset_ua:.12g}u"


def vertices(*points: tuple[float, float]) -> str:
    """Iout off from Iin by a percentage that runs straight between (uA, %) vertices."""
    pairs = ", ".join(f"{ua:g}u, {pct:g}" for ua, pct in points)
    return f"bout VDD IOUT i = i(vin) * (1 + pwl(i(vin), {pairs}) / 100)"


# Iout of Iin, with a missing model beside it
UNKNOWN_MODEL = f"{linear(1)}\nm1 IOUT VDD VDD VDD nosuchmodel w=1u l=1u"

# Iout of Iin up to 9 uA, then acos(2), which is not a number and stops the sweep
GARBLED = "bout VDD IOUT i = i(vin) > 9u ? acos(2) : i(vin)"
