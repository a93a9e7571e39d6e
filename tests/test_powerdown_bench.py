import pytest

from cases.bdrc_bench import PROJECT, run_deck
from cases.enable_bench import powerdown
from sahmir import ngspice

BENCH = PROJECT / "benches" / "powerdown.sp"


def run(folder, standin):
    return ngspice.values(run_deck(BENCH, folder, standin), ["ipd_na"])["ipd_na"]


def test_supply_current_by_hand(tmp_path):
    # 1.2 V across 1.2 GOhm to VSS is 1 nA and 0.6 V across 200 MOhm to IOUT is 3 nA, so a bench that misses
    # the IOUT path reads 1 nA, and one that leaves Iin on reads over 10 uA through the 10 kOhm to IIN
    assert run(tmp_path, powerdown("1.2g", "200meg")) == pytest.approx(4.0, rel=1e-6)


def test_without_the_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, powerdown("1.2g", "200meg").replace(".subckt bdrc", ".subckt other"))
