# Bias range attempt: M2 and M5 on a gate line of their own

This record is one of the attempts that hold gain_error_bias and well_current_bias out of reach. It repeats the study's section Bias range, whose figures come from the `make study` run of 2026-12-26 00:46 UTC at commit c44851ebd13d on the schematic netlist (sha256 07dd09384b97) with this edit (sahmir/study/netlist.py), at every corner of the locked table, with dc_out at IBIAS of 0.8, 1 and 1.2 uA.

## Edit

M1, M3, M4 and M6 keep a gate line that MR sets from IBIAS, as the sinks do, and M2 and M5 move to a gate line of their own, set by a replica on the copy with a floor from IBIAS. A switch ties the two lines while D is low, so that both come down together at enable.

## Figures

Worst over the corners, with the corner, as built and with the edit.

| row | as built | with the edit |
|---|---|---|
| gain_error | 0.3023 (ss_hot) | 0.8431 (ff_hot) |
| well_current | 25.46 (ff_hot) | 46.76 (ff_hot) |
| regulation | 3.137 (ff_hot) | 2.914 (ff_hot) |
| gain_error_bias at 0.8 uA | 2.197 (ss_hot) | 1.356 (ff_hot) |
| gain_error_bias at 1.2 uA | 8.033 (ff_hot) | 0.3365 (ff_hot) |
| well_current_bias at 0.8 uA | 145.6 (ss_hot) | 67.78 (ff_hot) |
| well_current_bias at 1.2 uA | 109.3 (ff_hot) | 36.7 (ff_hot) |
| settling | 303.8 (ss_cold) | 542.9 (ss_hot) |
| iin_well_powerdown | 0.3654 (ss_hot) | 0.5156 (ss_cold) |
| overload_well_na | 86.84 (ss_hot) | 102 (ss_hot) |
| recovery_ns | 225.7 (tt) | 92.45 (ss_hot) |
| transfer | 21.39 (ff_hot) | 3.081 (ss_hot) |

## Verdict

It meets both bias rows and misses regulation, settling, iin_well_powerdown, overload_well_na and transfer. A mend may lose no row that is met, so the edit is not built.
