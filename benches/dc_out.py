#!/usr/bin/env python3
import os
import sys
from pathlib import Path

# the package of this tree comes first, so a planted copy is measured with its own code
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sahmir import measure, ngspice  # noqa: E402
from sahmir.sizing.bdrc import SIGNAL_WELLS  # noqa: E402

CELL = "bdrc"
IIN = 10e-6
IBIAS = 1e-6
VOUT = 0.6

# the operating point and the sweep of one circuit converge within a few parts per million of each other, while a
# second state of the loop lies far outside this bound
SAME_POINT = 1e-4

# a farad at 1 Hz holds node A for small signals and leaves every DC value as it was
HOLD = "cbench_hold"

# the first point of a sweep runs under the sweep's iteration limit, 50 by default, which left one extracted sample
# at ff_cold to a transient operating point where the bare operating point converged
SWEEP_ITERATIONS = 500

# dynamic gmin stepping lowers gmin by up to 10 times a step by default, which left the bare operating point of one
# extracted sample at ss_cold to a transient one that disagreed with the sweep at 0.6 V, where a divisor of 3 converged
GMIN_DIVISOR = 3

# the halves of the sweep, above and below 0.6 V
UPPER = "sweep_upper.txt"
LOWER = "sweep_lower.txt"


def wiring(ibias: float = IBIAS, output: str = f"dc {VOUT} ac 1") -> str:
    return f"""* supplies
vdd vdd 0 {{vdd}}
vss vss 0 0
ven en 0 {{vdd}}
vbias vbias_supply 0 {{vdd}}

* stimulus
iin iin 0 {IIN}
ibias vbias_supply ibias {ibias:g}
vout iout 0 {output}

* device under test
xdut vdd vss iin iout ibias en {CELL}
"""


WIRING = wiring()


def deck(header: Path, netlist: Path, devices: dict[str, str], ibias: float = IBIAS) -> str:
    wells = "\n".join(f"print {measure.vector_name(name)}" for name in sorted(devices))
    return f"""bdrc output sweep, operating point and output conductance at 0.6 V
.include {header}
.include {netlist}

{wiring(ibias)}
.options reltol=1e-6 itl2={SWEEP_ITERATIONS} gminfactor={GMIN_DIVISOR}
.control
* sweep in two halves from 0.6 V, since from either end some orderings of an extracted netlist reach no operating
* point but by a transient one, while at 0.6 V every one seen converged
dc vout {VOUT} 1.2 5m
wrdata {UPPER} i(vout)
dc vout {VOUT} 0 -5m
wrdata {LOWER} i(vout)

* operating point
op
let iout_a = i(vout)
let supply_a = -i(vdd)
print iout_a supply_a
{wells}

* output conductance with the loop closed, then with node A held
ac lin 1 1 1
let conductance_closed = -real(i(vout))
print conductance_closed
alter c.xdut.{HOLD} = 1
ac lin 1 1 1
let conductance_held = -real(i(vout))
print conductance_held
.endc
.end
"""


def held_copy(netlist: str) -> str:
    """The netlist with a capacitor from node A to VDD inside the cell, too small to matter until it is altered."""
    node = measure.held_node(netlist, CELL, "IOUT")
    return measure.add_to_cell(netlist, CELL, f"{HOLD} {node} VDD 1e-30")


def read_sweep(path: Path) -> tuple[list[float], list[float]]:
    if not path.is_file():
        raise measure.MeasureError(f"the sweep file {path} is missing")
    volts, currents = [], []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        words = line.split()
        if not words:
            continue
        if len(words) != 2:
            raise measure.MeasureError(f"line {number} of {path.name} has {len(words)} columns, not 2")
        try:
            volts.append(float(words[0]))
            currents.append(float(words[1]))
        except ValueError:
            raise measure.MeasureError(f"line {number} of {path.name} is not two numbers: {line!r}") from None
    return volts, currents


