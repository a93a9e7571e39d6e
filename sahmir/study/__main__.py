import argparse
import hashlib
import os
import shutil
import sys
import time
from pathlib import Path

from .netlist import NetlistError
from .report import report
from .runs import StudyError, corners, limits
from .study import REPORT, WORKERS, Results, plan, run_all, variants


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python3 -m sahmir.study")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("--workers", type=int, default=WORKERS)
    parser.add_argument("--output", type=Path, default=REPORT)
    arguments = parser.parse_args(argv)
    if not 1 <= arguments.workers <= WORKERS:
        parser.error(f"--workers takes 1 to {WORKERS}")

    start = time.monotonic()
    shown = arguments.build / "spice" / "bdrc.spice"
    netlist = shown.resolve()
    root = arguments.build.resolve() / "study"
    try:
        if not netlist.is_file():
            raise StudyError(f"{shown} is missing, so build it first with "
                             f"python3 -m sahmir.build --build {arguments.build} bdrc")
        text = netlist.read_text()
        digest = hashlib.sha256(text.encode()).hexdigest()[:12]
        cases = variants(text)
        locked = corners()
        results = Results(shown, digest, cases, locked, limits())
        jobs = plan(cases, locked)

        # the folder holds only this study's runs
        if root.exists():
            shutil.rmtree(root)
        root.mkdir(parents=True)
        workers = min(arguments.workers, os.cpu_count() or 1)
        print(f"study: {len(jobs)} runs and the sizing report on {workers} workers in {root}", flush=True)
        results.figures, results.sizing = run_all(jobs, root, workers)
        text = report(results)
    except (StudyError, NetlistError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(f"study: wrote {arguments.output} after {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
