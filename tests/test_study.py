import math
import re
import subprocess
import sys
from pathlib import Path

import pytest

from cases import study_bench
from cases.bdrc_bench import header as bench_header
from cases.enable_bench import powerdown
from cases.hung_runs import HUNG, running_in
from cases.transfer_bench import cell, linear
from sahmir import ngspice
from sahmir.kit import models_dir
from sahmir.ngspice import SimulationError
from sahmir.study import runs
from sahmir.measure import MeasureError
from sahmir.study.netlist import (LEVEL_NET, LEVEL_SOURCE, NetlistError, add, all_on_copy, cascode_nodes,
                                  clamp_from_vdd, clamp_from_x, clamp_on_x, copy_into_bias_diode, diode_clamp,
                                  drop_clamp, gate_line_m3, gates_at, long_clamp, long_clamp_on_vg, narrow_m3,
                                  nmos_clamp, remove, replica_on_copy, shrink_m3, split_gate_line, stack, strap_gates,
                                  well_junctions, well_node, wide_clamp_on_vg)
from sahmir.study.runs import (POINTS, Corner, Job, Limit, StudyError, bench_deck, bench_figures, extract, header,
                               limits, own_limit, read_loop, read_points, transfer_op_deck, vector)
from sahmir.study.study import (ATTEMPTS, BIAS_ATTEMPTS, BIAS_LEVELS, CI_SAMPLES, CLAMP_CASES, CROSSINGS, DESIGN,
                                EXTRACTED, EXTRACTED_CORNERS, JUNCTIONS, LEVELS, MISMATCH_ATTEMPTS, SAMPLES, WINDOW_BENCHES,
                                Results,
                                check_design, extracted_cases, job_name, level_name, plan, transfer_cases, variants,
                                window_cases, write_samples)

NETLIST = (Path(__file__).parent / "cases" / "study_bdrc.spice").read_text()
EXTRACTED_NETLIST = (Path(__file__).parent / "cases" / "study_extracted.spice").read_text()
LANDED = (Path(__file__).parent / "cases" / "study_landed.spice").read_text()

# area in nm2 and perimeter in nm of the drawn wells, those of the design for A, X, IIN and VDD
DRAWN_WELLS = {"A": (74_370_000, 34_900), "X": (235_852_800, 84_320), "IIN": (779_130_400, 119_080),
               "VDD": (201_308_800, 64_880)}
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


def test_narrow_m3_changes_only_its_size():
    before, after = devices(NETLIST), devices(narrow_m3(NETLIST))
    assert {name for name in before if after[name] != before[name]} == {"XM3"}
    assert after["XM3"] == ["XM3", "A", "VG", "VDD", "X", "sg13_lv_pmos", "w=0.15u", "l=10u", "ng=1"]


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
SWITCH = [("XS2_1", "sg13_lv_nmos"), ("XS2_2", "sg13_lv_nmos")]


def printed(values):
    return "\n".join(f"{name} = {value:.10e}" for name, value in values.items())


def loop_values(switch=SWITCH):
    """gmb3 2 uS and gds3 10 nS, two sink units of 50 nS, the lower switch unit at gm 10 uS, gmb 2 uS and gds
    1 uS, the upper at twice each."""
    values = {vector(*AMPLIFIER, "gmb"): 2e-6, vector(*AMPLIFIER, "gds"): 1e-8,
              vector(*SINKS[0], "gds"): 5e-8, vector(*SINKS[1], "gds"): 5e-8}
    for unit, scale in zip(switch, (1, 2)):
        values.update({vector(*unit, "gm"): 10e-6 * scale, vector(*unit, "gmb"): 2e-6 * scale,
                       vector(*unit, "gds"): 1e-6 * scale})
    return values


def test_loop_gain_takes_the_switch_stack_by_hand():
    loop = read_loop(printed(loop_values()), AMPLIFIER, SINKS, SWITCH)

    # the sinks give 1 / 100 nS = 10 MOhm; each unit adds 1 / gds and (gm + gmb) / gds, 12 for both, times what is
    # below it: 10 + 1 + 120 = 131 MOhm, then 131 + 0.5 + 1572 = 1703.5 MOhm
    assert loop.sink_gds == pytest.approx(1e-7)
    assert loop.leg == pytest.approx(1703.5e6)

    # A3 = gmb3 / (gds3 + 1 / leg) = 2 uS / (10 nS + 0.587 nS) = 188.9
    assert loop.gain == pytest.approx(2e-6 / (1e-8 + 1 / 1703.5e6))
    assert loop.gain == pytest.approx(188.9, abs=0.1)

    # the upper unit at the bottom gives 10 + 0.5 + 120 = 130.5 MOhm, then 130.5 + 1 + 1566 = 1697.5 MOhm
    swapped = read_loop(printed(loop_values()), AMPLIFIER, SINKS, SWITCH[::-1])
    assert swapped.leg == pytest.approx(1697.5e6)


def test_a_missing_sink_or_switch_value_raises():
    values = loop_values()
    del values[vector(*SINKS[1], "gds")]
    with pytest.raises(SimulationError, match="xib2_2"):
        read_loop(printed(values), AMPLIFIER, SINKS, SWITCH)
    values = loop_values()
    del values[vector(*SWITCH[0], "gmb")]
    with pytest.raises(SimulationError, match=re.escape("xs2_1.nsg13_lv_nmos[gmb]")):
        read_loop(printed(values), AMPLIFIER, SINKS, SWITCH)
    with pytest.raises(StudyError, match="switch of IB2 has no unit"):
        read_loop(printed(loop_values()), AMPLIFIER, SINKS, [])


STACKED = NETLIST.replace("XS2 A EN S2 VSS sg13_lv_nmos w=2u l=2u ng=1\n",
                          "XS2_1 XS2_n1 EN S2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1\n"
                          "XS2_2 A EN XS2_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1\n")


def test_switch_units_run_from_the_sink_up_whatever_their_order():
    assert STACKED != NETLIST
    assert stack(STACKED, "S2", "IB2") == SWITCH
    lines = STACKED.splitlines(keepends=True)
    first = next(k for k, line in enumerate(lines) if line.startswith("XS2_1"))
    lines[first], lines[first + 1] = lines[first + 1], lines[first]
    assert stack("".join(lines), "S2", "IB2") == SWITCH

    # the names do not set the order
    renamed = STACKED.replace("XS2_1 ", "XS2_9 ").replace("XS2_2 ", "XS2_1 ").replace("XS2_9 ", "XS2_2 ")
    assert stack(renamed, "S2", "IB2") == SWITCH[::-1]
    assert stack(NETLIST, "S2", "IB2") == [("XS2", "sg13_lv_nmos")]


def test_a_broken_switch_stack_is_refused():
    with pytest.raises(NetlistError, match="0 units of S2 have their source on XS2_N1"):
        stack(STACKED.replace("XS2_2 A EN XS2_n1", "XS2_2 A EN S9"), "S2", "IB2")
    with pytest.raises(NetlistError, match="2 drain nets"):
        stack(STACKED.replace("XIB2_2 S2 ", "XIB2_2 S3 "), "S2", "IB2")
    with pytest.raises(NetlistError, match="no unit of S2"):
        stack(STACKED.replace("XS2_", "XT2_"), "S2", "IB2")


