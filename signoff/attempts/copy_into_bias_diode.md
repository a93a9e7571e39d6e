# Bias range attempt: A copy of M5 into the bias diode

This record is one of the attempts that hold gain_error_bias and well_current_bias out of reach. It repeats the study's section Bias range, whose figures come from the `make study` run of 2026-12-26 00:46 UTC at commit c44851ebd13d on the schematic netlist (sha256 07dd09384b97) with this edit (sahmir/study/netlist.py), at every corner of the locked table, with dc_out at IBIAS of 0.8, 1 and 1.2 uA.

## Edit

The copy adds to IBIAS in the bias diode, which gains two units, so that VG and every sink follow a third of the copy and two thirds of IBIAS.

## Figures

Worst over the corners, with the corner, as built and with the edit.

| row | as built | with the edit |
|---|---|---|
| gain_error | 0.3023 (ss_hot) | 0.3297 (ss_hot) |
| well_current | 25.46 (ff_hot) | 31.8 (ss_hot) |
| regulation | 3.137 (ff_hot) | 3.13 (ff_hot) |
| gain_error_bias at 0.8 uA | 2.197 (ss_hot) | 1.613 (ss_hot) |
| gain_error_bias at 1.2 uA | 8.033 (ff_hot) | 5.759 (ff_hot) |
| well_current_bias at 0.8 uA | 145.6 (ss_hot) | 97.78 (ss_hot) |
| well_current_bias at 1.2 uA | 109.3 (ff_hot) | 88.84 (ff_hot) |
| settling | 303.8 (ss_cold) | 558.4 (ss_hot) |
| iin_well_powerdown | 0.3654 (ss_hot) | 0.4863 (ss_hot) |
| overload_well_na | 86.84 (ss_hot) | 93.26 (ss_hot) |
| recovery_ns | 225.7 (tt) | 188.1 (fs) |
| transfer | 21.39 (ff_hot) | 16.28 (ff_hot) |

## Verdict

It meets well_current_bias and misses gain_error_bias at 1.2 uA, settling, iin_well_powerdown and transfer. A mend may lose no row that is met, so the edit is not built.
