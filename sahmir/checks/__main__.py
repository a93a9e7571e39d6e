import argparse
import sys
from pathlib import Path

from ..build import dummied
from ..kit import KitError
from .rings_and_dummies import LayoutCheckError, inspect


def main(argv=None) -> int:
    parser = argparse.ArgumentParser(prog="python -m sahmir.checks",
                                     description="guard rings of every device and dummies of every array, "
                                                 "from the GDS and the cell's description of its dummies")
    parser.add_argument("layouts", nargs="+", type=Path, metavar="GDS")
    arguments = parser.parse_args(argv)

    arrays = 0
    lone = 0
    devices = 0
    failures = 0
    for path in arguments.layouts:
        try:
            found = inspect(path, dummied)
        except (LayoutCheckError, KitError) as error:
            print(f"{path}: fail: {error}")
            failures += 1
            continue
        for array in found.arrays:
            print(array.line())
            lone += array.lone
            arrays += not array.lone
            failures += bool(array.problems)
        if not found.described:
            print(f"{path}: no description of its dummies, so its arrays are judged from the layout alone")
        for entry in found.dummied:
            print(entry.line())
            devices += len(entry.devices)
            failures += bool(entry.problems)

    verdict = "FAIL" if failures else "PASS"
    print(f"layout check {verdict}: {len(arguments.layouts)} layouts, {arrays} arrays, {lone} lone devices, "
          f"{devices} devices with dummies by description, {failures} failing")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
