from dataclasses import replace

import pytest

from sahmir import ngspice
from sahmir.kit import models_dir
from sahmir.primitives import Transistor
from sahmir.sizing import Bias, Corner, DeviceTable, corners

TT = Corner("tt", "tt", 27)
PMOS = Transistor("lv_pmos", 4000, 1000)
NMOS = Transistor("lv_nmos", 2000, 1000)
PMOS_BIAS = Bias(0.6, 0.6, 1.2, 1.2)
NMOS_BIAS = Bias(0.6, 0.6, 0.0, 0.0)

SECOND = """second simulation of one device
.lib {models}/cornerMOSlv.lib mos_tt
vd d 0 {drain}
vg g 0 {gate}
vs s 0 {source}
vb b 0 {bulk}
xm d g s b sg13_{kind} w={w}u l={l}u ng=1
.control
op
let drain_a = i(vd)
print drain_a
.endc
.end
"""


@pytest.fixture(scope="module")
def table(tmp_path_factory):
    return DeviceTable(TT, tmp_path_factory.mktemp("table"))


@pytest.mark.parametrize("device, bias", [(PMOS, PMOS_BIAS), (NMOS, NMOS_BIAS)])
def test_current_agrees_with_a_plain_deck(table, tmp_path, device, bias):
    deck = SECOND.format(models=models_dir(), kind=device.kind,
                         w=device.w / 1000, l=device.l / 1000, **vars(bias))
    drain = ngspice.values(ngspice.run(deck, tmp_path), ["drain_a"])["drain_a"]
    point = table.point(device, bias)

    # an NMOS draws its current into the drain source, a PMOS pushes it out, and the table reports both positive
    expected = -drain if device.kind == "lv_nmos" else drain
    assert point.ids == pytest.approx(expected, rel=1e-6)
    assert point.ids > 0


@pytest.mark.parametrize("terminal, quantity", [("gate", "gm"), ("bulk", "gmb"), ("drain", "gds")])
def test_conductances_agree_with_finite_differences(table, terminal, quantity):
    # for a PMOS the current rises as gate, bulk or drain moves down
    step = 1e-3
    low = replace(PMOS_BIAS, **{terminal: getattr(PMOS_BIAS, terminal) - step})
    high = replace(PMOS_BIAS, **{terminal: getattr(PMOS_BIAS, terminal) + step})
    below, middle, above = table.points([(PMOS, low), (PMOS, PMOS_BIAS), (PMOS, high)])
    assert getattr(middle, quantity) == pytest.approx((below.ids - above.ids) / (2 * step), rel=0.01)


def test_forward_bias_gives_positive_well_current(table):
    forward = table.point(PMOS, Bias(0.6, 0.6, 1.2, 0.8)).ibe
    reverse = table.point(PMOS, PMOS_BIAS).ibe
    assert forward > 100 * abs(reverse)


def test_series_units_are_refused(table):
    with pytest.raises(ValueError, match="single devices"):
        table.point(Transistor("lv_pmos", 4000, 1000, series=2), PMOS_BIAS)


def test_an_unknown_process_is_refused(tmp_path):
    with pytest.raises(ValueError, match="nokit"):
        DeviceTable(Corner("odd", "nokit", 27), tmp_path)


def test_a_failed_run_never_yields_a_number(tmp_path, monkeypatch):
    monkeypatch.setattr(DeviceTable, "deck", lambda self, requests: "broken\nxm d g s b nosuchmodel\n.end\n")
    with pytest.raises(ngspice.SimulationError):
        DeviceTable(TT, tmp_path).point(PMOS, PMOS_BIAS)


def test_corners_of_the_locked_table():
    found = corners()
    assert found["tt"] == Corner("tt", "tt", 27)
    assert found["ff_hot"] == Corner("ff_hot", "ff", 125, "wcs", "wcs")
    assert len(found) == 7


@pytest.mark.parametrize("text, message", [
    ("[[corner]]\nname = \"ss_hot\"\nprocess = \"ss\"\ntemp = 125\n", "no corner tt"),
    ("[[corner]]\nname = \"tt\"\nprocess = \"tt\"\n", "lacks"),
    ("[[corner]\nname = \"tt\"\n", "unreadable"),
])
def test_corners_refuse_missing_or_garbled(tmp_path, text, message):
    path = tmp_path / "limits.toml"
    path.write_text(text)
    with pytest.raises(ngspice.SimulationError, match=message):
        corners(path)


def test_corners_refuse_a_missing_file(tmp_path):
    with pytest.raises(ngspice.SimulationError, match="unreadable"):
        corners(tmp_path / "none.toml")
