import importlib.util
import shutil
from pathlib import Path

import numpy as np

from cases import git_project

from sahmir import measure, provenance
from sahmir.plots import PROJECT, locked_table
from sahmir.study.study import EXTRACTED, job_name

CASES = Path(__file__).resolve().parent
BENCHES = PROJECT / "benches"
SAMPLES = CASES / "plots_samples.csv"
VALUES = CASES / "plots_values.csv"
SWEEP = CASES / "plots_sweep.txt"

# a line of 50 MOhm through 10 uA, then a knee of 50 mV below VDD
ROUT = 50e6


def wrdata(path: Path, first: np.ndarray, second: np.ndarray) -> None:
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("".join(f" {x:.10e}  {y:.10e} \n" for x, y in zip(first, second)))


def sweep(vdd: float) -> tuple[np.ndarray, np.ndarray]:
    volts = np.arange(241) * 0.005
    return volts, 10e-6 * (1 - np.exp(-(vdd - volts) / 0.05)) - volts / ROUT


def transfer() -> tuple[np.ndarray, np.ndarray]:
    inputs = 2e-6 + np.arange(361) * 0.05e-6
    return inputs, inputs * 1.001


def enable(points: int = 3001) -> tuple[np.ndarray, np.ndarray]:
    """Iout from EN at 100.5 ns towards 10 uA with a time constant of 50 ns, over 3 us."""
    times = np.linspace(0, 3e-6, points)
    return times, 10e-6 * (1 - np.exp(-np.clip(times - 100.5e-9, 0, None) / 50e-9))


def dc_out_deck() -> str:
    """The deck that the dc_out bench writes into its run folder."""
    spec = importlib.util.spec_from_file_location("dc_out_bench", BENCHES / "dc_out.py")
    bench = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(bench)
    return bench.deck(Path("header.spice"), Path("held.spice"), {})


def run_deck(bench: str, corner: str, vdd: float) -> str:
    """A bench's deck as the sign-off runs it, under its own title line and with VDD set."""
    body = (BENCHES / f"{bench}.sp").read_text().split("\n", 1)[1]
    return f"* run at {corner}, {vdd:g} V\n.param vdd={vdd:g}\n{body}"


def write_build(build: Path) -> dict[str, float]:
    """A build folder holding all that the plots read, at every corner of the locked table, and its corners."""
    corners, _ = locked_table()
    spec = build / "signoff" / "bdrc" / "spec"
    lines = ["row,where,value,unit,netlist"]
    swept = dc_out_deck()
    for corner, vdd in corners.items():
        volts, currents = sweep(vdd)
        wrdata(spec / "dc_out" / corner / "sweep.txt", volts, currents)
        wrdata(spec / "transfer" / corner / "transfer.txt", *transfer())
        wrdata(spec / "enable" / corner / "enable.txt", *enable())
        (spec / "dc_out" / corner / "dc_out.sp").write_text(swept)
        for bench in ("transfer", "enable"):
            (spec / bench / corner / "run.sp").write_text(run_deck(bench, corner, vdd))
        drop = measure.output_drop(list(volts), list(currents), vdd)
        lines += [f"output_drop,{corner},{drop:.6g},V,layout", f"transfer,{corner},0.1,%,layout",
                  f"settling,{corner},230.3,ns,layout"]
    lines.append('mismatch,"tt, 3sigma of 30 samples",1.5,%,layout')
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    netlist = build / "signoff" / "bdrc" / "netlists" / "bdrc.spice"
    netlist.parent.mkdir(parents=True)
    netlist.write_text("* extracted stand-in\n.subckt bdrc VDD VSS IIN IOUT IBIAS EN\n.ends bdrc\n")
    sample = build / "study" / job_name(EXTRACTED, "tt", "dc_out", 1)
    sample.mkdir(parents=True)
    (sample / "dc_out.sp").write_text(swept)
    shutil.copy(SAMPLES, build / "study" / "extracted_samples.csv")
    provenance.write_stamp(build / "study", "0123456789ab", "2026-01-01 00:00 UTC")
    commit = git_project.project(project_of(build))
    git_project.report(build / "signoff" / "bdrc" / "report.json")
    (build / "commit").write_text(commit)
    return corners


def project_of(build: Path) -> Path:
    """The git project beside a build folder that write_build made, whose commit the run's inputs match."""
    return build.parent / "project"
