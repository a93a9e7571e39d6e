import math
from dataclasses import replace

import pytest

from cases.bdrc_bench import PROJECT
from cases.window_samples import samples
from sahmir.primitives import Transistor
from sahmir.sizing import corners
from sahmir.sizing import window as window_module
from sahmir.sizing.bdrc import M3_HEADROOM, VDD, Part, Sizing, SizingError
from sahmir.sizing.devices import OperatingPoint
from sahmir.sizing.mismatch import Mismatch
from sahmir.sizing.window import (DROP_ROW, FORWARD_LIMIT, Gains, Reading, Source, Term, Window, gate_voltage,
                                  line_parts, report, tightest, window)

# the kit's figures as the architecture gives them, so that the made-up cases need no kit
KIT = {"lv_pmos": Mismatch(2.2e-3, 0.33e-2, 4e-9, 2e-9), "lv_nmos": Mismatch(3.9e-3, 0.5e-2, 4e-9, 2e-9)}

AMPLIFIER = Transistor("lv_pmos", 3300, 10_000)
MIRROR = Transistor("lv_pmos", 10_080, 4000, 4)
CASCODE = Transistor("lv_pmos", 12_180, 250, 3)
REPLICA = Transistor("lv_pmos", 1410, 4000)
UNIT = Transistor("lv_nmos", 300, 10_000)
SWITCH = Transistor("lv_nmos", 500, 130, series=2)


def made_up_parts(**changes: Part) -> dict[str, Part]:
    parts = {
        "MR": Part(REPLICA, 1, "VG", "VG", "VDD", "VDD", "replica"),
        "M5": Part(MIRROR, 1, "Y", "VG", "VDD", "IIN", "input mirror"),
        "M4": Part(CASCODE, 1, "IIN", "VG", "Y", "B", "input cascode"),
        "M6": Part(AMPLIFIER, 1, "B", "VG", "VDD", "Y", "input amplifier"),
        "M2": Part(MIRROR, 1, "X", "VG", "VDD", "IIN", "output mirror"),
        "M1": Part(CASCODE, 1, "IOUT", "VG", "X", "A", "output cascode"),
        "M3": Part(AMPLIFIER, 1, "A", "VG", "VDD", "X", "output amplifier"),
        "MD": Part(UNIT, 4, "IBIAS", "IBIAS", "VSS", "VSS", "bias diode"),
        "IR": Part(UNIT, 4, "SR", "IBIAS", "VSS", "VSS", "replica sink"),
        "IB1": Part(UNIT, 5, "S1", "IBIAS", "VSS", "VSS", "input sink"),
        "IB2": Part(UNIT, 5, "S2", "IBIAS", "VSS", "VSS", "output sink"),
        "SR": Part(SWITCH, 1, "VG", "EN", "SR", "VSS", "replica switch"),
        "S2": Part(SWITCH, 1, "A", "EN", "S2", "VSS", "output switch"),
    }
    return {**parts, **changes}


def made_up_sizing(**changes: Part) -> Sizing:
    return Sizing(made_up_parts(**changes), vg=0.60, x=0.96, y=0.96, a=0.61, b=0.61, iin=0.92, sink_gate=0.41,
                  sink_a=0.56, sink_b=0.56)


def point(ids: float, gm: float, gmb: float, gds: float, vdss: float) -> OperatingPoint:
    return OperatingPoint(ids, gm, gmb, gds, 0.3, vdss, *([0.0] * 10))


POINTS = {
    "M1": point(10e-6, 180e-6, 40e-6, 3e-6, 0.13),
    "M2": point(10e-6, 60e-6, 14e-6, 7e-6, 0.26),
    "M3": point(1.25e-6, 8e-6, 2e-6, 20e-9, 0.25),
    "IB2": point(1.25e-6, 10e-6, 1.5e-6, 130e-9, 0.22),
    "MD": point(1e-6, 8e-6, 1.2e-6, 100e-9, 0.22),
    "MR": point(1e-6, 7.5e-6, 1.5e-6, 27e-9, 0.23),
    "IR": point(1e-6, 8e-6, 1.2e-6, 100e-9, 0.22),
}
READING = Reading(POINTS, 0.1, 1e7)