def test_limits_just_past_each_bound():
    rows = limits()
    drop, rout = rows["drop_v"], rows["rout_mohm"]
    assert drop.met(drop.upper) and not drop.met(drop.upper + 1e-6)
    assert rout.met(rout.lower) and not rout.met(rout.lower - 1e-6)
    with pytest.raises(StudyError):
        rout.met(float("nan"))
    regulation = own_limit("regulation", "dc_out")
    assert regulation.met(3) and not regulation.met(3 - 1e-6)
    transfer = own_limit("transfer", "transfer")
    assert transfer.met(3) and not transfer.met(3 + 1e-6)


def test_own_rows_are_the_projects():
    regulation = own_limit("regulation", "dc_out")
    assert (regulation.figure, regulation.lower, regulation.upper, regulation.own) == ("regulation", 3, None, True)
    assert regulation.text == "at least 3"
    transfer = own_limit("transfer", "transfer")
    assert (transfer.figure, transfer.upper, transfer.stretch, transfer.own) == ("transfer_error_pct", 3, True, True)
    assert not limits()["rout_mohm"].own


def test_an_own_row_missing_twice_or_on_another_bench_is_refused(tmp_path):
    with pytest.raises(StudyError, match="judges a figure of dc_out, not of transfer"):
        own_limit("regulation", "transfer")
    path = tmp_path / "own.toml"
    row = '[[spec]]\nname = "regulation"\nfigure = "dc_out.regulation"\nmin = 3\n'
    path.write_text(row)
    assert own_limit("regulation", "dc_out", path).lower == 3
    path.write_text(row + row)
    with pytest.raises(StudyError, match="2 rows named regulation"):
        own_limit("regulation", "dc_out", path)
    with pytest.raises(StudyError, match="0 rows named transfer"):
        own_limit("transfer", "transfer", path)
    path.write_text('[[spec]]\nname = "regulation"\nfigure = "dc_out.regulation"\n')
    with pytest.raises(StudyError, match="neither max nor min"):
        own_limit("regulation", "dc_out", path)
    path.write_text("[[spec]\n")
    with pytest.raises(StudyError, match="unreadable"):
        own_limit("regulation", "dc_out", path)


def test_bench_output_is_read_whole():
    text = ("drop_v = 0.25\nrout_mohm = 100\ngain_error_pct = 0.1\nratio_error_pct = -0.1\nwell_na = 1\nbias_ua = 3\n"
            "regulation = 4.5\nrout_ac_mohm = 120\n")
    assert bench_figures(text, Path("run"))["rout_mohm"] == 100
    assert bench_figures(text, Path("run"))["regulation"] == 4.5
    with pytest.raises(StudyError, match="regulation"):
        bench_figures(text.replace("regulation = 4.5\n", ""), Path("run"))
    with pytest.raises(StudyError, match="unreadable"):
        bench_figures(text + "warning: something\n", Path("run"))
    with pytest.raises(StudyError, match="bias_ua"):
        bench_figures(text.replace("bias_ua = 3\n", ""), Path("run"))


def bench_run(folder, deck, limit):
    """One run of the dc_out bench through the study, with the stand-in in place of the bench, which takes the deck
    in place of the netlist while the job keeps a netlist of the cell."""
    folder.mkdir()
    header_path, netlist_path = folder / "header.spice", folder / "bdrc.spice"
    header_path.write_text("* tt\n")
    netlist_path.write_text(deck)
    job = Job("standin_tt_dc_out", "dc_out", NETLIST, Corner("tt", "tt", 27))
    return runs.dc_out(job, folder, header_path, netlist_path, limit=limit)


def test_a_hung_bench_ends_at_its_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "NODES_BENCH", study_bench.PATH)
    folder = tmp_path / "hung"
    with pytest.raises(StudyError, match=re.escape(f"limit of 3 s in {folder}")):
        bench_run(folder, HUNG, 3)

    # the stand-in's ngspice had started and ends with it
    assert (folder / "standin" / "standin.sp").is_file()
    assert (folder / "command.log").is_file()
    assert running_in(folder / "standin") == []


def test_a_bench_within_its_limit_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "NODES_BENCH", study_bench.PATH)
    figures = bench_run(tmp_path / "figures", study_bench.PRINTS, 3)
    assert figures["rout_mohm"] == 100
    assert figures["ratio_error_pct"] == -0.1
    assert figures["regulation"] == 4.5
    assert (figures["x_v"], figures["a_v"]) == (0.96, 0.61)
    assert (tmp_path / "figures" / "nodes").read_text() == "X A"


def test_the_transfer_bench_takes_the_includes_after_its_title(tmp_path):
    lines = bench_deck("title\nbody one\nbody two\n", Path("h.spice"), Path("n.spice")).splitlines()
    assert lines == ["title", ".include h.spice", ".include n.spice", "body one", "body two"]
    for bench in ("\nbody\n", "title only"):
        with pytest.raises(StudyError, match="no title line"):
            bench_deck(bench, Path("h.spice"), Path("n.spice"))


def test_the_transfer_run_reads_the_bench_on_a_standin(tmp_path):
    # 2% less 0.1 uA / Iin is 0.571% at 7 uA and 1.091% at 11 uA, as in the bench's own test
    netlist = tmp_path / "bdrc.spice"
    netlist.write_text(cell(linear(1.02, -0.1)))
    found = runs.transfer(tmp_path / "run", bench_header(tmp_path), netlist)
    assert found["transfer_error_pct"] == pytest.approx(2 - 10 / 11, abs=1e-5)

    # a cell that the bench cannot run gives no figure
    netlist.write_text(cell("bout VDD IOUT i = i(vin) > 9u ? acos(2) : i(vin)"))
    with pytest.raises(SimulationError):
        runs.transfer(tmp_path / "garbled", bench_header(tmp_path), netlist)


WELLS = {"XM5": "IIN", "XM2": "IIN", "XM1": "A"}


def point_values(current, skip=()):
    values = {f"iout_{current}u": current * 1.01e-6, f"iin_{current}u": 0.9, f"vg_{current}u": 0.6,
              f"gate_{current}u": 0.55, f"ibe_xm5_{current}u": 1e-9, f"ibe_xm2_{current}u": -2e-9,
              f"ibe_xm1_{current}u": 4e-9}
    return {name: value for name, value in values.items() if name not in skip}


def test_the_transfer_points_add_the_well_currents_by_magnitude():
    text = "\n".join(printed(point_values(current)) for current in POINTS)
    found = read_points(text, WELLS)
    for current in POINTS:
        assert found[f"iout_{current}u"] == pytest.approx(current * 1.01e-6)
        assert found[f"gate_{current}u"] == 0.55
        assert found[f"well_{current}u"] == pytest.approx(7e-9)
        assert found[f"well_iin_{current}u"] == pytest.approx(3e-9)
        assert found[f"well_a_{current}u"] == pytest.approx(4e-9)


