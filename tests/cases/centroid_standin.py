from pathlib import Path

BENCH = Path(__file__).resolve().parents[2] / "benches" / "centroid_dc.sp"

# A is a 10 kOhm resistor from DA to S, and each output draws its ratio times V(G) / 10 kOhm
STANDIN = """.subckt centroid da db dc dd g s vss
ra da s 10k
gb db s g s {ratio_b / 10k}
gc dc s g s {ratio_c / 10k}
gd dd s g s {ratio_d / 10k}
.ends centroid
"""


def deck(ratios: tuple[float, float, float], vdd: float = 1.2) -> str:
    """The bench with the stand-in in place of the extracted cell, as one deck."""
    title, body = BENCH.read_text().split("\n", 1)
    names = ("ratio_b", "ratio_c", "ratio_d")
    parameters = "\n".join(f".param {name} = {value!r}" for name, value in zip(names, ratios))
    return f"{title}\n.param vdd = {vdd}\n{parameters}\n{STANDIN}\n{body}"
