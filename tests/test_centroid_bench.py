import itertools
import os
import re
import subprocess

import pytest

from cases.centroid_standin import deck

FIGURE = re.compile(r"^error_pct\s*=\s*(\S+)$", re.MULTILINE)


def run(text, folder):
    path = folder / "bench.sp"
    path.write_text(text)
    environment = {**os.environ, "OMP_NUM_THREADS": "1", "HOME": str(folder)}
    result = subprocess.run(["ngspice", "-b", str(path)], cwd=folder, env=environment, capture_output=True,
                            text=True, timeout=60)
    return result, FIGURE.findall(result.stdout)


# hand calculation: the error of an output is |ratio - 1| in percent, and the bench prints the largest
@pytest.mark.parametrize("ratios", list(itertools.permutations((1.0005, 0.999, 1.0002))))
def test_largest_error_in_every_order(ratios, tmp_path):
    result, figures = run(deck(ratios), tmp_path)
    assert result.returncode == 0, result.stderr
    assert len(figures) == 1
    assert float(figures[0]) == pytest.approx(0.1, rel=1e-6)


@pytest.mark.parametrize("ratios, expected", [((1.001, 1.0, 1.0), 0.1), ((1.0, 1.0, 0.99899), 0.101),
                                              ((1.0, 1.0, 1.0), 0.0)])
def test_errors_at_and_past_the_limit(ratios, expected, tmp_path):
    result, figures = run(deck(ratios), tmp_path)
    assert result.returncode == 0, result.stderr
    assert float(figures[0]) == pytest.approx(expected, rel=1e-6, abs=1e-9)


def test_bench_without_the_cell_gives_no_figure(tmp_path):
    text = deck((1.0, 1.0, 1.0)).replace(".subckt centroid", ".subckt other")
    result, figures = run(text, tmp_path)
    assert figures == []
