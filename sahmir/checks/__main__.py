import argparse
import sys
from pathlib import Path

from ..kit import KitError
from .rings_and_dummies import LayoutCheckError, check


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sahmir.checks",
                                     description="guard rings of every device and dummies of every array, "
                                                 "from the GDS alone")
    parser.add_argument("layouts", nargs="+", type=Path, metavar="GDS")
    arguments = parser.parse_args(argv)

    arrays = 0
    lone = 0
    failures = 0
    for path in arguments.layouts:
        try:
            found = check(path)
        except (LayoutCheckError, KitError) as error:
            print(f"{path}: fail: {error}")
            failures += 1
            continue
        for array in found:
            print(array.line())
            lone += array.lone
            arrays += not array.lone
            failures += bool(array.problems)

    verdict = "FAIL" if failures else "PASS"
    print(f"layout check {verdict}: {len(arguments.layouts)} layouts, {arrays} arrays, {lone} lone devices, "
          f"{failures} failing")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
