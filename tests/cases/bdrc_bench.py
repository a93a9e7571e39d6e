import math
import os
import re
import subprocess
import sys
from pathlib import Path

from sahmir import ngspice
from sahmir.kit import models_dir

PROJECT = Path(__file__).resolve().parents[2]
BOLTZMANN = 1.380649e-23
CHARGE = 1.602176634e-19

# the bench script is not in a package, so its folder goes on the path
sys.path.insert(0, str(PROJECT / "benches"))
import dc_out  # noqa: E402

# supplies, stimulus and the cell as the dc_out bench wires them
TOP = dc_out.WIRING + ".options reltol=1e-6\n"

# IOUT sources 10.1 uA that falls off over the last few tens of millivolts below VDD, rload draws 1 uA of bias
# from VDD, A sits a fixed forward bias below VDD, and B, X and Y sit at VDD, so only the A well and the IIN
# well conduct. XW_HOLD is the device on IOUT whose well the bench holds, kept at zero bias through rhold.
STANDIN = """.subckt bdrc VDD VSS IIN IOUT IBIAS EN
bout VDD IOUT i = 10.1u * (1 - exp(-(v(VDD) - v(IOUT)) / 0.05))
rhold IOUT AH {hold}
XW_HOLD IOUT IOUT IOUT AH sg13_lv_pmos w=0.15u l=0.13u ng=1
{loop}
rload VDD VSS 1.2meg
rin VDD IIN 10k
va VDD A {forward}
vb VDD B 0
vx VDD X 0
vy VDD Y 0
XW_IIN VDD VDD VDD IIN sg13_lv_pmos w=1u l=1u ng=1
XW_A VDD VDD VDD A sg13_lv_pmos w={width}u l=1u ng=1
XW_B VDD VDD VDD B sg13_lv_pmos w=1u l=1u ng=1
XW_X VDD VDD VDD X sg13_lv_pmos w=1u l=1u ng=1
XW_Y VDD VDD VDD Y sg13_lv_pmos w=1u l=1u ng=1
rbias IBIAS VSS 1meg
.ends bdrc
"""
HOLD = 1e9
KNEE = 0.05


def standin_text(forward: float, width: float = 2, loop: str = "") -> str:
    return STANDIN.format(forward=forward, width=width, hold=f"{HOLD:g}", loop=loop)


def loop_standin(forward: float, regulation: float, load: float = 1e-7, vout: float = 0.6,
                 vdd: float = 1.2) -> tuple[str, float]:
    """A stand-in whose loop, a current into IOUT set by the held well, gives the regulation asked for.

    With the well held, IOUT sees rload, rhold and the slope of bout. With the loop closed the well follows IOUT,
    and gloop takes back part of that conductance. The second value is the closed-loop Rout in ohms.
    """
    source = 10.1e-6 / KNEE * math.exp(-(vdd - vout) / KNEE)
    held = source + load + 1 / HOLD
    gain = source + load - held / regulation
    loop = f"rout IOUT VSS {1 / load:g}\ngloop VSS IOUT AH VSS {gain:.12g}"
    return standin_text(forward, loop=loop), 1 / (held / regulation)


def header(folder: Path, process: str = "tt", temp: float = 27, vdd: float = 1.2) -> Path:
    """A corner header of the form that the sign-off hands to each bench."""
    models = models_dir()
    path = folder / "header.spice"
    folder.mkdir(parents=True, exist_ok=True)
    path.write_text(f"* {process}\n.lib {models / 'cornerMOSlv.lib'} mos_{process}\n"
                    f".option seed=1\n.temp {temp:g}\n.param vdd={vdd:g}\n")
    return path


def environment(folder: Path, netlist: Path, temp: float = 27, process: str = "tt") -> dict[str, str]:
    return {"SIGNOFF_HEADER": str(header(folder, process, temp)), "SIGNOFF_NETLIST": str(netlist),
            "SIGNOFF_DIR": str(folder), "SIGNOFF_VDD": "1.2", "SIGNOFF_CORNER": process,
            "SIGNOFF_TEMP": f"{temp:g}"}


def run_dc_out(folder: Path, netlist: Path, temp: float = 27, process: str = "tt",
               **extra: str) -> tuple[subprocess.CompletedProcess, dict[str, float]]:
    """The dc_out bench run as the sign-off runs it, with the figures it printed."""
    variables = {**os.environ, "OMP_NUM_THREADS": "1", **environment(folder, netlist, temp, process), **extra}
    result = subprocess.run([sys.executable, str(PROJECT / "benches" / "dc_out.py")], cwd=PROJECT, env=variables,
                            capture_output=True, text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def pmos_parameters() -> dict[str, float]:
    """The numeric parameters of the kit's lv PMOS model card."""
    text = (models_dir() / "sg13g2_moslv_parm.lib").read_text()
    start = text.index(".model sg13g2_lv_pmos_psp ")
    card = text[start:text.index(".model", start + 1)]
    found = {}
    for name, value in re.findall(r"(\w+)\s*=\s*([-+0-9.eE]+)(?=\s|$)", card):
        found[name.lower()] = float(value)
    return found


def source_width_z1() -> float:
    text = (models_dir() / "sg13g2_moslv_mod.lib").read_text()
    line = re.search(r"(?im)^\.subckt sg13_lv_pmos .*\n\+.*", text).group(0)
    return float(re.search(r"z1=(\S+)", line).group(1))


def diode_current(width: float, forward: float, temp: float) -> float:
    """Ideal junction current of a one-finger lv PMOS with drain and source at one potential.

    Each of the two junctions has the area W z1 and the STI edge PS - W = W + 2 z1, as the kit's subcircuit
    passes them for one finger. Only the ideal term is taken, so the forward bias must be high enough for
    recombination to be small beside it.
    """
    card = pmos_parameters()
    if abs(temp - card["trj"]) > 1e-9:
        raise ValueError("the hand equation leaves out temperature scaling, so it holds only at trj")
    z1 = source_width_z1()
    area = width * z1
    edge = width + 2 * z1
    saturation = card["idsatrbot"] * area + card["idsatrsti"] * edge
    thermal = BOLTZMANN * (temp + 273.15) / CHARGE
    return 2 * saturation * math.expm1(forward / thermal)


def run_deck(bench: Path, folder: Path, standin: str) -> str:
    """A plain bench deck run on a stand-in cell, with the corner header that the sign-off would add."""
    title, body = bench.read_text().split("\n", 1)
    (folder / "standin.spice").write_text(standin)
    deck = f"{title}\n.include {header(folder)}\n.include {folder / 'standin.spice'}\n{body}"
    return ngspice.run(deck, folder)
