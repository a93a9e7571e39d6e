# EN crosses VDD/2 at 100.5 ns in the enable bench
ENABLE_NS = 100.5


def cell(output: str = "", well: str = "rin VDD IIN 10k") -> str:
    """A bdrc stand-in that drives IOUT with the given lines and holds IIN below VDD by the well line."""
    return f""".subckt bdrc VDD VSS IIN IOUT IBIAS EN
{well}
rbias IBIAS VSS 1meg
{output}
.ends bdrc
"""


def exponential(tau_ns: float) -> str:
    """Iout that rises from the EN crossing towards 10 uA with the given time constant."""
    return f"bout VDD IOUT i = 10u * (1 - exp(-max(time - {ENABLE_NS:g}n, 0) / {tau_ns:g}n))"


TAIL_TAU_NS = 5000


def tail(share: float) -> str:
    """Iout that rises from the EN crossing with 20 ns, held above 10 uA by a share that fades over 5 us."""
    since = f"max(time - {ENABLE_NS:g}n, 0)"
    return (f"bout VDD IOUT i = 10u * (1 - exp(-{since} / 20n)) * (1 + {share:g} * exp(-{since} / "
            f"{TAIL_TAU_NS:g}n))")


def pwl(*vertices: tuple[float, float]) -> str:
    """Iout through (ns, uA) vertices, held at the last one to the end of the run."""
    points = " ".join(f"{ns:g}n {ua:.12g}u" for ns, ua in vertices)
    return f"iout VDD IOUT pwl({points})"


# off until the EN crossing, then a ramp that enters the 1% band at 199.5 ns and ends at 10 uA
RAMP = ((0, 0), (ENABLE_NS, 0), (ENABLE_NS + 100, 10))


def bump(height: float) -> str:
    """The ramp, then a triangle from 500 ns to 540 ns that peaks at the given fraction above 10 uA."""
    return pwl(*RAMP, (500, 10), (520, 10 * (1 + height)), (540, 10))


# the ramp, then 2% above the band's middle at 600 ns and 2% below it at 1020 ns, back inside at 1030 ns
TWICE = pwl(*RAMP, (580, 10), (600, 10.2), (620, 10), (1000, 10), (1020, 9.8), (1040, 10))

# the ramp, then back to nothing from 2900 ns to 2950 ns
ENDS_AT_ZERO = pwl(*RAMP, (2900, 10), (2950, 0))


def garbled(expression: str) -> str:
    """The ramp, with the given current added to Iout from 2950 ns on."""
    return f"{pwl(*RAMP)}\nbgarble VDD IOUT i = time > 2950n ? {expression} : 0"


# a mirror that never turns on, only a leakage that steps from 1 pA to 2 pA after the EN crossing
LEAKAGE = f"bout VDD IOUT i = 1p + 1p * (1 - exp(-max(time - {ENABLE_NS:g}n, 0) / 20n))"


def well(peak: float) -> str:
    """VDD - V(IIN) at 0.3 V in power-down, a spike to the peak on the EN edge, then 0.1 V."""
    return f"vwell VDD IIN pwl(0 0.3 100n 0.3 101n {peak:g} 102n 0.1)"


def powerdown(supply: str, output: str) -> str:
    """A bdrc stand-in with a resistor from VDD to VSS and one from VDD to IOUT."""
    return f""".subckt bdrc VDD VSS IIN IOUT IBIAS EN
rsupply VDD VSS {supply}
routput VDD IOUT {output}
rin VDD IIN 10k
rbias IBIAS VSS 1meg
.ends bdrc
"""
