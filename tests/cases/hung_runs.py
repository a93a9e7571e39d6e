import os
import time
from pathlib import Path

# count never reaches one, so the loop and the run never end
HUNG = """hung
v1 top 0 1.2
r1 top 0 1k
.control
op
let count = 0
while count < 1
let count = 0
end
.endc
.end
"""


def running_in(folder: Path, wait: float = 5.0) -> list[int]:
    """The processes whose working folder is the given one, once none is left or the wait is over."""
    folder = folder.resolve()
    deadline = time.monotonic() + wait
    while True:
        found = []
        for entry in Path("/proc").iterdir():
            if not entry.name.isdigit():
                continue
            # a process that ends during the scan or a zombie has no readable working folder
            try:
                if Path(os.readlink(entry / "cwd")) == folder:
                    found.append(int(entry.name))
            except OSError:
                continue
        if not found or time.monotonic() > deadline:
            return found
        time.sleep(0.1)