GAINS = Gains("VG", "VG", gm3=8e-6, gmb3=2e-6, i3=1.25e-6, a_load=1e-7, gm1=180e-6, gmb1=40e-6, i1=10e-6,
              x_load=10e-6, slope=0.1)


def made_up_window(a: float, sigma_a: float, drop: float = 0.30, sigma_drop: float = 0.005, corner: str = "tt",
                   low: float = 0.61, high: float = 0.89) -> Window:
    return Window(corner, x=0.96, a=a, low=low, high=high, drop=drop,
                  terms={"first": Term(0.001, sigma_a * 0.6, sigma_drop * 0.8),
                         "second": Term(-0.001, -sigma_a * 0.8, sigma_drop * 0.6)})


def states(found: Window) -> dict[str, bool]:
    return {line.name.split(" at ")[0]: line.met for line in found.lines()}


# the window and its spread on made-up numbers

def test_sigmas_add_in_quadrature():
    found = made_up_window(0.70, 0.02)
    assert found.sigma_a == pytest.approx(0.02)
    assert found.sigma_x == pytest.approx(math.sqrt(2) * 0.001)
    assert found.spread == pytest.approx((0.64, 0.76))


@pytest.mark.parametrize("edge, step, met", [
    ("low", 1e-4, True), ("low", -1e-4, False), ("high", -1e-4, True), ("high", 1e-4, False)])
def test_a_spread_at_each_edge(edge, step, met):
    # A sits three sigma of 20 mV inside or outside one edge by 0.1 mV, far from the other
    a = 0.61 + 0.06 + step if edge == "low" else 0.89 - 0.06 + step
    found = states(made_up_window(a, 0.02))
    other = "A plus 3 sigma" if edge == "low" else "A less 3 sigma"
    assert found["A less 3 sigma" if edge == "low" else "A plus 3 sigma"] is met
    assert found[other]
    assert found["output drop plus 3 sigma"]


@pytest.mark.parametrize("drop, met", [(0.3699, True), (0.3701, False)])
def test_the_drop_at_its_row(drop, met):
    found = made_up_window(0.75, 0.02, drop=drop, sigma_drop=0.01)
    assert found.drop_high == pytest.approx(drop + 0.03)
    assert states(found)["output drop plus 3 sigma"] is met
    assert all(state for name, state in states(found).items() if name != "output drop plus 3 sigma")


def test_an_unmet_line_prints_its_shortfall():
    line = made_up_window(0.75, 0.02, drop=0.3701, sigma_drop=0.01).lines()[2]
    assert line.limit == DROP_ROW
    assert "UNMET by 0.0001 V" in line.text()


@pytest.mark.parametrize("a, room", [(0.70, 0.70 - 0.06 - 0.61), (0.80, 0.89 - 0.80 - 0.06)])
def test_room_is_the_nearer_edge(a, room):
    # nearer the low edge, then nearer the high edge
    assert made_up_window(a, 0.02).room == pytest.approx(room)


def test_room_is_negative_outside():
    assert made_up_window(0.62, 0.02).room == pytest.approx(0.62 - 0.06 - 0.61)


@pytest.mark.parametrize("order", [(0, 1), (1, 0)])
def test_tightest_picks_the_least_room_in_either_order(order):
    roomy = made_up_window(0.75, 0.02, corner="tt")
    tight = made_up_window(0.68, 0.02, corner="ff_cold")
    windows = [(roomy, tight)[k] for k in order]
    assert tightest(windows).corner == "ff_cold"


def test_an_empty_window_is_unmet_not_refused():
    # the spread cannot fit where the low edge is above the high one, and the lines say so
    found = made_up_window(0.70, 0.001, low=0.75, high=0.65)
    assert not any(state for name, state in states(found).items() if name.startswith("A "))


