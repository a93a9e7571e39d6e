import argparse
from pathlib import Path

from .blocks import bdrc
from .cells import CELLS

BLOCKS = {"bdrc": bdrc}


def main(argv=None):
    parser = argparse.ArgumentParser(prog="python -m sahmir.build")
    parser.add_argument("--build", type=Path, default=Path("build"))
    parser.add_argument("cells", nargs="*", default=sorted(CELLS) + sorted(BLOCKS))
    arguments = parser.parse_args(argv)
    for name in arguments.cells:
        if name in CELLS:
            CELLS[name]().write(arguments.build)
        elif name in BLOCKS:
            BLOCKS[name](arguments.build).write(arguments.build)
        else:
            known = sorted(CELLS) + sorted(BLOCKS)
            parser.error(f"cell {name!r} is unknown; known cells are {', '.join(known)}")
        print(f"built {name}")


if __name__ == "__main__":
    main()
