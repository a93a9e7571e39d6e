import datetime
import hashlib
import json
import subprocess
from pathlib import Path

# the tracked files that decide what a run builds and measures
SOURCES = ("sahmir", "benches", "netlist", "lef", "signoff", "tests/faults", "pyproject.toml", "Makefile")

# the file beside the study's samples that names the run that wrote them
STUDY_STAMP = "run.txt"


class ProvenanceError(RuntimeError):
    pass


def git(project: Path, *words: str) -> bytes:
    try:
        done = subprocess.run(["git", "-C", str(project), *words], capture_output=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired) as error:
        raise ProvenanceError(f"git {' '.join(words)} could not run in {project}: {error}") from None
    if done.returncode != 0:
        raise ProvenanceError(f"git {' '.join(words)} failed in {project}: {done.stderr.decode(errors='replace').strip()}")
    return done.stdout


def commit(project: Path) -> str:
    """The last commit that changed a tracked source, refused while a tracked source differs from HEAD.

    A commit of documents alone, such as redrawn plots, leaves the name as it was, so a rerun on the same run writes
    the same captions.
    """
    head = git(project, "rev-parse", "--short=12", "HEAD").decode().strip()
    changed = git(project, "status", "--porcelain", "--untracked-files=no", "--", *SOURCES).decode().splitlines()
    if changed:
        raise ProvenanceError(f"{len(changed)} tracked sources differ from commit {head}, among them {changed[0][3:]}")
    last = git(project, "log", "-1", "--format=%h", "--abbrev=12", "--", *SOURCES).decode().strip()
    if not last:
        raise ProvenanceError(f"no commit up to {head} holds a tracked source")
    return last


def run_commit(project: Path, report: Path) -> str:
    """The last commit that changed a tracked source, refused unless every tracked input of the sign-off report is
    HEAD's file."""
    head = commit(project)
    try:
        inputs = json.loads(report.read_text())["inputs"]
    except FileNotFoundError:
        raise ProvenanceError(f"the sign-off report {report} is missing") from None
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise ProvenanceError(f"the sign-off report {report} has no list of inputs: {error}") from None
    if not isinstance(inputs, dict) or not inputs:
        raise ProvenanceError(f"the sign-off report {report} lists no inputs")
    tracked = set(git(project, "ls-files", "-z").decode().split("\0"))
    for path, digest in sorted(inputs.items()):
        if path not in tracked:
            continue
        committed = hashlib.sha256(git(project, "show", f"HEAD:{path}")).hexdigest()
        if committed != digest:
            raise ProvenanceError(f"the run read {path} with sha256 {str(digest)[:12]}, and commit {head} holds "
                                  f"sha256 {committed[:12]}")
    return head


def date(path: Path) -> str:
    """The time a file was last written, in UTC to the minute."""
    try:
        seconds = path.stat().st_mtime
    except FileNotFoundError:
        raise ProvenanceError(f"{path} is missing") from None
    return datetime.datetime.fromtimestamp(seconds, datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def now() -> str:
    return datetime.datetime.now(datetime.timezone.utc).strftime("%Y-%m-%d %H:%M UTC")


def write_stamp(folder: Path, commit: str, started: str) -> Path:
    """The stamp of a study run beside its samples."""
    path = folder / STUDY_STAMP
    path.write_text(f"commit {commit}\ndate {started}\n")
    return path


def read_stamp(path: Path) -> tuple[str, str]:
    """The commit and start of the study run that wrote a stamp."""
    try:
        text = path.read_text()
    except FileNotFoundError:
        raise ProvenanceError(f"{path} is missing") from None
    except (OSError, UnicodeDecodeError) as error:
        raise ProvenanceError(f"{path} is unreadable: {error}") from None
    found = dict(line.split(" ", 1) for line in text.splitlines() if " " in line)
    if set(found) != {"commit", "date"} or len(text.splitlines()) != 2:
        raise ProvenanceError(f"{path} does not hold one commit line and one date line")
    return found["commit"], found["date"]
