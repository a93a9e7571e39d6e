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


@pytest.mark.parametrize("given, drop", [(None, 1.0), ("8e-07", 0.8), ("1.2e-06", 1.2)])
def test_the_sign_off_value_of_ibias_replaces_the_deck_default(tmp_path, given, drop):
    # the stand-in drops V(IBIAS), which rbias sets to IBIAS times 1 MOhm, from VDD to IIN
    standin = standin_text(0.3, 1).replace("rin VDD IIN 10k", "ein IIN VDD IBIAS VSS -1")
    bench = BENCH.read_text()
    if given is not None:
        bench = bench.replace(".end\n", f".param ibias={given}\n.end\n")
    deck = tmp_path / "dc_in.sp"
    deck.write_text(bench)
    assert ngspice.values(run_deck(deck, tmp_path, standin), ["drop_v"])["drop_v"] == pytest.approx(drop, rel=1e-4)
