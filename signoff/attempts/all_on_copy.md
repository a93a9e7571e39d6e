# Bias range attempt: MR, IB1 and IB2 on a copy of M5

This record is one of the attempts that hold gain_error_bias and well_current_bias out of reach. It repeats the study's section Bias range, whose figures come from the `make study` run of 2026-12-26 00:46 UTC at commit c44851ebd13d on the schematic netlist (sha256 07dd09384b97) with this edit (sahmir/study/netlist.py), at every corner of the locked table, with dc_out at IBIAS of 0.8, 1 and 1.2 uA.

## Edit

IB1 and IB2 also mirror the copy's diode, so that no current of the mirror but the detector's depends on IBIAS, and MK is the size of MR.

## Figures

Worst over the corners, with the corner, as built and with the edit. A corner where the bench refused the run, because the dc_out bench found two states of the gate line or the enable or overload bench found Iout still drifting over the last fifth of its run, is a miss.

| row | as built | with the edit |
|---|---|---|
| gain_error | 0.3023 (ss_hot) | 0.2706 (ss_hot) |
| well_current | 25.46 (ff_hot) | 47.88 (ff_hot) |
| regulation | 3.137 (ff_hot) | 0.6974 (ff_cold) |
| gain_error_bias at 0.8 uA | 2.197 (ss_hot) | 0.2609 (ss_hot) |
| gain_error_bias at 1.2 uA | 8.033 (ff_hot) | 0.2881 (ss_hot) |
| well_current_bias at 0.8 uA | 145.6 (ss_hot) | 47.93 (ff_hot) |
| well_current_bias at 1.2 uA | 109.3 (ff_hot) | 47.81 (ff_hot) |
| settling | 303.8 (ss_cold) | 1009 (ss_cold), refused at tt, ss_hot, ff_cold, sf and fs |
| iin_well_powerdown | 0.3654 (ss_hot) | 0.4358 (ff_hot), refused at tt, ss_hot, ff_cold, sf and fs |
| overload_well_na | 86.84 (ss_hot) | 88.51 (ss_hot) |
| recovery_ns | 225.7 (tt) | 418.1 (ss_hot) |
| transfer | 21.39 (ff_hot) | 74.97 (ss_cold) |

## Verdict

It meets both bias rows and misses regulation, settling, iin_well_powerdown and transfer. A mend may lose no row that is met, so the edit is not built.
