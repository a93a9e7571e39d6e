from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

from cases.bdrc_bench import dc_out
from sahmir import measure, ngspice
from sahmir.kit import models_dir
from sahmir.sizing.devices import Corner

WORKERS = 4
NODES = ("v(xdut.x)", "v(xdut.a)")

# the kit's diode library has no sf or fs section, and the sign-off takes dio_tt there
DIODE_PROCESSES = ("tt", "ss", "ff")

DECK = """bdrc mismatch sample, output sweep and operating point at 0.6 V
.include {header}
.include {netlist}

{wiring}
.options reltol=1e-6
.control
* sweep
dc vout 0 1.2 5m
wrdata sweep.txt i(vout)

* operating point
op
print {nodes}
.endc
.end
"""


def header(corner: Corner, seed: int, vdd: float = 1.2) -> str:
    """A mismatch header in the form that the sign-off writes for each sample."""
    models = models_dir()
    diode = corner.process if corner.process in DIODE_PROCESSES else "tt"
    return (f"* {corner.name} sample {seed}\n"
            f".lib {models / 'cornerMOSlv.lib'} mos_{corner.process}_mismatch\n"
            f".lib {models / 'cornerMOShv.lib'} mos_{corner.process}_mismatch\n"
            f".lib {models / 'cornerRES.lib'} res_{corner.res}_mismatch\n"
            f".lib {models / 'cornerCAP.lib'} cap_{corner.cap}_mismatch\n"
            f".lib {models / 'cornerHBT.lib'} hbt_typ_mismatch\n"
            f".lib {models / 'cornerDIO.lib'} dio_{diode}\n"
            f".include {models / 'sg13g2_bondpad.lib'}\n"
            f".option seed={seed} \n"
            f".temp {corner.temp:g}\n"
            f".param vdd={vdd:g}\n")


def deck(header_path: Path, netlist: Path) -> str:
    return DECK.format(header=header_path, netlist=netlist, wiring=dc_out.wiring(), nodes=" ".join(NODES))


def sample(folder: Path, netlist: Path, corner: Corner, seed: int, vdd: float = 1.2) -> dict[str, float]:
    """X, A and the output drop of one seed, run in its own folder."""
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "header.spice"
    path.write_text(header(corner, seed, vdd))
    text = ngspice.run(deck(path, netlist), folder, "sample")
    found = ngspice.values(text, list(NODES))
    volts, currents = dc_out.read_sweep(folder / "sweep.txt")
    return {"x": found["v(xdut.x)"], "a": found["v(xdut.a)"], "drop": measure.output_drop(volts, currents, vdd)}


def samples(folder: Path, netlist: Path, corner: Corner, seeds: range) -> list[dict[str, float]]:
    """One sample a seed, in folders named by corner and seed, on at most WORKERS processes at once."""
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = [pool.submit(sample, folder / f"{corner.name}_{seed}", netlist, corner, seed) for seed in seeds]
        return [run.result() for run in runs]
