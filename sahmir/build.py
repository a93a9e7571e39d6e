import argparse
from pathlib import Path

from .cells import CELLS


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahmir.build")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("cells", nargs="*", default=sorted(CELLS))
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        if name not in CELLS:
            parser.error(f"cell {name!r} is unknown; known cells are {', '.join(sorted(CELLS))}")
        CELLS[name]().write(arguments.build)
        print(f"built {name}")


if __name__ == "__main__":
    main()
