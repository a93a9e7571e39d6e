import math
from concurrent.futures import FIRST_EXCEPTION, Future, ProcessPoolExecutor, wait
from dataclasses import dataclass, field
from functools import partial
from pathlib import Path

from ..sizing import bdrc as sizing
from ..sizing.bdrc import Sizing, Targets
from ..sizing.devices import DeviceTable
from ..sizing.devices import corners as sizing_corners
from .netlist import (all_on_copy, clamp_from_vdd, clamp_from_x, clamp_on_x, copy_into_bias_diode, drop_clamp,
                      diode_clamp, gate_line_m3, gates_at, long_clamp, long_clamp_on_vg, narrow_m3, nmos_clamp, replica_on_copy,
                      shrink_m3, split_gate_line, strap_gates, well_junctions, wide_clamp, wide_clamp_on_vg)
from .runs import PROJECT, REFUSED, Corner, Job, Limit, StudyError, own_levels, perform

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

DESIGN = "built"

# the extracted netlist, and a copy of it with the junctions from the wells to the substrate
EXTRACTED = "extracted"
JUNCTIONS = "junctions"
JUNCTION_CORNER = "ss_hot"
JUNCTION_BENCHES = ("enable", "dc_out", "powerdown")
SAMPLES_FILE = "extracted_samples.csv"

# the corners at which the extracted netlist runs every sample
EXTRACTED_CORNERS = ("tt", "ff_cold", "ff_hot")


@dataclass(frozen=True)
class Attempt:
    name: str
    title: str
    targets: Targets


# the sizings tried on the way to the design, in the order tried, the design last
ATTEMPTS = (
    Attempt("first_sizing", "the first sizing", Targets(well_xy=0.25, well_ab=0.15, sink_width=500)),
    Attempt("attempt_1", "attempt 1", Targets(well_xy=0.25, well_ab=0.35, sink_width=500)),
    Attempt("attempt_2", "attempt 2", Targets(well_xy=0.20, well_ab=0.35, sink_width=150)),
    Attempt("attempt_3", "attempt 3", Targets(well_xy=0.25, well_ab=0.35, sink_width=300)),
    Attempt(DESIGN, "the design as built", Targets()),
)

# the ways tried to make the mirror hold over the bias range, each an edit of the built netlist
BIAS_ATTEMPTS = (
    ("replica_on_copy", "MR on a copy of M5", replica_on_copy),
    ("all_on_copy", "MR, IB1 and IB2 on a copy of M5", all_on_copy),
    ("copy_into_bias_diode", "a copy of M5 into the bias diode", copy_into_bias_diode),
    ("split_gate_line", "M2 and M5 on a gate line of their own", split_gate_line),
)

# the clamps tried beside the one built, the first layout's own among the mismatch attempts
CLAMP_CASES = (
    ("no_clamp", "without the clamp", drop_clamp),
    ("clamp_from_vdd", "NMOS clamp with its drain on VDD", clamp_from_vdd),
    ("clamp_on_x", "NMOS clamp from VDD, gate on X, W 1 um, L 0.5 um", clamp_on_x),
    ("wide_clamp", "NMOS clamp W 1 um, L 0.5 um", wide_clamp),
    ("long_clamp", "NMOS clamp W 0.3 um, L 2 um", long_clamp),
    ("wide_clamp_on_vg", "PMOS clamp W 1 um", wide_clamp_on_vg),
    ("long_clamp_on_vg", "PMOS clamp W 0.3 um, L 8 um", long_clamp_on_vg),
    ("clamp_from_x", "PMOS diode from X to A, W 1 um, L 0.5 um", clamp_from_x),
)

# the first layout's clamp and the diode tried after it, among the mismatch attempts and shown with the clamps
LANDED_CLAMP = "landed_clamp"
DIODE_CLAMP = "diode_clamp"

# the edits tried to hold regulation and output drop in every mismatch sample at every corner
MISMATCH_ATTEMPTS = (
    (LANDED_CLAMP, "NMOS clamp from X, gate on the output, W 0.5 um, L 1 um, as first laid out", nmos_clamp),
    (DIODE_CLAMP, "PMOS diode from the output, gate on A, W 2 um, L 0.5 um", diode_clamp),
    ("gate_line_m3", "VG3, M3 and M6 4.5 times and M1 and M4 3 times as wide",
     partial(gate_line_m3, amplifiers=4.5, cascodes=3.0)),
    ("gate_line_m3_narrow_cascodes", "VG3, M3 and M6 4.5 times and M1 and M4 2.5 times as wide",
     partial(gate_line_m3, amplifiers=4.5, cascodes=2.5)),
    ("gate_line_m3_wide_cascodes", "VG3, M3 and M6 4.5 times and M1 and M4 3.5 times as wide",
     partial(gate_line_m3, amplifiers=4.5, cascodes=3.5)),
    ("gate_line_m3_long_cascodes", "VG3, M3 and M6 4.5 times and M1 and M4 4.2 times as wide at L 0.35 um",
     partial(gate_line_m3, amplifiers=4.5, cascodes=4.2, cascode_length="0.35u")),
)

