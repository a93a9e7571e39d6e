import math

import pytest

from sahmir.primitives import Transistor
from sahmir.sizing.mismatch import Mismatch, kit_mismatch, parse

LIBRARY = """.param sg13g2_lv_nmos_delvto_mm = 3.9e-3
.param sg13g2_lv_nmos_factuo_mm = 0.5e-2
.param sg13g2_lv_nmos_dw_mm = 4e-9
.param sg13g2_lv_nmos_dl_mm = 2e-9
.param sg13g2_lv_pmos_delvto_mm = 2.2e-3
.param sg13g2_lv_pmos_factuo_mm = 0.33e-2
.param sg13g2_lv_pmos_dw_mm = 4e-9
.param sg13g2_lv_pmos_dl_mm = 2e-9
"""


def test_kit_figures_are_the_documented_ones():
    kit = kit_mismatch()
    assert kit["lv_pmos"].threshold == pytest.approx(2.2e-3)
    assert kit["lv_pmos"].current_factor == pytest.approx(0.33e-2)
    assert kit["lv_nmos"].threshold == pytest.approx(3.9e-3)
    assert kit["lv_nmos"].current_factor == pytest.approx(0.5e-2)


def test_unit_sigma_by_hand():
    # 4 um by 1 um at gm/id = 10: 1.1 mV by 10 is 1.1%, 0.165%, 4 nm in 4 um is 0.1%, 2 nm in 1 um is 0.2%
    sigma = Mismatch(2.2e-3, 0.33e-2, 4e-9, 2e-9).unit_sigma(Transistor("lv_pmos", 4000, 1000), 10)
    assert sigma == pytest.approx(math.sqrt(0.011 ** 2 + 0.00165 ** 2 + 0.001 ** 2 + 0.002 ** 2), rel=1e-9)


def test_parse_reads_both_kinds():
    found = parse(LIBRARY)
    assert found["lv_nmos"] == Mismatch(3.9e-3, 0.5e-2, 4e-9, 2e-9)
    assert found["lv_pmos"] == Mismatch(2.2e-3, 0.33e-2, 4e-9, 2e-9)


@pytest.mark.parametrize("text, message", [
    (LIBRARY.replace(".param sg13g2_lv_pmos_dl_mm = 2e-9\n", ""), "dl for lv pmos"),
    (LIBRARY.replace("0.33e-2", "0.33e-2x"), "not a number"),
    ("", "lacks"),
])
def test_parse_refuses_missing_or_garbled(text, message):
    with pytest.raises(ValueError, match=message):
        parse(text)
