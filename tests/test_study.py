from pathlib import Path

import pytest

from sahmir.kit import models_dir
from sahmir.ngspice import SimulationError
from sahmir.study.netlist import LEVEL_NET, LEVEL_SOURCE, NetlistError, gates_at, shrink_m3, strap_gates
from sahmir.study.runs import Corner, StudyError, bench_figures, header, limits, read_loop, vector

NETLIST = (Path(__file__).parent / "cases" / "study_bdrc.spice").read_text()
GATED = {"XM1", "XM2", "XM3", "XM4", "XM5", "XM6"}


def devices(text):
    """Each line of the bdrc cell by its first word, continuation lines joined."""
    body = text.split(".subckt bdrc", 1)[1].split(".ends bdrc", 1)[0].replace("\n+", "")
    return {line.split()[0]: line.split() for line in body.splitlines()[1:] if line.strip()}


def test_strap_moves_only_the_gates_of_m1_to_m6():
    before, after = devices(NETLIST), devices(strap_gates(NETLIST, "VSS"))
    assert after.keys() == before.keys()
    for name, words in before.items():
        if name in GATED:
            assert after[name] == [*words[:2], "VSS", *words[3:]]
        else:
            assert after[name] == words
    assert strap_gates(NETLIST).split(".ends bdrc")[1] == NETLIST.split(".ends bdrc")[1]


def test_gate_level_is_a_source_in_the_cell():
    after = devices(gates_at(NETLIST, 0.35))
    assert after[LEVEL_SOURCE] == [LEVEL_SOURCE, LEVEL_NET, "VSS", "dc", "0.35"]
    assert {name for name, words in after.items() if words[2] == LEVEL_NET} == GATED


def test_shrink_changes_only_the_size_of_m3():
    before, after = devices(NETLIST), devices(shrink_m3(NETLIST))
    assert {name for name in before if after[name] != before[name]} == {"XM3"}
    assert after["XM3"] == ["XM3", "A", "VG", "VDD", "X", "sg13_lv_pmos", "w=0.15u", "l=0.13u", "ng=1"]
    assert "XM3 A VG VDD X sg13_lv_pmos w=1u l=1u ng=1" in shrink_m3(NETLIST)


@pytest.mark.parametrize("edit", [shrink_m3, strap_gates])
def test_a_netlist_without_one_m3_is_refused(edit):
    lacking = "\n".join(line for line in NETLIST.splitlines() if not line.startswith("XM3 A VG VDD X sg13_lv_pmos w=2"))
    doubled = NETLIST.replace("XS2 ", "XM3 A VG VDD X sg13_lv_pmos w=1u l=1u ng=1\nXS2 ")
    with pytest.raises(NetlistError, match="no device M3"):
        edit(lacking)
    with pytest.raises(NetlistError, match="2 lines for device M3"):
        edit(doubled)


def test_header_lines():
    text = header(Corner("ss_hot", "ss", 125, "wcs", "wcs"), seed=7, vdd=1.2).splitlines()
    assert f".lib {models_dir() / 'cornerMOSlv.lib'} mos_ss" in text
    assert f".lib {models_dir() / 'cornerRES.lib'} res_wcs" in text
    assert ".temp 125" in text
    assert ".option seed=7" in text
    assert ".param vdd=1.2" in text
    sampled = header(Corner("tt", "tt", 27), seed=3, mismatch=True).splitlines()
    assert f".lib {models_dir() / 'cornerMOSlv.lib'} mos_tt_mismatch" in sampled
    assert ".option seed=3" in sampled


AMPLIFIER = ("XM3", "sg13_lv_pmos")
SINKS = [("XIB2_1", "sg13_lv_nmos"), ("XIB2_2", "sg13_lv_nmos")]


def printed(values):
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items())


def test_loop_gain_adds_the_sink_units():
    text = printed({vector(*AMPLIFIER, "gmb"): 2e-6, vector(*AMPLIFIER, "gds"): 1e-7,
                    vector(*SINKS[0], "gds"): 5e-8, vector(*SINKS[1], "gds"): 5e-8})
    loop = read_loop(text, AMPLIFIER, SINKS)
    assert loop.sink_gds == pytest.approx(1e-7)
    assert loop.gain == pytest.approx(10)


def test_a_missing_sink_value_raises():
    text = printed({vector(*AMPLIFIER, "gmb"): 2e-6, vector(*AMPLIFIER, "gds"): 1e-7,
                    vector(*SINKS[0], "gds"): 5e-8})
    with pytest.raises(SimulationError, match="xib2_2"):
        read_loop(text, AMPLIFIER, SINKS)


def test_limits_just_past_each_bound():
    rows = limits()
    drop, rout = rows["drop_v"], rows["rout_mohm"]
    assert drop.met(drop.upper) and not drop.met(drop.upper + 1e-6)
    assert rout.met(rout.lower) and not rout.met(rout.lower - 1e-6)
    with pytest.raises(StudyError):
        rout.met(float("nan"))


def test_bench_output_is_read_whole():
    text = "drop_v = 0.25\nrout_mohm = 100\ngain_error_pct = 0.1\nratio_error_pct = -0.1\nwell_na = 1\nbias_ua = 3\n"
    assert bench_figures(text, Path("run"))["rout_mohm"] == 100
    with pytest.raises(StudyError, match="unreadable"):
        bench_figures(text + "warning: something\n", Path("run"))
    with pytest.raises(StudyError, match="bias_ua"):
        bench_figures(text.replace("bias_ua = 3\n", ""), Path("run"))
