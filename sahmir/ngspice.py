import math
import re
import shutil
import subprocess
from pathlib import Path

from .kit import kit_root

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TIME_LIMIT = 600.0
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
# a dynamic gmin stepping that gives up hands over to true gmin stepping, and a run whose true gmin stepping then
# completes has converged; any other failed stepping, or the transient operating point that ngspice falls back to
# and that leaves capacitors charging, voids the run
FAILURES = re.compile(r"(?im)^.*\b(error|fatal|aborted|simulation interrupted|"
                      r"doanalyses: timestep too small|singular matrix|(?<!dynamic )gmin stepping failed|"
                      r"source stepping failed|transient op|no such vector|not available|unknown model|"
                      r"could not find)\b.*$")
HANDED_OVER = re.compile(r"(?im)^.*\bdynamic gmin stepping failed\b.*$")
TRUE_GMIN_DONE = re.compile(r"(?im)^.*\btrue gmin stepping completed\b.*$")


def failure(text: str) -> str | None:
    """The first line of a run's output that voids it, or None."""
    found = FAILURES.search(text)
    if found:
        return found.group(0).strip()
    handed = HANDED_OVER.findall(text)
    if len(handed) > len(TRUE_GMIN_DONE.findall(text)):
        return handed[0].strip()
    return None


class SimulationError(RuntimeError):
    pass


def spiceinit() -> str:
    """Settings for one ngspice run, the kit's compact models and one thread."""
    folder = kit_root() / "libs.tech" / "ngspice" / "osdi"
    lines = ["set num_threads=1", "set ng_nomodcheck", "set numdgt=10"]
    for name in OSDI_MODELS:
        path = folder / name
        if not path.is_file():
            raise SimulationError(f"compact model {path} is missing")
        lines.append(f"osdi '{path}'")
    return "\n".join(lines) + "\n"


def run(deck: str, folder: Path, name: str = "run", limit: float = TIME_LIMIT) -> str:
    """Run one deck in batch mode in its own folder, for at most limit seconds, and return what ngspice printed."""
    executable = shutil.which("ngspice")
    if executable is None:
        raise SimulationError("ngspice is not on PATH")
    folder.mkdir(parents=True, exist_ok=True)
    (folder / ".spiceinit").write_text(spiceinit())
    (folder / f"{name}.sp").write_text(deck)

    # ngspice reads .spiceinit from its working folder, so it must start there
    try:
        done = subprocess.run([executable, "-b", f"{name}.sp"], cwd=folder, stdin=subprocess.DEVNULL,
                              capture_output=True, text=True, timeout=limit)
    except subprocess.TimeoutExpired as error:
        # the output so far comes as bytes even in text mode
        printed = b"".join(part or b"" for part in (error.stdout, error.stderr))
        (folder / f"{name}.log").write_text(printed.decode(errors="replace"))
        raise SimulationError(f"ngspice ran past its limit of {limit:g} s on {folder / name}.sp") from None
    text = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(text)
    if done.returncode != 0:
        raise SimulationError(f"ngspice exited with {done.returncode} on {folder / name}.sp: {last_line(text)}")
    voiding = failure(text)
    if voiding:
        raise SimulationError(f"ngspice reported {voiding!r} on {folder / name}.sp")
    return text


def last_line(text: str) -> str:
    lines = [line for line in text.splitlines() if line.strip()]
    return lines[-1].strip() if lines else "no output"


def values(text: str, names: list[str]) -> dict[str, float]:
    """The named values that a run printed as 'name = number', each once and finite."""
    wanted = {name.lower(): name for name in names}
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = VALUE.match(line)
        if not match or match.group(1).lower() not in wanted:
            continue
        key = wanted[match.group(1).lower()]
        try:
            number = float(match.group(2))
        except ValueError:
            raise SimulationError(f"{key} was printed as {match.group(2)!r}, which is not a number") from None
        if not math.isfinite(number):
            raise SimulationError(f"{key} was printed as {match.group(2)}")
        if key in found:
            raise SimulationError(f"{key} was printed twice")
        found[key] = number
    missing = [name for name in names if name not in found]
    if missing:
        raise SimulationError(f"the run printed no value for {', '.join(missing)}")
    return found
