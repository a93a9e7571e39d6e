import re
from pathlib import Path

import pytest

from cases import study_bench
from cases.bdrc_bench import header as bench_header
from cases.hung_runs import HUNG, running_in
from cases.transfer_bench import cell, linear
from sahmir.kit import models_dir
from sahmir.ngspice import SimulationError
from sahmir.study import runs
from sahmir.study.netlist import (LEVEL_NET, LEVEL_SOURCE, NetlistError, add, all_on_copy, clamp_from_vdd,
                                  clamp_on_x, copy_into_bias_diode, drop_clamp, gates_at, long_clamp, narrow_m3,
                                  remove, replica_on_copy, shrink_m3, split_gate_line, stack, strap_gates)
from sahmir.study.runs import (POINTS, Corner, Job, StudyError, bench_deck, bench_figures, header, limits, own_limit,
                               read_loop, read_points, transfer_op_deck, vector)
from sahmir.study.study import (ATTEMPTS, BIAS_ATTEMPTS, CI_SAMPLES, CLAMP_CASES, DESIGN, LEVELS, SAMPLES,
                                check_design, job_name, level_name, plan, transfer_cases, variants)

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


def bench_run(folder, netlist, limit):
    """One run of the dc_out bench through the study, with the stand-in in place of the bench."""
    folder.mkdir()
    header_path, netlist_path = folder / "header.spice", folder / "bdrc.spice"
    header_path.write_text("* tt\n")
    netlist_path.write_text(netlist)
    job = Job("standin_tt_dc_out", "dc_out", netlist, Corner("tt", "tt", 27))
    return runs.dc_out(job, folder, header_path, netlist_path, limit=limit)


def test_a_hung_bench_ends_at_its_limit(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "BENCH", study_bench.PATH)
    folder = tmp_path / "hung"
    with pytest.raises(StudyError, match=re.escape(f"limit of 3 s in {folder}")):
        bench_run(folder, HUNG, 3)

    # the stand-in's ngspice had started and ends with it
    assert (folder / "standin" / "standin.sp").is_file()
    assert (folder / "command.log").is_file()
    assert running_in(folder / "standin") == []


def test_a_bench_within_its_limit_passes(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "BENCH", study_bench.PATH)
    figures = bench_run(tmp_path / "figures", study_bench.PRINTS, 3)
    assert figures["rout_mohm"] == 100
    assert figures["ratio_error_pct"] == -0.1
    assert figures["regulation"] == 4.5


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


def test_a_job_takes_only_the_four_benches():
    for bench in ("dc_out", "op", "transfer", "transfer_op"):
        Job(f"built_tt_{bench}", bench, NETLIST, Corner("tt", "tt", 27))
    with pytest.raises(StudyError, match="unknown bench 'tran'"):
        Job("built_tt_tran", "tran", NETLIST, Corner("tt", "tt", 27))


LOCKED = {"tt": Corner("tt", "tt", 27), "ss_hot": Corner("ss_hot", "ss", 125, "wcs", "wcs"),
          "ff_cold": Corner("ff_cold", "ff", -40, "bcs", "bcs")}


def test_the_plan_runs_every_attempt_and_the_transfer_cases():
    netlists = {attempt.name: NETLIST for attempt in ATTEMPTS}
    jobs = {job.name: job for job in plan(variants(NETLIST, netlists), LOCKED)}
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
        | {f"{name}_{corner}_transfer" for name, _, _ in BIAS_ATTEMPTS for corner in LOCKED})
    assert jobs["attempt_2_ss_hot_dc_out"].corner == LOCKED["ss_hot"]
    assert jobs["attempt_2_tt_seed_030_dc_out"].mismatch


def test_the_plan_refuses_a_missing_attempt():
    netlists = {attempt.name: NETLIST for attempt in ATTEMPTS[1:]}
    with pytest.raises(StudyError, match="no netlist of first_sizing"):
        plan(variants(NETLIST, netlists), LOCKED)
    with pytest.raises(StudyError, match="not an attempt"):
        variants(NETLIST, {"attempt_9": NETLIST})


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
    netlists = {attempt.name: NETLIST for attempt in ATTEMPTS}
    jobs = {job.name: job for job in plan(variants(NETLIST, netlists), LOCKED)}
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


def test_only_the_dc_out_runs_of_the_gate_levels_may_fail():
    netlists = {attempt.name: NETLIST for attempt in ATTEMPTS}
    jobs = plan(variants(NETLIST, netlists), LOCKED)
    assert {job.name for job in jobs if job.may_fail} == {f"{level_name(level)}_tt_dc_out" for level in LEVELS}


def test_the_bias_levels_are_those_of_the_configuration(tmp_path):
    assert runs.own_levels("gain_error_bias", "ibias") == (0.8e-6, 1.2e-6)
    config = tmp_path / "bdrc.toml"
    for at, message in (("", "no positive values"), ("at = {ibias = []}", "no positive values"),
                        ("at = {ibias = [0.8e-6, -1e-6]}", "no positive values"), ("at = {temp = [27]}", "of ibias")):
        config.write_text(f"[[spec]]\nname = \"gain_error_bias\"\nfigure = \"dc_out.gain_error_pct\"\nmax = 3\n{at}\n")
        with pytest.raises(StudyError, match=message):
            runs.own_levels("gain_error_bias", "ibias", config)
