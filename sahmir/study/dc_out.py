import sys
from pathlib import Path

# the package of this tree comes first, as in the bench whose deck this runs
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sahmir.study.runs import bench_module, measured_with_nodes  # noqa: E402


def main() -> int:
    if len(sys.argv) != 3:
        print("dc_out: the study names no nodes X and A", file=sys.stderr)
        return 2
    bench = bench_module()
    nodes = (sys.argv[1], sys.argv[2])
    return bench.command("dc_out", lambda *given: measured_with_nodes(bench, *given, nodes=nodes))


if __name__ == "__main__":
    sys.exit(main())
