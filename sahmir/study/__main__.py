import argparse
import hashlib
import os
import shutil
import sys
import time
from concurrent.futures import ProcessPoolExecutor
from pathlib import Path

from .. import provenance
from ..blocks.floorplan import wells
from ..sizing import bdrc as sizing
from .netlist import NetlistError
from .report import report
from .runs import PROJECT, StudyError, corners, extract, limits, own_limit
from .study import (ATTEMPTS, DESIGN, REPORT, SAMPLES_FILE, WORKERS, Results, check_design, extracted_cases, plan,
                    run_jobs, size_attempts, variants, write_samples)


def digest_of(text: str) -> str:
    return hashlib.sha256(text.encode()).hexdigest()[:12]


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
        commit = provenance.commit(PROJECT)
        text = netlist.read_text()
        digest = digest_of(text)
        locked = corners()
        rows = {**limits(), "regulation": own_limit("regulation", "dc_out")}
        results = Results(shown, digest, {}, locked, rows, own_limit("transfer", "transfer"))
        results.commit, results.date = commit, provenance.now()
        results.rows = {name: own_limit(name, bench) for name, bench in (
            ("gain_error_bias", "dc_out"), ("well_current_bias", "dc_out"), ("iin_well_powerdown", "enable"),
            ("overload_well_na", "overload"), ("recovery_ns", "overload"), ("regulation_mismatch", "dc_out"),
            ("output_drop_mismatch", "dc_out"))}
        results.rows["settling"] = limits(bench="enable")["settle_ns"]
        results.rows["powerdown"] = limits(bench="powerdown")["ipd_na"]

        # the folder holds only this study's runs
        if root.exists():
            shutil.rmtree(root)
        root.mkdir(parents=True)
        extracted = extract(arguments.build, root / "extracted")
        extracted_text = extracted.read_text()
        results.extracted = arguments.build / "study" / "extracted" / extracted.name
        results.extracted_digest = digest_of(extracted_text)
        print(f"study: extracted {results.extracted}, sha256 {results.extracted_digest}", flush=True)
        workers = min(arguments.workers, os.cpu_count() or 1)
        design = next(attempt for attempt in ATTEMPTS if attempt.name == DESIGN)
        with ProcessPoolExecutor(max_workers=workers) as pool:
            try:
                print(f"study: {len(ATTEMPTS)} sizings and the sizing analysis on {workers} workers in {root}",
                      flush=True)
                analysis = pool.submit(sizing.run, root / "sizing", design.targets)
                sized = size_attempts(pool, root)
                netlists = {name: sizing.schematic(attempt).spice() for name, attempt in sized.items()}
                check_design(text, netlists[DESIGN], shown)
                results.wells = wells(sized[DESIGN])
                results.cases = {**variants(text, netlists), **extracted_cases(extracted_text, results.wells)}
                jobs = plan(results.cases, locked)
                print(f"study: {len(jobs)} runs", flush=True)
                results.figures, results.analysis = run_jobs(pool, jobs, root, analysis)
            except BaseException:
                pool.shutdown(cancel_futures=True)
                raise
        written = write_samples(results, root / SAMPLES_FILE)
        provenance.write_stamp(root, results.commit, results.date)
        print(f"study: wrote {written} extracted samples to {root / SAMPLES_FILE}", flush=True)
        text = report(results)
    except (StudyError, NetlistError, provenance.ProvenanceError) as error:
        print(f"study: {error}", file=sys.stderr)
        return 1
    arguments.output.write_text(text)
    print(f"study: wrote {arguments.output} after {time.monotonic() - start:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