# the benches besides dc_out that each mismatch attempt runs at every corner
WINDOW_BENCHES = ("enable", "powerdown", "overload")

# the ends of the bias range, as the rows of the configuration hold them
BIAS_LEVELS = own_levels("gain_error_bias", "ibias")

# the gate levels whose transfer the study runs beside the design and the first sizing
TRANSFER_LEVELS = (0.55, 0.60, 0.65, 0.70)


@dataclass(frozen=True)
class Variant:
    name: str
    title: str
    netlist: str


def level_name(level: float) -> str:
    return f"gate_{round(level * 1000):03d}mv"


def transfer_cases() -> list[str]:
    return [DESIGN, ATTEMPTS[0].name, *(level_name(level) for level in TRANSFER_LEVELS)]


def variants(text: str, attempts: dict[str, str] | None = None) -> dict[str, Variant]:
    """Every case of the study, the attempts given as netlists by name, the design's left out as it is built."""
    found = [Variant(DESIGN, "as built", text),
             Variant("vss", "gates of M1 to M6 on VSS", strap_gates(text))]
    found += [Variant(level_name(level), f"gates of M1 to M6 at {level:.2f} V", gates_at(text, level))
              for level in LEVELS]
    found.append(Variant("m3_smallest", "M3 at W 0.15 um, L 0.13 um, one finger", shrink_m3(text)))
    found.append(Variant("m3_narrow", "M3 at W 0.15 um, L 10 um, one finger", narrow_m3(text)))
    found += [Variant(name, title, edit(text)) for name, title, edit in (*BIAS_ATTEMPTS, *CLAMP_CASES,
                                                                         *MISMATCH_ATTEMPTS)]
    titles = {attempt.name: attempt.title for attempt in ATTEMPTS}
    for name, netlist in (attempts or {}).items():
        if name == DESIGN:
            continue
        if name not in titles:
            raise StudyError(f"{name} is not an attempt of the study")
        found.append(Variant(name, titles[name], netlist))
    return {variant.name: variant for variant in found}


def extracted_cases(text: str, wells: dict[str, tuple[int, int]]) -> dict[str, Variant]:
    """The extracted netlist and its copy with a junction from each well, of the area and perimeter given in nm2 and
    nm by net, to the substrate."""
    return {EXTRACTED: Variant(EXTRACTED, "extracted", text),
            JUNCTIONS: Variant(JUNCTIONS, "extracted with the well junctions", well_junctions(text, wells))}


def job_name(variant: str, corner: str, bench: str, seed: int | None = None, ibias: float | None = None) -> str:
    sample = f"_seed_{seed:03d}" if seed is not None else ""
    bias = f"_ibias_{round(ibias * 1e9)}na" if ibias is not None else ""
    return f"{variant}_{corner}{sample}_{bench}{bias}"


def window_cases() -> list[str]:
    return [DESIGN, *(name for name, _, _ in MISMATCH_ATTEMPTS)]