def test_a_missing_transfer_point_raises():
    text = "\n".join(printed(point_values(current, skip=("ibe_xm2_11u",))) for current in POINTS)
    with pytest.raises(SimulationError, match="ibe_xm2_11u"):
        read_points(text, WELLS)


def test_the_transfer_op_deck_steps_the_input():
    lines = transfer_op_deck(Path("h.spice"), Path("n.spice"), "GATE_LEVEL", WELLS).splitlines()
    alters = [line for line in lines if line.startswith("alter ")]
    assert alters == [f"alter iin dc = {current}u" for current in POINTS]
    for alter in alters:
        assert lines[lines.index(alter) + 1] == "op"
    assert "let gate_7u = v(xdut.gate_level)" in lines
    assert "let ibe_xm1_20u = @n.xdut.xm1.nsg13_lv_pmos[ibe]" in lines


def test_a_job_takes_only_the_benches_of_the_study():
    for bench in ("dc_out", "op", "transfer", "transfer_op", "enable", "overload", "powerdown"):
        Job(f"built_tt_{bench}", bench, NETLIST, Corner("tt", "tt", 27))
    with pytest.raises(StudyError, match="unknown bench 'tran'"):
        Job("built_tt_tran", "tran", NETLIST, Corner("tt", "tt", 27))


LOCKED = {"tt": Corner("tt", "tt", 27), "ss_hot": Corner("ss_hot", "ss", 125, "wcs", "wcs"),
          "ff_cold": Corner("ff_cold", "ff", -40, "bcs", "bcs"), "ff_hot": Corner("ff_hot", "ff", 125, "wcs", "wcs")}


def every_case(netlists=None):
    """The cases of the study on the whole block, with every sizing attempt on the small netlist unless told
    otherwise, and the extracted ones."""
    netlists = {attempt.name: NETLIST for attempt in ATTEMPTS} if netlists is None else netlists
    return {**variants(LANDED, netlists), **extracted_cases(EXTRACTED_NETLIST, DRAWN_WELLS)}


def test_the_plan_runs_every_attempt_and_the_transfer_cases():
    jobs = {job.name: job for job in plan(every_case(), LOCKED)}
    others = [attempt.name for attempt in ATTEMPTS if attempt.name != DESIGN]
    assert len(others) == 4
    for name in others:
        assert {f"{name}_{corner}_dc_out" for corner in LOCKED} <= jobs.keys()
        assert sum(job.startswith(f"{name}_tt_seed_") for job in jobs) == CI_SAMPLES
    assert sum(job.startswith(f"{DESIGN}_tt_seed_") for job in jobs) == SAMPLES
    assert {f"m3_narrow_{corner}_dc_out" for corner in LOCKED} <= jobs.keys()
    for name in transfer_cases():
        assert {f"{name}_tt_transfer", f"{name}_tt_transfer_op"} <= jobs.keys()
    assert {job for job in jobs if job.endswith("_transfer")} == (
        {f"{name}_tt_transfer" for name in transfer_cases()} | {f"{DESIGN}_{corner}_transfer" for corner in LOCKED}
        | {f"{name}_{corner}_transfer" for name, _, _ in BIAS_ATTEMPTS for corner in LOCKED}
        | {f"{EXTRACTED}_{corner}_transfer" for corner in LOCKED})
    assert jobs["attempt_2_ss_hot_dc_out"].corner == LOCKED["ss_hot"]
    assert jobs["attempt_2_tt_seed_030_dc_out"].mismatch


def test_the_plan_refuses_a_missing_attempt():
    netlists = {attempt.name: NETLIST for attempt in ATTEMPTS[1:]}
    with pytest.raises(StudyError, match="no netlist of first_sizing"):
        plan(every_case(netlists), LOCKED)
    with pytest.raises(StudyError, match="not an attempt"):
        variants(LANDED, {"attempt_9": NETLIST})


def test_the_built_netlist_must_be_what_the_design_sizes():
    check_design(NETLIST, NETLIST, Path("build/spice/bdrc.spice"))
    changed = NETLIST.replace("w=2.67u l=10u", "w=2.68u l=10u", 1)
    with pytest.raises(StudyError, match=re.escape("from line 6 ('XM6 B VG VDD Y sg13_lv_pmos w=2.67u")):
        check_design(NETLIST, changed, Path("build/spice/bdrc.spice"))
    with pytest.raises(StudyError, match="python3 -m sahmir.build --build build bdrc"):
        check_design(NETLIST, NETLIST + "* one line more\n", Path("build/spice/bdrc.spice"))


def copy_stack(after):
    return sorted(name for name in after if name.startswith("XCOPY_") and not name.startswith("XCOPY_DIODE"))


def test_replica_on_copy_feeds_mr_from_five_units_in_the_iin_well():
    before, after = devices(NETLIST), devices(replica_on_copy(NETLIST))
    stack_names = copy_stack(after)
    assert len(stack_names) == 5
    assert {after[name][2] for name in stack_names} == {"VG"}
    assert {after[name][4] for name in stack_names} == {"IIN"}
    assert after["XCOPY_1"][3] == "VDD" and after["XCOPY_5"][1] == "COPY"
    assert {after[name][2] for name in after if name.startswith("XIR_")} == {"COPY"}
    assert after["XMR"][6] == "w=0.66u"
    assert {after[name][2] for name in after if name.startswith("XIB")} == {"IBIAS"}
    assert {name for name in before if after.get(name) != before[name]} == {"XMR", "XIR_1", "XIR_2"}


def test_all_on_copy_moves_both_amplifier_sinks_to_the_copy():
    after = devices(all_on_copy(NETLIST))
    assert {after[name][2] for name in after if name.startswith(("XIB1", "XIB2"))} == {"COPY"}
    assert after["XMK"][6] == "w=0.66u"


def test_copy_into_bias_diode_ends_on_ibias():
    after = devices(copy_into_bias_diode(NETLIST))
    assert after["XCOPY_5"][1] == "IBIAS"
    assert [after[name][1:4] for name in after if name.startswith("XMD_COPY")] == [["IBIAS", "IBIAS", "VSS"]] * 2


def test_split_gate_line_leaves_only_the_mirror_pair_on_vg():
    after = devices(split_gate_line(NETLIST))
    assert {name for name in ("XM1", "XM2", "XM3", "XM4", "XM5", "XM6") if after[name][2] == "VG"} == {"XM2", "XM5"}
    assert after["XMK"][2] == "VGA" and after["XMU"][1] == "VGA" and after["XMF1"][1] == "VGA"
    assert after["XSR_2"][1] == "VGA"
    assert after["XMR_2"][1:3] == ["VGA", "VGA"] and after["XMR_1"][3] == "VDD"
    assert after["XTIE"][1:5] == ["VG", "D", "VGA", "VDD"]
    assert after["XSRM_2"][1] == "VG" and after["XMRM"][1:3] == ["VG", "VG"]


