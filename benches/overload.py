#!/usr/bin/env python3
import sys
from pathlib import Path

# the package of this tree comes first, so a planted copy is measured with its own code
sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from sahmir import measure, ngspice  # noqa: E402
from sahmir.sizing.bdrc import SIGNAL_WELLS  # noqa: E402

from dc_out import CELL, IBIAS, command, read_sweep, wiring  # noqa: E402

VOUT = 0.6
STEP_AT = 100e-9
EDGE = 1e-9
STOP = 2.1e-6


def deck(header: Path, netlist: Path, devices: dict[str, str], vdd: float, ibias: float = IBIAS) -> str:
    wells = "\n".join(f"print {measure.vector_name(name)}" for name in sorted(devices))
    output = f"pwl(0 {vdd:g} {STEP_AT:g} {vdd:g} {STEP_AT + EDGE:g} {VOUT:g})"
    return f"""bdrc output held at VDD, then stepped back to 0.6 V
.include {header}
.include {netlist}

{wiring(ibias, output)}
* gear integration, because the trapezoidal rule rings in the current of the source that drives the output
.options method=gear

.control
* operating point with the output at VDD
op
let iout_a = i(vout)
print iout_a
{wells}

* steps of at most 1 ns, the edge of the step
tran 0.1n {STOP:g} 0 1n
wrdata recovery.txt i(vout)
.endc
.end
"""


def figures(text: str, times: list[float], currents: list[float], devices: dict[str, str]) -> dict[str, float]:
    names = [measure.vector_name(name) for name in devices]
    found = ngspice.values(text, names)
    wells = {name: found[measure.vector_name(name)] for name in devices}
    return {
        "well_na": measure.well_sum(wells) * 1e9,
        "recovery_ns": measure.recovery(times, currents, STEP_AT, STOP) * 1e9,
    }


def measured(header: Path, netlist: Path, folder: Path, vdd: float, ibias: float) -> dict[str, float]:
    if not vdd > VOUT:
        raise measure.MeasureError(f"VDD {vdd!r} is not a supply above the output's {VOUT} V")
    text = netlist.read_text()
    devices = measure.signal_well_devices(text, CELL, SIGNAL_WELLS)
    text = ngspice.run(deck(header, netlist, devices, vdd, ibias), folder, "overload")
    times, currents = read_sweep(folder / "recovery.txt")
    return figures(text, times, currents, devices)


def main() -> int:
    return command("overload", measured)


if __name__ == "__main__":
    sys.exit(main())