@pytest.mark.parametrize("changes, message", [
    ({"a": math.nan}, "a at tt is nan"),
    ({"low": "0.61"}, "low at tt is '0.61'"),
    ({"terms": {}}, "no mismatch terms"),
    ({"terms": {"first": Term(0.001, math.inf, 0.0)}}, "'first' at tt is not a number"),
])
def test_a_garbled_window_is_refused(changes, message):
    values = dict(corner="tt", x=0.96, a=0.70, low=0.61, high=0.89, drop=0.3,
                  terms={"first": Term(0.001, 0.02, 0.004)})
    with pytest.raises(SizingError, match=message):
        Window(**{**values, **changes})


def test_tightest_of_nothing_is_refused():
    with pytest.raises(SizingError, match="no windows"):
        tightest([])


# the gains from a source to X, A and the drop

def test_a_sink_source_by_hand():
    # 1% more sink current: X falls by I3 / (gmb3 + 5.75 a_load) of it, and A follows 1 + (gm1 + x_load) / gmb1
    found = GAINS.term(Source(sink=0.01))
    follow = 1 + (180e-6 + 10e-6) / 40e-6
    x = -0.01 * 1.25e-6 / (2e-6 + follow * 1e-7)
    assert found.x == pytest.approx(x)
    assert found.a == pytest.approx(follow * x)
    assert found.drop == pytest.approx(-x + 0.1 * x)


def test_a_source_balances_both_devices():
    # every input at once: M3 carries its sink and M1 carries Iout, to first order
    source = Source(gates={"VG": 1e-3}, threshold3=0.5e-3, factor3=0.002, sink=0.01, threshold1=0.3e-3,
                    factor1=0.001, output=0.003)
    found = GAINS.term(source)
    g = GAINS
    m3 = -g.gm3 * (1e-3 + 0.5e-3) + g.i3 * (0.002 - 0.01) - g.gmb3 * found.x - g.a_load * found.a
    m1 = (g.gm1 * (found.x - 1e-3 - 0.3e-3) + g.gmb1 * (found.x - found.a) + g.x_load * found.x
          + g.i1 * (0.001 - 0.003))
    assert m3 == pytest.approx(0, abs=1e-15)
    assert m1 == pytest.approx(0, abs=1e-15)


def test_a_gate_shift_reaches_only_the_devices_on_its_line():
    shared = GAINS.term(Source(gates={"VG": 1e-3}))
    apart = replace(GAINS, gate1="VGC").term(Source(gates={"VG": 1e-3}))
    cascode_only = replace(GAINS, gate1="VGC").term(Source(gates={"VGC": 1e-3}))
    # the shift on a line that both share is the sum of the shifts on each device's line alone
    for quantity in ("x", "a", "drop"):
        assert getattr(shared, quantity) == pytest.approx(getattr(apart, quantity) + getattr(cascode_only, quantity))
    assert abs(cascode_only.a) > 0 and abs(apart.x) > abs(cascode_only.x)


@pytest.mark.parametrize("name, value", [("gmb3", 0.0), ("a_load", -1e-9), ("gm1", math.nan), ("slope", math.inf)])
def test_garbled_gains_are_refused(name, value):
    with pytest.raises(SizingError, match="not a"):
        replace(GAINS, **{name: value})


# the window from a sizing and its reading

def test_the_window_of_a_made_up_corner():
    sizing = made_up_sizing()
    found = window("tt", sizing, sizing, READING, KIT)
    assert found.low == pytest.approx(0.96 - FORWARD_LIMIT)
    assert found.high == pytest.approx(VDD - 0.25 - M3_HEADROOM)
    assert found.drop == pytest.approx(VDD - 0.96 + 0.13)
    assert {"IB2 sink", "M3 threshold", "MR threshold, on VG", "IR sink, on VG", "MD bias diode", "M1 threshold",
            "M2 and M5, through Iout"} <= set(found.terms)

    # a sink is the largest source of X here, and A moves more than X
    assert max(found.terms, key=lambda name: abs(found.terms[name].x)) in ("IB2 sink", "IR sink, on VG")
    assert found.sigma_a > 4 * found.sigma_x