def plan(cases: dict[str, Variant], locked: dict[str, Corner]) -> list[Job]:
    tt = locked["tt"]
    jobs = []
    missing = [attempt.name for attempt in ATTEMPTS if attempt.name not in cases]
    if missing:
        raise StudyError(f"the study has no netlist of {', '.join(missing)}")

    # every case at tt, where a fixed gate level may leave the clamp on at 0.6 V, or a gate line that follows the
    # input hold a second state, and the bench refuse the run
    refusable = {level_name(level) for level in LEVELS} | {attempt[0] for attempt in BIAS_ATTEMPTS}
    apart = {EXTRACTED, JUNCTIONS, *(name for name, _, _ in MISMATCH_ATTEMPTS)}
    for case in cases.values():
        if case.name in apart:
            continue
        jobs += [Job(job_name(case.name, "tt", bench), bench, case.netlist, tt,
                     may_fail=bench == "dc_out" and case.name in refusable) for bench in ("dc_out", "op")]

    # the design, the shrunk M3 and the attempts at the locked corners
    spread = [DESIGN, "m3_smallest", "m3_narrow", *(attempt.name for attempt in ATTEMPTS if attempt.name != DESIGN)]
    for corner in locked.values():
        if corner.name == "tt":
            continue
        for name in spread:
            jobs.append(Job(job_name(name, corner.name, "dc_out"), "dc_out", cases[name].netlist, corner))

    # crossings
    for corner in CROSSINGS:
        jobs.append(Job(job_name(DESIGN, corner.name, "dc_out"), "dc_out", cases[DESIGN].netlist, corner))

    # mismatch samples, the design's also taken for its attempt
    for seed in range(1, SAMPLES + 1):
        jobs.append(Job(job_name(DESIGN, "tt", "dc_out", seed), "dc_out", cases[DESIGN].netlist, tt, seed,
                        mismatch=True))
    for attempt in ATTEMPTS:
        if attempt.name == DESIGN:
            continue
        for seed in range(1, CI_SAMPLES + 1):
            jobs.append(Job(job_name(attempt.name, "tt", "dc_out", seed), "dc_out", cases[attempt.name].netlist,
                            tt, seed, mismatch=True))

    # the design and the mismatch attempts at every corner, nominal and over the samples of CI, where the design's
    # nominal runs and its samples at tt are those above
    missing = [name for name in window_cases() if name not in cases]
    if missing:
        raise StudyError(f"the study has no netlist of {', '.join(missing)}")
    for name in window_cases():
        attempt = name != DESIGN
        netlist = cases[name].netlist
        for corner in locked.values():
            if attempt:
                jobs.append(Job(job_name(name, corner.name, "dc_out"), "dc_out", netlist, corner, may_fail=True))
            elif corner.name == "tt":
                continue
            jobs += [Job(job_name(name, corner.name, "dc_out", seed), "dc_out", netlist, corner, seed, mismatch=True,
                         may_fail=attempt) for seed in range(1, CI_SAMPLES + 1)]

    # the rows that an attempt may lose on the way, whose enable and overload runs of the design are planned with
    # the bias range
    for corner in locked.values():
        jobs.append(Job(job_name(DESIGN, corner.name, "powerdown"), "powerdown", cases[DESIGN].netlist, corner))
    for name, _, _ in MISMATCH_ATTEMPTS:
        for corner in locked.values():
            jobs += [Job(job_name(name, corner.name, bench), bench, cases[name].netlist, corner, may_fail=True)
                     for bench in WINDOW_BENCHES]

    # transfer
    for name in transfer_cases():
        jobs += [Job(job_name(name, "tt", bench), bench, cases[name].netlist, tt)
                 for bench in ("transfer", "transfer_op")]
    for corner in locked.values():
        if corner.name != "tt":
            jobs.append(Job(job_name(DESIGN, corner.name, "transfer"), "transfer", cases[DESIGN].netlist, corner))

    # bias range, enable and overload of the design and of each attempt at it, whose gate line that follows the
    # input may hold a second state that the dc_out bench refuses, or drift after a step so that the enable and
    # overload benches refuse the run as not settled
    for name in (DESIGN, *(attempt[0] for attempt in BIAS_ATTEMPTS)):
        netlist = cases[name].netlist
        attempt = name != DESIGN
        for corner in locked.values():
            jobs += [Job(job_name(name, corner.name, "dc_out", ibias=ibias), "dc_out", netlist, corner, ibias=ibias,
                         may_fail=attempt) for ibias in BIAS_LEVELS]
            jobs += [Job(job_name(name, corner.name, bench), bench, netlist, corner, may_fail=attempt)
                     for bench in ("enable", "overload")]
            if not attempt:
                continue
            jobs.append(Job(job_name(name, corner.name, "transfer"), "transfer", netlist, corner))
            if corner.name != "tt":
                jobs.append(Job(job_name(name, corner.name, "dc_out"), "dc_out", netlist, corner, may_fail=True))

    # the clamps
    for name, _, _ in CLAMP_CASES:
        for corner in locked.values():
            jobs.append(Job(job_name(name, corner.name, "overload"), "overload", cases[name].netlist, corner))
            if corner.name != "tt":
                jobs.append(Job(job_name(name, corner.name, "dc_out"), "dc_out", cases[name].netlist, corner))

    # the extracted netlist, whose samples may fail to converge and are then counted apart
    missing = [name for name in (EXTRACTED, JUNCTIONS) if name not in cases]
    if missing:
        raise StudyError(f"the study has no netlist of {', '.join(missing)}")
    if JUNCTION_CORNER not in locked:
        raise StudyError(f"the locked table has no corner {JUNCTION_CORNER} for the well junctions")
    missing = [name for name in EXTRACTED_CORNERS if name not in locked]
    if missing:
        raise StudyError(f"the locked table has no corner {', '.join(missing)} for the extracted samples")
    extracted = cases[EXTRACTED].netlist
    for name in EXTRACTED_CORNERS:
        jobs += [Job(job_name(EXTRACTED, name, "dc_out", seed), "dc_out", extracted, locked[name], seed,
                     mismatch=True, may_fail=True) for seed in range(1, SAMPLES + 1)]
    for corner in CROSSINGS:
        jobs.append(Job(job_name(EXTRACTED, corner.name, "dc_out"), "dc_out", extracted, corner))
    for corner in locked.values():
        jobs.append(Job(job_name(EXTRACTED, corner.name, "transfer"), "transfer", extracted, corner))
    hot = locked[JUNCTION_CORNER]
    for name in (EXTRACTED, JUNCTIONS):
        jobs += [Job(job_name(name, hot.name, bench), bench, cases[name].netlist, hot) for bench in JUNCTION_BENCHES]

    # each run keeps a folder of its own
    names = [job.name for job in jobs]
    repeated = sorted({name for name in names if names.count(name) > 1})
    if repeated:
        raise StudyError(f"the study plans {', '.join(repeated)} more than once")
    return jobs


