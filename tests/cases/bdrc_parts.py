from sahmir.primitives import Transistor
from sahmir.sizing.bdrc import Part, Sizing

PMOS = Transistor("lv_pmos", w=2_000, l=1_000)
MIRROR = Transistor("lv_pmos", w=4_000, l=1_000, fingers=2)
SINK = Transistor("lv_nmos", w=1_000, l=2_000)
SWITCH = Transistor("lv_nmos", w=500, l=130, series=2)
PARTS = {
    "MR": Part(PMOS, 1, "VG", "VG", "VDD", "VDD", ""),
    "M5": Part(MIRROR, 1, "Y", "VG", "VDD", "IIN", ""),
    "M4": Part(PMOS, 1, "IIN", "VG", "Y", "B", ""),
    "M6": Part(PMOS, 1, "B", "VG", "VDD", "Y", ""),
    "M2": Part(MIRROR, 1, "X", "VG", "VDD", "IIN", ""),
    "M1": Part(PMOS, 1, "IOUT", "VG", "X", "A", ""),
    "M3": Part(PMOS, 1, "A", "VG", "VDD", "X", ""),
    "MD": Part(SINK, 4, "IBIAS", "IBIAS", "VSS", "VSS", ""),
    "IR": Part(SINK, 4, "SR", "IBIAS", "VSS", "VSS", ""),
    "IB1": Part(SINK, 5, "S1", "IBIAS", "VSS", "VSS", ""),
    "IB2": Part(SINK, 5, "S2", "IBIAS", "VSS", "VSS", ""),
    "SR": Part(SWITCH, 1, "VG", "EN", "SR", "VSS", ""),
    "S1": Part(SWITCH, 1, "B", "EN", "S1", "VSS", ""),
    "S2": Part(SWITCH, 1, "A", "EN", "S2", "VSS", ""),
    "MU": Part(PMOS, 1, "VG", "EN", "VDD", "VDD", ""),
    "MK": Part(PMOS, 1, "D", "VG", "VDD", "VDD", ""),
    "ID": Part(SINK, 1, "D", "IBIAS", "VSS", "VSS", ""),
    "MF1": Part(SWITCH, 1, "VG", "EN", "F", "VSS", ""),
    "MF2": Part(PMOS, 1, "VSS", "D", "F", "VDD", ""),
    "MS": Part(PMOS, 1, "IIN", "D", "VDD", "VDD", ""),
    "MC": Part(PMOS, 1, "A", "VG", "IOUT", "VDD", ""),
}


def sizing(parts=PARTS) -> Sizing:
    return Sizing(dict(parts), 0.6, 1.0, 1.0, 0.8, 0.8, 1.1, 0.5, 0.8, 0.8)