def joined_sweep(folder: Path) -> tuple[list[float], list[float]]:
    """The two halves of the sweep as one in rising Vout, written to sweep.txt as the plots read it.

    Both halves begin at 0.6 V, where their currents must agree as the operating point does with the sweep, since a
    second state of the loop would show there. Stepping leaves a voltage a few femtovolts off its step, so each is
    rounded to a picovolt, far below the ten digits that the sweep prints, and a negative zero made zero.
    """
    upper = read_sweep(folder / UPPER)
    lower = read_sweep(folder / LOWER)
    for volts, currents in (upper, lower):
        if not volts or abs(volts[0] - VOUT) > measure.SAME_VOLTAGE:
            raise measure.MeasureError(f"a half of the sweep does not begin at {VOUT} V")
    measure.agrees_with_sweep(upper[1][0], lower[0], lower[1], VOUT, SAME_POINT)
    pairs = sorted((round(volt, 12) + 0.0, current) for volt, current in
                   [*zip(*upper), *list(zip(*lower))[1:]])
    (folder / "sweep.txt").write_text("".join(f" {volt:.10e}  {current:.10e} \n" for volt, current in pairs))
    return [volt for volt, _ in pairs], [current for _, current in pairs]


def figures(text: str, volts: list[float], currents: list[float], devices: dict[str, str],
            vdd: float) -> dict[str, float]:
    names = ["iout_a", "supply_a", "conductance_closed", "conductance_held",
             *(measure.vector_name(name) for name in devices)]
    found = ngspice.values(text, names)
    iout = found["iout_a"]
    measure.agrees_with_sweep(iout, volts, currents, VOUT, SAME_POINT)
    wells = {name: found[measure.vector_name(name)] for name in devices}
    closed, held = found["conductance_closed"], found["conductance_held"]
    return {
        "drop_v": measure.output_drop(volts, currents, vdd),
        "rout_mohm": measure.chord_rout(volts, currents) / 1e6,
        "gain_error_pct": abs(measure.ratio_error(iout, IIN)),
        "ratio_error_pct": measure.ratio_error(iout, IIN),
        "well_na": measure.well_sum(wells) * 1e9,
        "bias_ua": (found["supply_a"] - IIN - iout) * 1e6,
        "rout_ac_mohm": measure.resistance(closed) / 1e6,
        "regulation": measure.regulation(closed, held),
    }


def command(bench: str, measured) -> int:
    """Run a command bench as the sign-off calls it, MEASURED taking header, netlist, folder, supply and IBIAS."""
    try:
        header = Path(os.environ["SIGNOFF_HEADER"])
        netlist = Path(os.environ["SIGNOFF_NETLIST"])
        folder = Path(os.environ["SIGNOFF_DIR"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except (KeyError, ValueError) as error:
        print(f"{bench}: the run lacks {error}", file=sys.stderr)
        return 2
    try:
        ibias = measure.bias_current(os.environ.get("SIGNOFF_IBIAS"), IBIAS)
        results = measured(header, netlist, folder, vdd, ibias)
    except (OSError, ngspice.SimulationError, measure.MeasureError) as error:
        print(f"{bench}: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


def measured(header: Path, netlist: Path, folder: Path, vdd: float, ibias: float, edit=None,
             extra: tuple[str, ...] = ()) -> dict[str, float]:
    """The bench's figures, with the deck first passed through edit and the values named in extra read beside them."""
    text = netlist.read_text()
    devices = measure.signal_well_devices(text, CELL, SIGNAL_WELLS)
    copy = folder / "held.spice"
    copy.write_text(held_copy(text))
    written = deck(header, copy, devices, ibias)
    text = ngspice.run(edit(written) if edit else written, folder, "dc_out")
    volts, currents = joined_sweep(folder)
    found = ngspice.values(text, list(extra)) if extra else {}
    return {**figures(text, volts, currents, devices, vdd), **found}


def main() -> int:
    return command("dc_out", measured)


if __name__ == "__main__":
    sys.exit(main())
