import argparse
import os
import re
import shutil
import signal
import subprocess
import sys
import time
from concurrent.futures import ThreadPoolExecutor
from dataclasses import dataclass
from pathlib import Path

from .. import kit
from ..kit import KitError

TIMEOUT = 600
JOBS = 2
OUTPUT = "run_lvs.txt"
CELL = re.compile(r"[A-Za-z_][A-Za-z0-9_]*")

# the runset's log, CELL.log in the run folder, is the report; the lvsdb cross-reference leaves out the runset's
# check of the top cell's ports, and the summary table that run_lvs.py prints says PASS for a run with no verdict
HEADER = re.compile(r"# Logfile created on .+ by logger\.rb/v[0-9.]+")
MESSAGE = re.compile(r"\d{4}-\d\d-\d\d \d\d:\d\d:\d\d [+-]\d{4}: Memory Usage \(\d+K\) : (.*)")
MATCH = "INFO : Congratulations! Netlists match."
MISMATCH = "ERROR : Netlists don't match"
FINISHED = re.compile(r"LVS Total Run time \d+(\.\d+)? seconds")


class ReportError(RuntimeError):
    pass


@dataclass(frozen=True)
class Outcome:
    cell: str
    match: bool | None
    reason: str = ""
    seconds: float = 0.0

    def line(self) -> str:
        if self.match:
            return f"{self.cell}: match, {self.seconds:.1f} s"
        verdict = "mismatch" if self.match is False else "fail"
        return f"{self.cell}: {verdict}: {self.reason}, {self.seconds:.1f} s"


def read_report(path: Path) -> bool:
    """True if the runset's log says the netlists match, False if it says they don't."""
    if not path.is_file():
        raise ReportError(f"no report: {path} is missing")
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise ReportError(f"{path} is not a text file") from None
    lines = text.splitlines()
    if not lines or not HEADER.fullmatch(lines[0]):
        raise ReportError(f"{path} does not begin as the runset's log")

    messages = []
    for number, line in enumerate(lines[1:], start=2):
        found = MESSAGE.fullmatch(line)
        if found is None:
            raise ReportError(f"{path} line {number} is unreadable: {line[:60]!r}")
        messages.append(found.group(1).strip())
    if not text.endswith("\n") or not messages or not FINISHED.fullmatch(messages[-1]):
        raise ReportError(f"{path} ends before the runset finished")

    verdicts = [message for message in messages if message in (MATCH, MISMATCH)]
    if not verdicts:
        raise ReportError(f"{path} holds no verdict")
    if len(verdicts) > 1:
        raise ReportError(f"{path} holds {len(verdicts)} verdicts")
    return verdicts[0] == MATCH


def script() -> Path:
    path = kit.klayout_dir() / "tech" / "lvs" / "run_lvs.py"
    if not path.is_file():
        raise KitError(f"the kit's LVS script {path} is missing")
    return path


def python() -> str:
    name = os.environ.get("PYTHON_EXE")
    if not name:
        raise ReportError("PYTHON_EXE is not set; it names a python that has the klayout module")
    found = shutil.which(name)
    if found is None:
        raise ReportError(f"PYTHON_EXE {name} is not an executable")
    return found


def run(cell: str, build: Path, timeout: float) -> bool:
    layout = build / "gds" / f"{cell}.gds"
    netlist = build / "cdl" / f"{cell}.cdl"
    folder = build / "klayout_lvs" / cell
    if not layout.is_file():
        raise ReportError(f"no layout {layout}")
    if not netlist.is_file():
        raise ReportError(f"no CDL view {netlist}")
    if not any(line[:1] in ("M", "m") for line in netlist.read_text().splitlines()):
        raise ReportError(f"{netlist} holds no device to compare")
    command = [python(), str(script()), f"--layout={layout.resolve()}", f"--netlist={netlist.resolve()}",
               f"--run_dir={folder.resolve()}", f"--topcell={cell}"]

    # an earlier run's report must not stand for this one
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    # run_lvs.py starts klayout through a shell, so a time-out ends the whole process group
    process = subprocess.Popen(command, cwd=folder, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                               encoding="utf-8", errors="replace", start_new_session=True)
    try:
        output, _ = process.communicate(timeout=timeout)
    except subprocess.TimeoutExpired:
        os.killpg(process.pid, signal.SIGKILL)
        process.communicate()
        raise ReportError(f"run_lvs.py ran past its time-out of {timeout:g} s") from None
    (folder / OUTPUT).write_text(output)
    if process.returncode != 0:
        errors = [line.split("ERROR: ", 1)[1] for line in output.splitlines() if "ERROR: " in line]
        detail = errors[-1] if errors else f"see {folder / OUTPUT}"
        raise ReportError(f"run_lvs.py exited with status {process.returncode}: {detail}")
    return read_report(folder / f"{cell}.log")


def check(cell: str, build: Path, timeout: float) -> Outcome:
    start = time.monotonic()
    try:
        match = run(cell, build, timeout)
    except (ReportError, KitError, OSError) as error:
        return Outcome(cell, None, str(error), time.monotonic() - start)
    reason = "" if match else f"the netlists don't match; see {build / 'klayout_lvs' / cell / f'{cell}.lvsdb'}"
    return Outcome(cell, match, reason, time.monotonic() - start)


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sahmir.checks.klayout_lvs",
                                     description="the kit's KLayout LVS of each layout against its CDL view")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--jobs", type=int, default=JOBS, help="cells run at once")
    parser.add_argument("--timeout", type=float, default=TIMEOUT, help="seconds for one cell")
    parser.add_argument("cells", nargs="*", metavar="CELL", help="every layout under BUILD/gds when none is named")
    arguments = parser.parse_args(argv)
    if arguments.jobs < 1:
        parser.error(f"--jobs {arguments.jobs} is under 1")
    if arguments.timeout <= 0:
        parser.error(f"--timeout {arguments.timeout:g} is not a positive time")

    layouts = arguments.build / "gds"
    cells = list(dict.fromkeys(arguments.cells)) or sorted(path.stem for path in layouts.glob("*.gds"))
    if not cells:
        print(f"klayout lvs FAIL: no layout in {layouts}")
        return 1

    # each cell's run folder is emptied before its run, so a name may not reach outside build/klayout_lvs
    for cell in cells:
        if not CELL.fullmatch(cell):
            parser.error(f"cell {cell!r} is not a name of letters, digits and underscores")

    counts = {True: 0, False: 0, None: 0}
    with ThreadPoolExecutor(max_workers=arguments.jobs) as pool:
        for outcome in pool.map(lambda cell: check(cell, arguments.build, arguments.timeout), cells):
            print(outcome.line(), flush=True)
            counts[outcome.match] += 1

    verdict = "PASS" if counts[True] == len(cells) else "FAIL"
    print(f"klayout lvs {verdict}: {len(cells)} cells, {counts[True]} matching, {counts[False]} mismatching, "
          f"{counts[None]} failing")
    return 0 if verdict == "PASS" else 1


if __name__ == "__main__":
    sys.exit(main())