@pytest.mark.parametrize("edit, words", [
    (clamp_on_x, ["XMC", "VDD", "X", "A", "VSS", "sg13_lv_nmos", "w=1u", "l=0.5u", "ng=1"]),
    (long_clamp, ["XMC", "X", "IOUT", "A", "VSS", "sg13_lv_nmos", "w=0.3u", "l=2u", "ng=1"]),
    (clamp_from_vdd, ["XMC", "VDD", "IOUT", "A", "VSS", "sg13_lv_nmos", "w=0.5u", "l=1u", "ng=1"]),
    (nmos_clamp, ["XMC", "X", "IOUT", "A", "VSS", "sg13_lv_nmos", "w=0.5u", "l=1u", "ng=1"]),
    (diode_clamp, ["XMC", "A", "A", "IOUT", "VDD", "sg13_lv_pmos", "w=2u", "l=0.5u", "ng=1"]),
    (wide_clamp_on_vg, ["XMC", "A", "VG", "IOUT", "VDD", "sg13_lv_pmos", "w=1u", "l=4u", "ng=1"]),
    (long_clamp_on_vg, ["XMC", "A", "VG", "IOUT", "VDD", "sg13_lv_pmos", "w=0.3u", "l=8u", "ng=1"]),
    (clamp_from_x, ["XMC", "A", "A", "X", "VDD", "sg13_lv_pmos", "w=1u", "l=0.5u", "ng=1"]),
])
def test_a_clamp_edit_changes_only_the_clamp(edit, words):
    before, after = devices(NETLIST), devices(edit(NETLIST))
    assert {name for name in before if after[name] != before[name]} == {"XMC"}
    assert after["XMC"] == words


def test_drop_clamp_removes_the_clamp_alone():
    before, after = devices(NETLIST), devices(drop_clamp(NETLIST))
    assert set(before) - set(after) == {"XMC"}


def test_an_added_device_may_not_take_a_name():
    with pytest.raises(NetlistError, match="already has a device XM3"):
        add(NETLIST, ["XM3 A VG VDD X sg13_lv_pmos w=1u l=1u ng=1"])
    with pytest.raises(NetlistError, match="no unit of MQ"):
        remove(NETLIST, "MQ")


def test_the_plan_runs_the_bias_range_and_the_clamps():
    jobs = {job.name: job for job in plan(every_case(), LOCKED)}
    for name in (DESIGN, *(attempt[0] for attempt in BIAS_ATTEMPTS)):
        for corner in LOCKED:
            assert {f"{name}_{corner}_dc_out_ibias_800na", f"{name}_{corner}_dc_out_ibias_1200na",
                    f"{name}_{corner}_enable", f"{name}_{corner}_overload", f"{name}_{corner}_dc_out"} <= jobs.keys()
    for name, _, _ in BIAS_ATTEMPTS:
        assert {f"{name}_{corner}_transfer" for corner in LOCKED} <= jobs.keys()
    for name, _, _ in CLAMP_CASES:
        assert {f"{name}_{corner}_{bench}" for corner in LOCKED for bench in ("overload", "dc_out")} <= jobs.keys()
    assert jobs["split_gate_line_ss_hot_dc_out_ibias_800na"].ibias == pytest.approx(0.8e-6)
    assert jobs["split_gate_line_ss_hot_dc_out"].ibias is None


@pytest.mark.parametrize("ibias, suffix", [(None, ""), (0.8e-6, "_ibias_800na"), (1.2e-6, "_ibias_1200na")])
def test_a_job_names_its_bias_current(ibias, suffix):
    assert job_name("built", "tt", "dc_out", ibias=ibias) == f"built_tt_dc_out{suffix}"


@pytest.mark.parametrize("message, negative", [
    ("dc_out exited with 1 in run: dc_out: the output conductance -3.4e-07 S is not a finite positive value", 1.0),
    ("dc_out exited with 1 in run: dc_out: the output conductance 0 S is not a finite positive value", 0.0),
])
def test_a_job_that_may_fail_records_the_refusal(tmp_path, monkeypatch, message, negative):
    def refuse(job, root):
        raise StudyError(message)

    monkeypatch.setattr(runs, "run", refuse)
    job = Job("gate_700mv_tt_dc_out", "dc_out", NETLIST, Corner("tt", "tt", 27), may_fail=True)
    assert runs.perform(job, tmp_path) == {runs.REFUSED: 1.0, runs.NEGATIVE: negative}
    with pytest.raises(StudyError, match="output conductance"):
        runs.perform(Job("built_tt_dc_out", "dc_out", NETLIST, Corner("tt", "tt", 27)), tmp_path)


def test_an_enable_run_that_prints_no_figure_is_refused_where_it_may_fail(tmp_path, monkeypatch):
    # the enable deck prints no figure when Iout still drifts over the last fifth of its run
    monkeypatch.setattr(runs.ngspice, "run", lambda deck, folder, name: "enable refused: Iout moves\n")
    job = Job("replica_on_copy_ss_hot_enable", "enable", NETLIST, Corner("ss_hot", "ss", 125), may_fail=True)
    assert runs.perform(job, tmp_path) == {runs.REFUSED: 1.0, runs.NEGATIVE: 0.0}
    with pytest.raises(SimulationError, match="printed no value for settle_ns"):
        runs.perform(Job("built_ss_hot_enable", "enable", NETLIST, Corner("ss_hot", "ss", 125)), tmp_path)


def test_only_the_gate_levels_the_bias_attempts_and_the_extracted_samples_may_fail():
    jobs = plan(every_case(), LOCKED)
    attempts = {job_name(name, corner, "dc_out", ibias=ibias) for name, _, _ in BIAS_ATTEMPTS for corner in LOCKED
                for ibias in (None, *BIAS_LEVELS)}
    attempts |= {job_name(name, corner, bench) for name, _, _ in BIAS_ATTEMPTS for corner in LOCKED
                 for bench in ("enable", "overload")}
    window = {job_name(name, corner, "dc_out", seed) for name, _, _ in MISMATCH_ATTEMPTS for corner in LOCKED
              for seed in (None, *range(1, CI_SAMPLES + 1))}
    window |= {job_name(name, corner, bench) for name, _, _ in MISMATCH_ATTEMPTS for corner in LOCKED
               for bench in WINDOW_BENCHES}
    assert {job.name for job in jobs if job.may_fail} == (
        {f"{level_name(level)}_tt_dc_out" for level in LEVELS} | attempts | window
        | {job_name(EXTRACTED, corner, "dc_out", seed) for corner in EXTRACTED_CORNERS
           for seed in range(1, SAMPLES + 1)})
    assert not any(job.may_fail for job in jobs if job.name.startswith(f"{DESIGN}_"))


def test_the_design_and_each_mismatch_attempt_run_the_other_rows_at_every_corner():
    jobs = {job.name: job for job in plan(every_case(), LOCKED)}
    for corner in LOCKED:
        assert not jobs[job_name(DESIGN, corner, "powerdown")].may_fail
        for name, _, _ in MISMATCH_ATTEMPTS:
            assert all(jobs[job_name(name, corner, bench)].may_fail for bench in WINDOW_BENCHES)


