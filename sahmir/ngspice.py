import math
import re
import shutil
import subprocess
from pathlib import Path

from .kit import kit_root

OSDI_MODELS = ("psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi")
TIME_LIMIT = 600.0
VALUE = re.compile(r"^\s*(\S+)\s*=\s*(\S+)\s*$")
FAILURES = re.compile(r"(?im)^.*\b(error|fatal|aborted|simulation interrupted|"
                      r"doanalyses: timestep too small|singular matrix|transient op|no such vector|not available|"
                      r"unknown model|could not find)\b.*$")

# ngspice tries its steppings in this order within one operating point and stops at the first that completes
STEPPING = re.compile(r"(?im)^.*?\b(?P<kind>dynamic gmin|spice3 gmin|true gmin|gmin|source) stepping"
                      r"(?:\s+(?P<outcome>completed|failed))?\b.*$")
RANK = {"dynamic gmin": 0, "spice3 gmin": 0, "gmin": 0, "true gmin": 1, "source": 2}


def unanswered_stepping(text: str) -> str | None:
    """The last failed stepping of the first operating point that no later stepping completes, or None."""
    failed: tuple[int, str] | None = None
    for match in STEPPING.finditer(text):
        rank = RANK[match.group("kind").lower()]

        # a stepping that does not come later in the order belongs to the next operating point
        if failed and rank <= failed[0]:
            return failed[1]
        outcome = (match.group("outcome") or "").lower()
        if outcome == "failed":
            failed = (rank, match.group(0).strip())
        elif outcome == "completed":
            failed = None
    return failed[1] if failed else None


def failure(text: str) -> str | None:
    """The first line of a run's output that voids it, or None.

    A point that converged through any completed stepping is valid. An error, a transient operating point, which
    leaves capacitors charging, and a stepping that is the last of its point and failed each void the run.
    """
    found = FAILURES.search(text)
    if found:
        return found.group(0).strip()
    return unanswered_stepping(text)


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
