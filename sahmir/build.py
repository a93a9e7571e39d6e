import argparse
import sys
from pathlib import Path

from . import cells
from .blocks import DUMMIED, bdrc
from .cells import CELLS
from .kit import KitError
from .ngspice import SimulationError
from .sizing.bdrc import SizingError

BLOCKS = {"bdrc": bdrc}

# what a refused size, a missing kit or a failed sizing run raises, each reported as one line
REFUSALS = (KitError, SimulationError, SizingError, TypeError, ValueError)


def dummied(name: str) -> dict[str, tuple[str, ...]] | None:
    """Cells of a built layout that hold devices drawn with dummies at their ends, None for a layout not built here."""
    if name in CELLS:
        return cells.dummied(name)
    if name in DUMMIED:
        return DUMMIED[name](name)
    return None


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahmir.build")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("cells", nargs="*", default=sorted(CELLS) + sorted(BLOCKS))
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        if name not in CELLS and name not in BLOCKS:
            known = sorted(CELLS) + sorted(BLOCKS)
            parser.error(f"cell {name!r} is unknown; known cells are {', '.join(known)}")
        try:
            cell = CELLS[name]() if name in CELLS else BLOCKS[name](arguments.build)
            cell.write(arguments.build)
        except REFUSALS as error:
            print(f"{parser.prog}: {name}: {type(error).__name__}: {error}", file=sys.stderr)
            sys.exit(1)
        print(f"built {name}")


if __name__ == "__main__":
    main()