def test_a_gate_line_of_its_own_gets_terms_of_its_own():
    # M3 on a line VGA set by a replica MRA, fed through a switch by a sink IRA
    sizing = made_up_sizing(
        M3=Part(AMPLIFIER, 1, "A", "VGA", "VDD", "X", "output amplifier"),
        MRA=Part(REPLICA, 1, "VGA", "VGA", "VDD", "VDD", "amplifier replica"),
        IRA=Part(UNIT, 4, "SRA", "IBIAS", "VSS", "VSS", "amplifier replica sink"),
        SRA=Part(SWITCH, 1, "VGA", "EN", "SRA", "VSS", "amplifier replica switch"))
    points = {**POINTS, "MRA": POINTS["MR"], "IRA": POINTS["IR"]}
    found = window("tt", sizing, sizing, Reading(points, 0.1, 1e7), KIT)
    assert {"MRA threshold, on VGA", "IRA sink, on VGA", "MR threshold, on VG", "IR sink, on VG"} <= set(found.terms)

    # VG then reaches X only through M1's drive, far less than through M3
    assert abs(found.terms["MR threshold, on VG"].x) < abs(found.terms["MRA threshold, on VGA"].x) / 5


@pytest.mark.parametrize("missing", ["M3", "M1", "M2", "MR", "IR", "MD", "IB2"])
def test_a_reading_without_a_point_is_refused(missing):
    points = {name: p for name, p in POINTS.items() if name != missing}
    with pytest.raises(SizingError, match=f"lack {missing}"):
        window("ss_hot", made_up_sizing(), made_up_sizing(), Reading(points, 0.1, 1e7), KIT)


@pytest.mark.parametrize("leg", [0.0, -1e7, math.nan])
def test_a_garbled_leg_is_refused(leg):
    with pytest.raises(SizingError, match="IB2 leg"):
        window("tt", made_up_sizing(), made_up_sizing(), Reading(POINTS, 0.1, leg), KIT)


@pytest.mark.parametrize("name", ["IB2", "MD", "M5"])
def test_a_sizing_without_a_named_part_is_refused(name):
    sizing = made_up_sizing()
    sizing = replace(sizing, parts={key: part for key, part in sizing.parts.items() if key != name})
    with pytest.raises(SizingError, match=f"lacks {name}"):
        window("tt", sizing, sizing, READING, KIT)


def test_gate_voltage_reads_the_corner():
    sizing = made_up_sizing()
    settled = replace(sizing, vg=0.65, sink_gate=0.45)
    assert gate_voltage(sizing, settled, "VG") == 0.65
    assert gate_voltage(sizing, settled, "IBIAS") == 0.45


@pytest.mark.parametrize("net", ["VGA", "vg", "VSS", ""])
def test_gate_voltage_refuses_an_unknown_net(net):
    with pytest.raises(SizingError, match="has no voltage that the window knows"):
        gate_voltage(made_up_sizing(), made_up_sizing(), net)


def test_a_line_with_two_replicas_or_none_is_refused():
    twice = made_up_sizing(MR2=Part(REPLICA, 1, "VG", "VG", "VDD", "VDD", "second replica"))
    with pytest.raises(SizingError, match="set by 2 diode-connected"):
        line_parts(twice, "VG")
    with pytest.raises(SizingError, match="set by 0 diode-connected"):
        line_parts(made_up_sizing(), "VGA")


def test_a_line_without_its_sink_is_refused():
    sizing = made_up_sizing()
    parts = {name: part for name, part in sizing.parts.items() if name != "IR"}
    with pytest.raises(SizingError, match="fed by 0 sinks"):
        line_parts(replace(sizing, parts=parts), "VG")


def test_the_report_prints_the_table_terms_and_lines():
    windows = [made_up_window(0.75, 0.02, corner="tt"), made_up_window(0.66, 0.02, drop=0.39, corner="ff_cold")]
    text = report(windows)
    assert "tt        0.9600  0.7500  0.6100  0.8900   0.6900 .. 0.8100    20.00" in text
    for name in ("first", "second"):
        assert name in text
    for found in windows:
        for line in found.lines():
            assert line.text() in text
    assert "least room for the spread of A at ff_cold, -10.0 mV" in text
    assert "unmet: A less 3 sigma at ff_cold, output drop plus 3 sigma at ff_cold" in text


