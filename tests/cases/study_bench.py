import os
import sys
from pathlib import Path

# the package of this tree comes first, as in the bench that this stands in for
sys.path.insert(0, str(Path(__file__).resolve().parents[2]))

from sahmir import ngspice  # noqa: E402
from sahmir.study.runs import FIGURES, NODE_FIGURES  # noqa: E402

PATH = Path(__file__).resolve()

# the stand-in runs the netlist that the study hands to the bench as its whole deck
PRINTS = """figures
v1 top 0 1.2
r1 top 0 1k
.control
op
let drop_v = 0.25
let rout_mohm = 100
let gain_error_pct = 0.1
let ratio_error_pct = -0.1
let well_na = 1
let bias_ua = 3
let regulation = 4.5
let rout_ac_mohm = 120
let x_v = 0.96
let a_v = 0.61
print drop_v rout_mohm gain_error_pct ratio_error_pct well_na bias_ua regulation rout_ac_mohm x_v a_v
.endc
.end
"""


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    (folder / "nodes").write_text(" ".join(sys.argv[1:]))
    deck = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    text = ngspice.run(deck, folder / "standin", "standin")
    for name, value in ngspice.values(text, [*FIGURES, *NODE_FIGURES]).items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