def size_attempt(attempt: Attempt, root: Path) -> Sizing:
    """The sizing of the attempt's targets, its netlist written into a folder of its own."""
    folder = root / job_name(attempt.name, "tt", "sizing")
    folder.mkdir(parents=True, exist_ok=True)
    table = DeviceTable(sizing_corners()["tt"], folder)
    sized = sizing.size(table, attempt.targets)
    (folder / "bdrc.spice").write_text(sizing.schematic(sized).spice())
    return sized


def check_design(built: str, sized: str, shown: Path) -> None:
    """Refuse a built netlist that is not what the design's targets size."""
    if built == sized:
        return
    ours, theirs = built.splitlines(), sized.splitlines()
    line = next((k for k, (a, b) in enumerate(zip(ours, theirs)) if a != b), min(len(ours), len(theirs)))
    first = ours[line] if line < len(ours) else "its end"
    raise StudyError(f"{shown} is not what the design's targets size, from line {line + 1} ({first!r}), so rebuild "
                     f"it with python3 -m sahmir.build --build {shown.parent.parent} bdrc")


def collect(futures: dict[Future, str]) -> None:
    """Wait for every future, stopped at the first failure, which is named by its label."""
    done, _ = wait(list(futures), return_when=FIRST_EXCEPTION)
    for future in done:
        error = future.exception()
        if error is not None:
            raise StudyError(f"{futures[future]} failed: {error}")


def size_attempts(pool: ProcessPoolExecutor, root: Path) -> dict[str, Sizing]:
    futures = {attempt.name: pool.submit(size_attempt, attempt, root) for attempt in ATTEMPTS}
    collect({future: f"the sizing of {name}" for name, future in futures.items()})
    return {name: future.result() for name, future in futures.items()}


def run_jobs(pool: ProcessPoolExecutor, jobs: list[Job], root: Path,
             analysis: Future) -> tuple[dict[str, dict[str, float]], sizing.Analysis]:
    """Every job, and the sizing analysis already under way, stopped at the first failure."""
    futures = {job.name: pool.submit(perform, job, root) for job in jobs}
    collect({**{future: f"run {name}" for name, future in futures.items()}, analysis: "the sizing analysis"})
    return {name: future.result() for name, future in futures.items()}, analysis.result()


@dataclass
class Results:
    netlist: Path
    digest: str
    cases: dict[str, Variant]
    locked: dict[str, Corner]
    limits: dict[str, Limit]
    transfer: Limit
    attempts: tuple[Attempt, ...] = ATTEMPTS
    figures: dict[str, dict[str, float]] = field(default_factory=dict)
    analysis: sizing.Analysis | None = None
    rows: dict[str, Limit] = field(default_factory=dict)
    extracted: Path | None = None
    extracted_digest: str = ""
    wells: dict[str, tuple[int, int]] = field(default_factory=dict)
    commit: str = ""
    date: str = ""

    def get(self, variant: str, corner: str, bench: str, seed: int | None = None,
            ibias: float | None = None) -> dict[str, float]:
        name = job_name(variant, corner, bench, seed, ibias)
        if name not in self.figures:
            raise StudyError(f"the study has no result of run {name}")
        return self.figures[name]


def write_samples(results: Results, path: Path) -> int:
    """The ratio error of every extracted mismatch sample by seed, a run that failed left out, and the count
    written."""
    lines = ["seed,ratio_error_pct"]
    for seed in range(1, SAMPLES + 1):
        found = results.get(EXTRACTED, "tt", "dc_out", seed)
        if REFUSED in found:
            continue
        value = found.get("ratio_error_pct", math.nan)
        if not math.isfinite(value):
            raise StudyError(f"sample {seed} of the extracted netlist has no ratio error: {found!r}")
        lines.append(f"{seed},{value:.6g}")
    path.write_text("\n".join(lines) + "\n")
    return len(lines) - 1
