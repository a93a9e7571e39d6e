* a small bdrc for the study's netlist edits, with a continuation line, sink units, a switch stack and a second cell
.subckt bdrc VDD VSS IIN IOUT IBIAS EN
XMR VG VG VDD VDD sg13_lv_pmos w=1.43u l=4u ng=1
XM5 Y VG VDD IIN sg13_lv_pmos w=9.84u l=4u ng=2
XM4 IIN VG Y B sg13_lv_pmos w=57u l=0.5u ng=12
XM6 B VG VDD Y sg13_lv_pmos w=2.67u l=10u ng=1
XM2 X VG VDD IIN sg13_lv_pmos w=9.84u l=4u ng=2
XM1 IOUT VG X A sg13_lv_pmos
+ w=45.6u l=0.5u ng=10
XM3 A VG VDD X sg13_lv_pmos w=2.67u l=10u ng=1
XIB2_1 S2 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
XIB2_2 S2 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
XS2 A EN S2 VSS sg13_lv_nmos w=2u l=2u ng=1
XMU VG EN VDD VDD sg13_lv_pmos w=1u l=2u ng=1
XSH IIN EN VDD VDD sg13_lv_pmos w=0.5u l=8u ng=1
XIR_1 SR IBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
XIR_2 SR IBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
XSR_1 XSR_n1 EN SR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSR_2 VG EN XSR_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XIB1_1 S1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
XIB1_2 S1 IBIAS VSS VSS sg13_lv_nmos w=0.5u l=10u ng=1
XMK D VG VDD VDD sg13_lv_pmos w=1.43u l=4u ng=1
XMF1 VG EN F VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMC A VG IOUT VDD sg13_lv_pmos w=0.5u l=4u ng=1
.ends bdrc

.subckt other VDD VG A X
XM3 A VG VDD X sg13_lv_pmos w=1u l=1u ng=1
.ends other
