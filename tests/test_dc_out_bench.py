import math
import os
import subprocess
import sys

import pytest

from cases.bdrc_bench import PROJECT, STANDIN, dc_out, diode_current, environment, pmos_parameters

BENCH = PROJECT / "benches" / "dc_out.py"


def run_bench(folder, netlist, temp=27):
    variables = {**os.environ, "OMP_NUM_THREADS": "1", **environment(folder, netlist, temp)}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=PROJECT, env=variables, capture_output=True,
                            text=True, timeout=600)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result, figures


def standin(folder, forward, width=2):
    path = folder / "standin.spice"
    path.write_text(STANDIN.format(forward=forward, width=width))
    return path


@pytest.fixture(scope="module")
def trj_run(tmp_path_factory):
    folder = tmp_path_factory.mktemp("standin")
    temp = pmos_parameters()["trj"]
    return run_bench(folder, standin(folder, 0.8), temp), temp


def test_well_current_follows_the_diode_equation(trj_run):
    # at 0.8 V of forward bias the ideal term is within about 2% of all that PSP adds up, and the IIN well
    # at 0.1 V adds under a picoampere
    (result, figures), temp = trj_run
    assert result.returncode == 0, result.stderr
    expected = diode_current(2e-6, 0.8, temp) * 1e9
    assert figures["well_na"] == pytest.approx(expected, rel=0.05)


def test_standin_figures_by_hand(trj_run):
    # Iout is 10.1 uA (1 - exp(-(VDD - Vout) / 50 mV)), so 99% of the flat line is reached 50 mV ln 100 below
    # VDD, Iout at 0.6 V is 1% high, and rload draws 1 uA while IBIAS comes from its own supply
    (result, figures), _ = trj_run
    assert figures["drop_v"] == pytest.approx(0.05 * math.log(100), abs=1e-3)
    fall = 10.1e-6 * (math.exp(-0.6 / 0.05) - math.exp(-0.9 / 0.05))
    assert figures["rout_mohm"] == pytest.approx(0.3 / fall / 1e6, rel=0.01)
    assert figures["gain_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["ratio_error_pct"] == pytest.approx(1.0, abs=1e-3)
    assert figures["bias_ua"] == pytest.approx(1.0, abs=1e-3)


def test_the_bench_sees_every_forward_well(tmp_path):
    # the same stand-in at 0.75 V carries several times less, so a bench that missed A would read near zero
    result, figures = run_bench(tmp_path, standin(tmp_path, 0.75), pmos_parameters()["trj"])
    assert result.returncode == 0, result.stderr
    assert figures["well_na"] > 100


def test_missing_environment_exits_two(tmp_path):
    variables = {k: v for k, v in os.environ.items() if not k.startswith("SIGNOFF_")}
    result = subprocess.run([sys.executable, str(BENCH)], cwd=PROJECT, env=variables, capture_output=True,
                            text=True, timeout=60)
    assert result.returncode == 2
    assert "SIGNOFF_HEADER" in result.stderr


def test_a_broken_netlist_exits_one(tmp_path):
    path = standin(tmp_path, 0.8).read_text().replace("sg13_lv_pmos w=2u", "nosuchmodel w=2u")
    (tmp_path / "broken.spice").write_text(path)
    result, figures = run_bench(tmp_path, tmp_path / "broken.spice")
    assert result.returncode == 1
    assert figures == {}


def test_a_netlist_without_a_signal_well_exits_one(tmp_path):
    text = standin(tmp_path, 0.8).read_text().replace("XW_B VDD VDD VDD B", "XW_B VDD VDD VDD VDD")
    (tmp_path / "nowell.spice").write_text(text)
    result, figures = run_bench(tmp_path, tmp_path / "nowell.spice")
    assert result.returncode == 1
    assert "bulk on B" in result.stderr


@pytest.mark.parametrize("text, message", [("0 1e-5\n0.005\n", "1 columns, not 2"), ("0 1e-5\n0.005 x\n", "not two numbers")])
def test_a_garbled_sweep_file_fails(tmp_path, text, message):
    path = tmp_path / "sweep.txt"
    path.write_text(text)
    with pytest.raises(dc_out.measure.MeasureError, match=message):
        dc_out.read_sweep(path)


def test_a_missing_sweep_file_fails(tmp_path):
    with pytest.raises(dc_out.measure.MeasureError, match="missing"):
        dc_out.read_sweep(tmp_path / "sweep.txt")
