import hashlib
import json
import subprocess
from pathlib import Path

IDENTITY = ["-c", "user.name=sahmir", "-c", "user.email=sahmir@localhost"]
NETLIST = "* schematic stand-in\n.subckt bdrc VDD VSS IIN IOUT IBIAS EN\n.ends bdrc\n"


def git(folder: Path, *words: str) -> str:
    return subprocess.run(["git", *IDENTITY, "-C", str(folder), *words], check=True, capture_output=True,
                          text=True).stdout


def project(folder: Path) -> str:
    """A project of one committed netlist and its short commit."""
    (folder / "netlist").mkdir(parents=True)
    (folder / "netlist" / "bdrc.spice").write_text(NETLIST)
    git(folder, "init", "-q")
    git(folder, "add", "netlist/bdrc.spice")
    git(folder, "commit", "-q", "-m", "netlist")
    return git(folder, "rev-parse", "--short=12", "HEAD").strip()


def report(path: Path, netlist: str = NETLIST) -> Path:
    """A sign-off report that read the given netlist and one built file that git does not track."""
    path.parent.mkdir(parents=True, exist_ok=True)
    inputs = {"netlist/bdrc.spice": hashlib.sha256(netlist.encode()).hexdigest(),
              "build/gds/bdrc.gds": "0" * 64}
    path.write_text(json.dumps({"verdict": "OPEN", "inputs": inputs}))
    return path