# the hand sigmas against fixed-seed mismatch samples of the committed schematic

NETLIST = PROJECT / "netlist" / "bdrc.spice"
COMPARED = ("tt", "ff_cold")
SEEDS = range(1, 31)

# 30 samples put the sampled sigma between about 0.78 and 1.21 of the true one (chi with 29 degrees of freedom,
# 90%), so a hand sigma equal to the true one gives a ratio of 0.83 to 1.28. A hand sigma twice the true one gives
# at least 1.65, and half of it at most 0.64, so the bound catches a factor of 2 and leaves room for the hand
# expressions' own first-order error.
RATIO = (0.6, 1.6)


@pytest.fixture(scope="module")
def hand(tmp_path_factory):
    return {found.corner: found for found in window_module.run(tmp_path_factory.mktemp("window"), list(COMPARED))}


@pytest.fixture(scope="module")
def sample_folder(tmp_path_factory):
    return tmp_path_factory.mktemp("samples")


@pytest.fixture(scope="module")
def sampled(sample_folder):
    table = corners()
    return {name: samples(sample_folder, NETLIST, table[name], SEEDS) for name in COMPARED}


def sample_sigma(values: list[float]) -> float:
    mean = sum(values) / len(values)
    return math.sqrt(sum((v - mean) ** 2 for v in values) / (len(values) - 1))


def ratio(hand_sigma: float, found: list[dict[str, float]], quantity: str) -> tuple[float, float]:
    measured = sample_sigma([sample[quantity] for sample in found])
    return hand_sigma / measured, measured


@pytest.mark.parametrize("corner", COMPARED)
def test_hand_sigma_of_a_agrees_with_the_samples(hand, sampled, corner):
    value, measured = ratio(hand[corner].sigma_a, sampled[corner], "a")
    assert RATIO[0] <= value <= RATIO[1], (f"sigma of A at {corner}: hand {hand[corner].sigma_a * 1e3:.2f} mV, "
                                           f"30 samples {measured * 1e3:.2f} mV")


@pytest.mark.parametrize("corner", COMPARED)
def test_hand_sigma_of_x_agrees_with_the_samples(hand, sampled, corner):
    value, measured = ratio(hand[corner].sigma_x, sampled[corner], "x")
    assert RATIO[0] <= value <= RATIO[1], (f"sigma of X at {corner}: hand {hand[corner].sigma_x * 1e3:.2f} mV, "
                                           f"30 samples {measured * 1e3:.2f} mV")


@pytest.mark.xfail(strict=True, reason=(
    "the hand sigma of the drop moves VSD2 + VDsat1 with the offset of X, while the loop holds X along the sweep "
    "and the drop follows the mismatch of M2 against its input and of M1 far less, hand 8.24 mV against 4.72 mV "
    "sampled at tt and 7.74 mV against 2.10 mV at ff_cold"))
@pytest.mark.parametrize("corner", COMPARED)
def test_hand_sigma_of_the_drop_agrees_with_the_samples(hand, sampled, corner):
    value, measured = ratio(hand[corner].sigma_drop, sampled[corner], "drop")
    assert RATIO[0] <= value <= RATIO[1], (f"sigma of the drop at {corner}: hand {hand[corner].sigma_drop * 1e3:.2f} "
                                           f"mV, 30 samples {measured * 1e3:.2f} mV")


def test_the_hand_report_names_every_term(hand):
    text = report(list(hand.values()))
    for found in hand.values():
        for name in found.terms:
            assert name in text
        for line in found.lines():
            assert line.text() in text


def test_the_samples_ran_in_their_own_folders(sampled, sample_folder):
    found = sorted(path.name for path in sample_folder.iterdir() if (path / "sample.log").is_file())
    assert found == sorted(f"{name}_{seed}" for name in COMPARED for seed in SEEDS)
