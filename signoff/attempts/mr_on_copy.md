# Bias range attempt: MR on a copy of M5

This record is one of the attempts that hold gain_error_bias and well_current_bias out of reach. It repeats the study's section Bias range, whose figures come from the `make study` run of 2026-12-26 00:46 UTC at commit c44851ebd13d on the schematic netlist (sha256 07dd09384b97) with this edit (sahmir/study/netlist.py), at every corner of the locked table, with dc_out at IBIAS of 0.8, 1 and 1.2 uA.

## Edit

MR carries a copy of the current in M5, taken by five series units of M5's length in the IIN well and mirrored through a diode to the replica sink, so that VG follows Iin. IB1 and IB2 stay on IBIAS.

## Figures

Worst over the corners, with the corner, as built and with the edit. A corner where the bench refused the run, because the dc_out bench found two states of the gate line or the enable or overload bench found Iout still drifting over the last fifth of its run, is a miss.

| row | as built | with the edit |
|---|---|---|
| gain_error | 0.3023 (ss_hot) | 0.6868 (ss_hot), refused at ff_hot |
| well_current | 25.46 (ff_hot) | 25.28 (ss_hot), refused at ff_hot |
| regulation | 3.137 (ff_hot) | 0.8396 (ff_cold), refused at ff_hot |
| gain_error_bias at 0.8 uA | 2.197 (ss_hot) | 4.421 (ff_cold), refused at ss_hot |
| gain_error_bias at 1.2 uA | 8.033 (ff_hot) | 1.967 (ff_hot), refused at ss_hot |
| well_current_bias at 0.8 uA | 145.6 (ss_hot) | 29.5 (ff_hot), refused at ss_hot |
| well_current_bias at 1.2 uA | 109.3 (ff_hot) | 302.7 (ff_hot), refused at ss_hot |
| settling | 303.8 (ss_cold) | 1015 (tt), refused at ss_hot, ff_cold, ss_cold and fs |
| iin_well_powerdown | 0.3654 (ss_hot) | 0.5486 (tt), refused at ss_hot, ff_cold, ss_cold and fs |
| overload_well_na | 86.84 (ss_hot) | 84.25 (ss_hot), refused at ff_hot |
| recovery_ns | 225.7 (tt) | 408.2 (ss_hot), refused at ff_hot |
| transfer | 21.39 (ff_hot) | 4.486 (ss_hot) |

## Verdict

It misses gain_error, well_current, regulation, both bias rows, settling, iin_well_powerdown, overload_well_na, recovery_ns and transfer. A mend may lose no row that is met, so the edit is not built.