def test_the_bias_levels_are_those_of_the_configuration(tmp_path):
    assert runs.own_levels("gain_error_bias", "ibias") == (0.8e-6, 1.2e-6)
    config = tmp_path / "bdrc.toml"
    for at, message in (("", "no positive values"), ("at = {ibias = []}", "no positive values"),
                        ("at = {ibias = [0.8e-6, -1e-6]}", "no positive values"), ("at = {temp = [27]}", "of ibias")):
        config.write_text(f"[[spec]]\nname = \"gain_error_bias\"\nfigure = \"dc_out.gain_error_pct\"\nmax = 3\n{at}\n")
        with pytest.raises(StudyError, match=message):
            runs.own_levels("gain_error_bias", "ibias", config)


def test_the_plan_holds_the_extracted_runs():
    jobs = {job.name: job for job in plan(every_case(), LOCKED)}
    extracted = {name: job for name, job in jobs.items() if name.startswith((f"{EXTRACTED}_", f"{JUNCTIONS}_"))}
    assert len(extracted) == len(EXTRACTED_CORNERS) * SAMPLES + len(CROSSINGS) + len(LOCKED) + 6

    # the samples take the seeds of the schematic's
    samples = [job for name, job in extracted.items() if name.startswith(f"{EXTRACTED}_tt_seed_")]
    schematic = [job for name, job in jobs.items() if name.startswith(f"{DESIGN}_tt_seed_")]
    assert sorted(job.seed for job in samples) == sorted(job.seed for job in schematic) == list(range(1, SAMPLES + 1))
    for job in samples:
        assert (job.bench, job.corner, job.netlist) == ("dc_out", LOCKED["tt"], EXTRACTED_NETLIST)
        assert job.mismatch and job.may_fail

    for corner in CROSSINGS:
        job = jobs[f"{EXTRACTED}_{corner.name}_dc_out"]
        assert (job.bench, job.corner, job.mismatch, job.may_fail) == ("dc_out", corner, False, False)
    for name, corner in LOCKED.items():
        assert jobs[f"{EXTRACTED}_{name}_transfer"].corner == corner

    # the junction runs at ss_hot, on the netlist and on its copy with a diode per well
    for case in (EXTRACTED, JUNCTIONS):
        for bench in ("enable", "dc_out", "powerdown"):
            job = jobs[f"{case}_ss_hot_{bench}"]
            assert (job.bench, job.corner, job.may_fail) == (bench, LOCKED["ss_hot"], False)
    assert jobs[f"{EXTRACTED}_ss_hot_powerdown"].netlist == EXTRACTED_NETLIST
    assert jobs[f"{JUNCTIONS}_ss_hot_powerdown"].netlist.count(" ddnwpsub ") == len(DRAWN_WELLS)


def test_the_plan_refuses_a_missing_extracted_case_or_junction_corner():
    cases = every_case()
    del cases[JUNCTIONS]
    with pytest.raises(StudyError, match="no netlist of junctions"):
        plan(cases, LOCKED)
    with pytest.raises(StudyError, match="no corner ss_hot for the well junctions"):
        plan(every_case(), {name: corner for name, corner in LOCKED.items() if name != "ss_hot"})


def junction_lines(text):
    return [line.split() for line in text.splitlines() if line.startswith("XWELL_")]


def test_the_junctions_add_one_line_per_well_in_metres():
    edited = well_junctions(EXTRACTED_NETLIST, DRAWN_WELLS)
    added = junction_lines(edited)
    assert [words[0] for words in added] == ["XWELL_A", "XWELL_X", "XWELL_IIN", "XWELL_VDD"]
    assert "\n".join(line for line in edited.splitlines() if not line.startswith("XWELL_")) + "\n" == EXTRACTED_NETLIST
    assert edited.splitlines()[-1] == ".ends bdrc"

    # the A well by hand: 74,370,000 nm2 is 74.37 um2 or 7.437e-11 m2, and 34,900 nm is 3.49e-5 m
    assert "XWELL_A a__w_4016_14284t1 VSS ddnwpsub ab=7.437e-11 pb=3.49e-05" in edited.splitlines()
    nodes = {"A": "a__w_4016_14284t1", "X": "x__w_526_10782t5", "IIN": "IIN__label2xt0", "VDD": "VDD"}
    for (net, (area, perimeter)), words in zip(DRAWN_WELLS.items(), added):
        assert words[1:4] == [nodes[net], "VSS", "ddnwpsub"]
        assert float(words[4].removeprefix("ab=")) == pytest.approx(area * 1e-18, rel=1e-5)
        assert float(words[5].removeprefix("pb=")) == pytest.approx(perimeter * 1e-9, rel=1e-5)


def swapped(text, first, second):
    """The netlist with the lines of two devices in each other's place."""
    lines = text.splitlines(keepends=True)
    one = next(k for k, line in enumerate(lines) if line.startswith(f"{first} "))
    two = next(k for k, line in enumerate(lines) if line.startswith(f"{second} "))
    lines[one], lines[two] = lines[two], lines[one]
    return "".join(lines)


@pytest.mark.parametrize("text", [EXTRACTED_NETLIST, swapped(EXTRACTED_NETLIST, "X4", "X6")])
def test_the_well_node_is_the_bulk_that_most_pmos_share_in_both_orders(text):
    assert well_node(text, "X") == "x__w_526_10782t5"


def test_the_well_node_of_two_bulks_each_once_is_the_first_by_name():
    once = "".join(line for line in EXTRACTED_NETLIST.splitlines(keepends=True) if not line.startswith("X6 "))
    assert well_node(once, "X") == well_node(swapped(once, "X4", "X5"), "X") == "x__w_526_10782t5"
    later = once.replace("x__w_526_10782t5", "x__w_526_10782t99")
    assert well_node(later, "X") == "x__w_526_10782t9"


def test_a_well_without_a_node_or_a_size_is_refused():
    with pytest.raises(NetlistError, match="no node of the well B"):
        well_junctions(EXTRACTED_NETLIST, {**DRAWN_WELLS, "B": (110_916_600, 43_700)})

    # a nmos bulk or another net's piece is not a node of the well
    with pytest.raises(NetlistError, match="no node of the well XS2"):
        well_node(EXTRACTED_NETLIST, "XS2")
    for size in ((0, 34_900), (74_370_000, 0), (-1, 34_900)):
        with pytest.raises(NetlistError, match="the well A has area"):
            well_junctions(EXTRACTED_NETLIST, {"A": size})
    assert len(junction_lines(well_junctions(EXTRACTED_NETLIST, {"A": (1, 1)}))) == 1
    with pytest.raises(NetlistError, match="no well is given"):
        well_junctions(EXTRACTED_NETLIST, {})
    with pytest.raises(NetlistError, match="no subcircuit bdrc"):
        well_junctions(EXTRACTED_NETLIST.replace("bdrc", "other"), DRAWN_WELLS)


