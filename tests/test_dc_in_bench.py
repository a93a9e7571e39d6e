import pytest

from cases.bdrc_bench import PROJECT, run_deck, standin_text
from sahmir import ngspice

BENCH = PROJECT / "benches" / "dc_in.sp"


def run(folder, standin):
    return ngspice.values(run_deck(BENCH, folder, standin), ["drop_v"])["drop_v"]


def test_input_drop_by_hand(tmp_path):
    # 10 uA through the stand-in's 10 kOhm from VDD to IIN drops 0.1 V
    assert run(tmp_path, standin_text(0.3, 1)) == pytest.approx(0.1, rel=1e-4)


def test_input_drop_without_the_cell_fails(tmp_path):
    with pytest.raises(ngspice.SimulationError):
        run(tmp_path, standin_text(0.3, 1).replace(".subckt bdrc", ".subckt other"))
