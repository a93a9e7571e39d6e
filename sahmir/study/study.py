from concurrent.futures import FIRST_EXCEPTION, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from pathlib import Path

from ..sizing import bdrc as sizing
from .netlist import gates_at, shrink_m3, strap_gates
from .runs import PROJECT, Corner, Job, Limit, StudyError, perform

WORKERS = 4
LEVELS = tuple(round(0.05 * step, 2) for step in range(15))
SAMPLES = 300
CI_SAMPLES = 30
REPORT = PROJECT / "doc" / "bdrc_study.rst"

# the crossings of the specification that the locked table leaves out, all with typical passives
CROSSINGS = (
    Corner("ss_hot_typical", "ss", 125),
    Corner("ff_cold_typical", "ff", -40),
    Corner("sf_cold", "sf", -40),
    Corner("sf_hot", "sf", 125),
    Corner("fs_cold", "fs", -40),
    Corner("fs_hot", "fs", 125),
)


@dataclass(frozen=True)
class Variant:
    name: str
    title: str
    netlist: str


def level_name(level: float) -> str:
    return f"gate_{round(level * 1000):03d}mv"


def variants(text: str) -> dict[str, Variant]:
    found = [Variant("built", "as built", text),
             Variant("vss", "gates of M1 to M6 on VSS", strap_gates(text))]
    found += [Variant(level_name(level), f"gates of M1 to M6 at {level:.2f} V", gates_at(text, level))
              for level in LEVELS]
    found.append(Variant("m3_smallest", "M3 at W 0.15 um, L 0.13 um, one finger", shrink_m3(text)))
    return {variant.name: variant for variant in found}


def job_name(variant: str, corner: str, bench: str, seed: int | None = None) -> str:
    sample = f"_seed_{seed:03d}" if seed is not None else ""
    return f"{variant}_{corner}{sample}_{bench}"


def plan(cases: dict[str, Variant], locked: dict[str, Corner]) -> list[Job]:
    tt = locked["tt"]
    jobs = []

    # every case at tt
    for case in cases.values():
        jobs += [Job(job_name(case.name, "tt", bench), bench, case.netlist, tt) for bench in ("dc_out", "op")]

    # the design and the smallest M3 at the locked corners
    for corner in locked.values():
        if corner.name == "tt":
            continue
        for name in ("built", "m3_smallest"):
            jobs.append(Job(job_name(name, corner.name, "dc_out"), "dc_out", cases[name].netlist, corner))

    # crossings
    for corner in CROSSINGS:
        jobs.append(Job(job_name("built", corner.name, "dc_out"), "dc_out", cases["built"].netlist, corner))

    # mismatch samples
    for seed in range(1, SAMPLES + 1):
        jobs.append(Job(job_name("built", "tt", "dc_out", seed), "dc_out", cases["built"].netlist, tt, seed,
                        mismatch=True))
    return jobs


def sizing_report(folder: Path) -> str:
    return sizing.report(sizing.run(folder))


@dataclass
class Results:
    netlist: Path
    digest: str
    cases: dict[str, Variant]
    locked: dict[str, Corner]
    limits: dict[str, Limit]
    figures: dict[str, dict[str, float]] = field(default_factory=dict)
    sizing: str = ""

    def get(self, variant: str, corner: str, bench: str, seed: int | None = None) -> dict[str, float]:
        name = job_name(variant, corner, bench, seed)
        if name not in self.figures:
            raise StudyError(f"the study has no result of run {name}")
        return self.figures[name]


def run_all(jobs: list[Job], root: Path, workers: int) -> tuple[dict[str, dict[str, float]], str]:
    """Every job and the sizing report, on at most WORKERS processes, stopped at the first failure."""
    with ProcessPoolExecutor(max_workers=workers) as pool:
        budgets = pool.submit(sizing_report, root / "sizing")
        pending = {pool.submit(perform, job, root): job.name for job in jobs}
        done, _ = wait([budgets, *pending], return_when=FIRST_EXCEPTION)
        for future in done:
            error = future.exception()
            if error is not None:
                pool.shutdown(cancel_futures=True)
                what = f"run {pending[future]}" if future in pending else "the sizing report"
                raise StudyError(f"{what} failed: {error}")
        return {name: future.result() for future, name in pending.items()}, budgets.result()