def test_every_corner_header_loads_the_well_diode():
    library = (models_dir() / "cornerDIO.lib").read_text()
    for process, section in runs.DIODES.items():
        assert f".lib {models_dir() / 'cornerDIO.lib'} {section}" in header(Corner("c", process, 27)).splitlines()
        body = re.search(rf"(?ims)^\s*\.lib\s+{section}\s*$(.*?)^\s*\.endl", library)
        assert body is not None and '.include "diodes.lib"' in body.group(1)
    assert re.search(r"(?im)^\.subckt ddnwpsub nwell bn\s*$", (models_dir() / "diodes.lib").read_text())


@pytest.fixture(scope="module")
def design_wells(tmp_path_factory):
    from sahmir.blocks.floorplan import wells
    from sahmir.sizing import DeviceTable, corners
    from sahmir.sizing.bdrc import size

    return wells(size(DeviceTable(corners()["tt"], tmp_path_factory.mktemp("sizing"))))


def test_the_well_junction_has_the_architectures_capacitance(tmp_path, design_wells):
    area, perimeter = design_wells["A"]
    words = junction_lines(well_junctions(EXTRACTED_NETLIST, {"A": (area, perimeter)}))[0]
    header_path = tmp_path / "header.spice"
    header_path.write_text(header(Corner("tt", "tt", 27)))
    deck = f"""well junction at zero bias
.include {header_path}
vwell well 0 dc 0 ac 1
{words[0]} well 0 {' '.join(words[3:])}
.control
ac lin 1 1meg 1meg
let c_ff = imag(-i(vwell)) / (2 * pi * 1e6) * 1e15
print c_ff
.endc
.end
"""
    measured = ngspice.values(ngspice.run(deck, tmp_path, "junction"), ["c_ff"])["c_ff"]

    # 0.07 fF/um2 and 0.47 fF/um by hand; the kit adds a corner term of 389.8 aF/um over a fixed 14.4 um to each
    # instance, 5.6 fF, which puts the run about a quarter above the hand value for the A well
    hand = 0.07 * area * 1e-6 + 0.47 * perimeter * 1e-3
    assert measured == pytest.approx(hand, rel=0.3)


def test_the_powerdown_run_reads_the_bench_on_a_standin(tmp_path):
    # 1.2 V across 1.2 GOhm is 1 nA and 0.6 V across 200 MOhm to IOUT is 3 nA, as in the bench's own test
    netlist = tmp_path / "bdrc.spice"
    netlist.write_text(powerdown("1.2g", "200meg"))
    assert runs.powerdown(tmp_path / "run", bench_header(tmp_path), netlist) == {"ipd_na": pytest.approx(4.0)}
    netlist.write_text(powerdown("1.2g", "200meg").replace(".subckt bdrc", ".subckt other"))
    with pytest.raises(SimulationError):
        runs.powerdown(tmp_path / "missing", bench_header(tmp_path), netlist)


def build_with_layout(tmp_path):
    """A build folder with a layout, and a configuration that names it."""
    build = tmp_path / "build"
    (build / "gds").mkdir(parents=True)
    (build / "gds" / "bdrc.gds").write_bytes(b"")
    config = tmp_path / "bdrc.toml"
    config.write_text(f'[[cell]]\nname = "bdrc"\nlayout = "{build / "gds" / "bdrc.gds"}"\n')
    return build, config


def tool(tmp_path, script):
    """A stand-in for signoff on PATH alone."""
    folder = tmp_path / "bin"
    folder.mkdir(exist_ok=True)
    path = folder / "signoff"
    path.write_text(f"#!/bin/sh\n{script}\n")
    path.chmod(0o755)
    return str(folder)


def test_the_extraction_writes_where_the_study_asks(tmp_path, monkeypatch):
    build, config = build_with_layout(tmp_path)
    monkeypatch.setenv("PATH", tool(tmp_path, 'echo "$@" > "$5/arguments"; echo ".subckt bdrc" > "$5/bdrc.spice"'))
    found = extract(build, tmp_path / "extracted", config)
    assert found == tmp_path / "extracted" / "bdrc.spice"
    assert (tmp_path / "extracted" / "arguments").read_text().split() == [
        "extract", str(config), "bdrc", "--to", str(tmp_path / "extracted"), "--out",
        str(tmp_path / "extracted" / "log")]


@pytest.mark.parametrize("script, message", [
    ('echo "FAIL  bdrc: the layout has no top cell"; exit 1', "signoff extract exited with 1: FAIL  bdrc: the layout"),
    ("exit 0", "signoff extract wrote no"),
    (f"exec {sys.executable} -c 'import time; time.sleep(30)'", "signoff extract ran past its limit of 1 s"),
])
def test_a_failed_extraction_is_refused_in_one_line(tmp_path, monkeypatch, script, message):
    build, config = build_with_layout(tmp_path)
    monkeypatch.setenv("PATH", tool(tmp_path, script))

    # a netlist left from an earlier extraction is no result of this one
    (tmp_path / "extracted").mkdir()
    (tmp_path / "extracted" / "bdrc.spice").write_text(".subckt bdrc\n")
    with pytest.raises(StudyError, match=re.escape(message)) as error:
        extract(build, tmp_path / "extracted", config, limit=1)
    assert "\n" not in str(error.value)


def test_the_extraction_needs_signoff_and_this_builds_layout(tmp_path, monkeypatch):
    build, config = build_with_layout(tmp_path)
    monkeypatch.setenv("PATH", str(tmp_path / "empty"))
    with pytest.raises(StudyError, match="signoff is not on PATH"):
        extract(build, tmp_path / "extracted", config)
    (build / "gds" / "bdrc.gds").unlink()
    with pytest.raises(StudyError, match="bdrc.gds is missing, so build it first"):
        extract(build, tmp_path / "extracted", config)
    with pytest.raises(StudyError, match="not the layout of this build"):
        extract(tmp_path / "other", tmp_path / "extracted", config)
    config.write_text('[[cell]]\nname = "other"\nlayout = "x.gds"\n')
    with pytest.raises(StudyError, match="names no one layout of cell bdrc"):
        extract(build, tmp_path / "extracted", config)


def sampled(values):
    """A study whose extracted samples give the ratio errors by seed, None for a run that failed."""
    figures = {job_name(EXTRACTED, "tt", "dc_out", seed): {"ratio_error_pct": 0.5} for seed in range(1, SAMPLES + 1)}
    for seed, value in values.items():
        figures[job_name(EXTRACTED, "tt", "dc_out", seed)] = (
            {runs.REFUSED: 1.0, runs.NEGATIVE: 0.0} if value is None else {"ratio_error_pct": value})
    return Results(Path("bdrc.spice"), "0" * 12, {}, LOCKED, {}, Limit("transfer", "transfer_error_pct", "%", 3.0),
                   figures=figures)


def test_the_samples_file_leaves_a_failed_sample_out(tmp_path):
    path = tmp_path / "extracted_samples.csv"
    assert write_samples(sampled({2: None, 3: -1.25, SAMPLES: 2.5}), path) == SAMPLES - 1
    lines = path.read_text().splitlines()
    assert lines[:3] == ["seed,ratio_error_pct", "1,0.5", "3,-1.25"]
    assert lines[-1] == f"{SAMPLES},2.5"
    assert len(lines) == SAMPLES
    assert not any(line.startswith("2,") for line in lines)


@pytest.mark.parametrize("value, message", [(math.nan, "sample 4 of the extracted netlist has no ratio error"),
                                            (math.inf, "sample 4 of the extracted netlist has no ratio error")])
def test_a_garbled_sample_fails_the_file(tmp_path, value, message):
    with pytest.raises(StudyError, match=message):
        write_samples(sampled({4: value}), tmp_path / "samples.csv")
    results = sampled({})
    del results.figures[job_name(EXTRACTED, "tt", "dc_out", 7)]
    with pytest.raises(StudyError, match="no result of run extracted_tt_seed_007_dc_out"):
        write_samples(results, tmp_path / "samples.csv")
    results = sampled({})
    results.figures[job_name(EXTRACTED, "tt", "dc_out", 9)] = {"rout_mohm": 5.0}
    with pytest.raises(StudyError, match="sample 9 of the extracted netlist has no ratio error"):
        write_samples(results, tmp_path / "samples.csv")


PMOS, NMOS = "sg13_lv_pmos", "sg13_lv_nmos"
CASCODE = "X2 IOUT__label3xt0 vg__a_3078_11050t23 x__w_526_10782t1 a__w_4016_14284t1 sg13_lv_pmos w=4.06u l=0.25u"


def fingers(pieces):
    """The extracted netlist with M1 as one finger per piece of X given, each finger's source on that piece."""
    lines = [f"X{20 + k} IOUT__label3xt0 vg__a_3078_11050t23 x__w_526_10782t{piece} a__w_4016_14284t1 {PMOS} "
             "w=4.06u l=0.25u" for k, piece in enumerate(pieces)]
    return EXTRACTED_NETLIST.replace(CASCODE + " pre_layout=0", "\n".join(lines))


def test_x_and_a_are_the_source_and_the_bulk_of_the_cascode_on_the_output():
    assert cascode_nodes(NETLIST) == cascode_nodes(LANDED) == ("X", "A")
    assert cascode_nodes(EXTRACTED_NETLIST) == ("x__w_526_10782t1", "a__w_4016_14284t1")

    # an extracted device may have its drain and source either way round
    turned = EXTRACTED_NETLIST.replace("X2 IOUT__label3xt0 vg__a_3078_11050t23 x__w_526_10782t1",
                                       "X2 x__w_526_10782t1 vg__a_3078_11050t23 IOUT__label3xt0")
    assert turned != EXTRACTED_NETLIST
    assert cascode_nodes(turned) == ("x__w_526_10782t1", "a__w_4016_14284t1")


@pytest.mark.parametrize("pieces, piece", [((1, 4, 4), 4), ((4, 4, 1), 4), ((1, 9), 1), ((9, 1), 1)])
def test_x_is_the_piece_that_most_fingers_share_in_both_orders(pieces, piece):
    assert cascode_nodes(fingers(pieces)) == (f"x__w_526_10782t{piece}", "a__w_4016_14284t1")


@pytest.mark.parametrize("text, message", [
    (EXTRACTED_NETLIST.replace(CASCODE, CASCODE.replace("IOUT__label3xt0", "q__1")), "have bulks none, not one"),
    (LANDED.replace("XM1 IOUT VG X A", "XM1 Q VG X A"), "have bulks none, not one"),
    (LANDED.replace("XMU ", f"XM9 IOUT VG VDD A {PMOS} w=1u l=1u ng=1\nXMU "),
     "sources on VDD, X, not on one other net"),
    (LANDED.replace("XM1 IOUT VG X A", "XM1 IOUT VG IOUT A"), "sources on IOUT, not on one other net"),
    (LANDED.replace("bdrc", "other"), "no subcircuit bdrc"),
])
def test_a_netlist_without_x_and_a_is_refused(text, message):
    with pytest.raises(NetlistError, match=message):
        cascode_nodes(text)


def test_a_run_on_a_netlist_without_x_and_a_stops_though_it_may_fail(tmp_path):
    job = Job("gate_line_m3_tt_dc_out", "dc_out", LANDED.replace("XM1 IOUT VG X A", "XM1 Q VG X A"),
              Corner("tt", "tt", 27), may_fail=True)
    with pytest.raises(NetlistError, match="have bulks none"):
        runs.perform(job, tmp_path)


def test_the_deck_prints_x_and_a_after_its_one_operating_point():
    deck = runs.bench_module().deck(Path("h.spice"), Path("n.spice"), {})
    lines = runs.node_deck(deck, "x__w_526_10782t1", "A").splitlines()
    added = ["let x_v = v(xdut.x__w_526_10782t1)", "let a_v = v(xdut.a)", "print x_v a_v"]
    assert lines[lines.index("op") + 1:lines.index("op") + 4] == added
    assert [line for line in lines if line not in added] == deck.splitlines()
    with pytest.raises(MeasureError, match="0 operating points"):
        runs.node_deck(deck.replace("\nop\n", "\n"), "X", "A")
    with pytest.raises(MeasureError, match="2 operating points"):
        runs.node_deck(deck + "op\n", "X", "A")


def test_the_studys_dc_out_run_gives_the_benchs_figures_and_its_operating_point(tmp_path):
    corner = Corner("tt", "tt", 27)
    header_path, netlist_path = tmp_path / "header.spice", tmp_path / "bdrc.spice"
    header_path.write_text(header(corner))
    netlist_path.write_text(LANDED)
    job = Job("built_tt_dc_out", "dc_out", LANDED, corner)
    for folder in ("study", "bench"):
        (tmp_path / folder).mkdir()
    ours = runs.dc_out(job, tmp_path / "study", header_path, netlist_path)
    bench = runs.command(job, tmp_path / "bench", header_path, netlist_path, runs.BENCH, runs.FIGURES)
    assert {name: ours[name] for name in runs.FIGURES} == bench

    # the study's own operating point of the same netlist, a run apart
    point = runs.operating_point(job, tmp_path / "op", header_path, netlist_path)
    assert ours["x_v"] == pytest.approx(point["x"], abs=1e-4)
    assert ours["a_v"] == pytest.approx(point["a"], abs=1e-4)
    assert point["a"] < point["x"] < 1.2


def test_the_gate_line_of_m3_as_the_first_attempt_sets_it():
    edited = gate_line_m3(LANDED, amplifiers=4.5, cascodes=3.0)
    before, after = devices(LANDED), devices(edited)
    assert after["XM3"] == ["XM3", "A", "VG3", "VDD", "X", PMOS, "w=14.85u", "l=10u", "ng=3"]
    assert after["XM6"] == ["XM6", "B", "VG3", "VDD", "Y", PMOS, "w=14.85u", "l=10u", "ng=3"]
    assert after["XM1"] == ["XM1", "IOUT", "VG", "X", "A", PMOS, "w=36.54u", "l=0.25u", "ng=8"]
    assert after["XM4"] == ["XM4", "IIN", "VG", "Y", "B", PMOS, "w=70.2u", "l=0.25u", "ng=15"]
    assert after["XMR"][1:] == ["VG", "VG", "VDD", "VDD", PMOS, "w=0.705u", "l=4u", "ng=1"]
    assert after["XMK"][1:] == ["D", "VG", "VDD", "VDD", PMOS, "w=0.705u", "l=4u", "ng=1"]

    # two units leave IR for the sink of VG3, which reaches the line through its own switch
    assert sorted(name for name in after if name.startswith("XIR_")) == ["XIR_1", "XIR_2"]
    for name in ("XIR3_1", "XIR3_2"):
        assert after[name] == [name, "SR3", "IBIAS", "VSS", "VSS", NMOS, "w=0.3u", "l=10u", "ng=1"]
    assert stack(edited, "SR3", "IR3") == [("XSR3_1", NMOS), ("XSR3_2", NMOS)]
    assert after["XSR3_1"][1:] == ["SR3_N1", "EN", "SR3", "VSS", NMOS, "w=0.5u", "l=0.13u", "ng=1"]
    assert after["XSR3_2"][1:] == ["VG3", "EN", "SR3_N1", "VSS", NMOS, "w=0.5u", "l=0.13u", "ng=1"]
    assert after["XMR3"][1:] == ["VG3", "VG3", "VDD", "VDD", PMOS, "w=13u", "l=10u", "ng=3"]
    assert after["XMU3"][1:] == ["VG3", "EN", "VDD", "VDD", PMOS, "w=1u", "l=1u", "ng=1"]

    assert {name for name in before if after.get(name) != before[name]} == {
        "XMR", "XMK", "XM1", "XM3", "XM4", "XM6", "XIR_3", "XIR_4"}
    assert set(after) - set(before) == {"XIR3_1", "XIR3_2", "XSR3_1", "XSR3_2", "XMR3", "XMU3"}


@pytest.mark.parametrize("name, m1, m4", [
    ("gate_line_m3_narrow_cascodes", ["w=30.45u", "l=0.25u", "ng=7"], ["w=58.5u", "l=0.25u", "ng=12"]),
    ("gate_line_m3_wide_cascodes", ["w=42.63u", "l=0.25u", "ng=9"], ["w=81.9u", "l=0.25u", "ng=17"]),
    ("gate_line_m3_long_cascodes", ["w=51.156u", "l=0.35u", "ng=11"], ["w=98.28u", "l=0.35u", "ng=20"]),
])
def test_each_attempt_sizes_the_cascodes_as_its_title_says(name, m1, m4):
    edit = {attempt: edit for attempt, _, edit in MISMATCH_ATTEMPTS}[name]
    after, first = devices(edit(LANDED)), devices(gate_line_m3(LANDED, amplifiers=4.5, cascodes=3.0))
    assert after["XM1"][6:] == m1 and after["XM4"][6:] == m4
    assert {device for device in first if after[device] != first[device]} == {"XM1", "XM4"}


@pytest.mark.parametrize("name, _, edit", [attempt for attempt in MISMATCH_ATTEMPTS
                                          if attempt[0].startswith("gate_line_m3")])
def test_every_widened_device_has_the_fewest_fingers_within_5_um(name, _, edit):
    after = devices(edit(LANDED))
    for device in ("XM1", "XM3", "XM4", "XM6"):
        size = dict(word.split("=") for word in after[device][6:])
        width, count = float(size["w"].removesuffix("u")), int(size["ng"])
        assert width / count <= 5 < width / (count - 1)


def test_a_gate_line_of_m3_is_refused_where_it_cannot_be_made():
    with pytest.raises(NetlistError, match="IR has 2 units, too few to give 2 and keep one"):
        gate_line_m3(NETLIST, amplifiers=4.5, cascodes=3.0)
    with pytest.raises(NetlistError, match="already has a net VG3"):
        gate_line_m3(gate_line_m3(LANDED, amplifiers=4.5, cascodes=3.0), amplifiers=4.5, cascodes=3.0)
    with pytest.raises(NetlistError, match="size '12.18e-6', not a number of micrometres"):
        gate_line_m3(LANDED.replace("w=12.18u", "w=12.18e-6"), amplifiers=4.5, cascodes=3.0)
    with pytest.raises(NetlistError, match="gate of M3 is on VSS"):
        gate_line_m3(LANDED.replace("XM3 A VG ", "XM3 A VSS "), amplifiers=4.5, cascodes=3.0)


def test_the_plan_holds_the_window_over_mismatch_once_each():
    cases = every_case()
    jobs = plan(cases, LOCKED)
    names = [job.name for job in jobs]
    assert len(names) == len(set(names))
    planned = {job.name: job for job in jobs}
    for name in window_cases():
        attempt = name != DESIGN
        for corner in LOCKED:
            nominal = planned[job_name(name, corner, "dc_out")]
            assert (nominal.corner, nominal.mismatch, nominal.netlist) == (LOCKED[corner], False, cases[name].netlist)
            for seed in range(1, CI_SAMPLES + 1):
                job = planned[job_name(name, corner, "dc_out", seed)]
                assert (job.corner, job.seed, job.mismatch, job.may_fail) == (LOCKED[corner], seed, True, attempt)
                assert job.netlist == cases[name].netlist
        if attempt:
            assert (sum(job.netlist == cases[name].netlist for job in jobs)
                    == len(LOCKED) * (CI_SAMPLES + 1 + len(WINDOW_BENCHES)))
            assert all(job.may_fail for job in jobs if job.netlist == cases[name].netlist)
    assert job_name(DESIGN, "ss_hot", "dc_out", CI_SAMPLES + 1) not in planned
    assert sum(job.startswith(f"{DESIGN}_tt_seed_") for job in names) == SAMPLES


def test_the_plan_holds_the_extracted_samples_at_three_corners_once_each():
    jobs = plan(every_case(), LOCKED)
    samples = [job for job in jobs if job.netlist == EXTRACTED_NETLIST and job.mismatch]
    assert sorted((job.corner.name, job.seed) for job in samples) == sorted(
        (corner, seed) for corner in EXTRACTED_CORNERS for seed in range(1, SAMPLES + 1))
    for job in samples:
        assert (job.name, job.bench, job.may_fail) == (job_name(EXTRACTED, job.corner.name, "dc_out", job.seed),
                                                       "dc_out", True)
    with pytest.raises(StudyError, match="no corner ff_hot for the extracted samples"):
        plan(every_case(), {name: corner for name, corner in LOCKED.items() if name != "ff_hot"})


def test_the_studys_copy_of_the_bench_needs_both_nodes(tmp_path):
    done = subprocess.run([sys.executable, str(runs.NODES_BENCH), "X"], capture_output=True, text=True, cwd=tmp_path)
    assert done.returncode == 2
    assert done.stderr.strip() == "dc_out: the study names no nodes X and A"
