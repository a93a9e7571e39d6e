* the bdrc netlist as the design's sizing writes it, for the study's edits of the whole block
.subckt bdrc VDD VSS IIN IOUT IBIAS EN
XMR VG VG VDD VDD sg13_lv_pmos w=1.41u l=4u ng=1
XM5 Y VG VDD IIN sg13_lv_pmos w=10.08u l=4u ng=4
XM4 IIN VG Y B sg13_lv_pmos w=23.4u l=0.25u ng=5
XM6 B VG VDD Y sg13_lv_pmos w=3.3u l=10u ng=1
XM2 X VG VDD IIN sg13_lv_pmos w=10.08u l=4u ng=4
XM1 IOUT VG X A sg13_lv_pmos w=12.18u l=0.25u ng=3
XM3 A VG VDD X sg13_lv_pmos w=3.3u l=10u ng=1
XMD_1 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XMD_2 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XMD_3 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XMD_4 IBIAS IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIR_1 SR IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIR_2 SR IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIR_3 SR IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIR_4 SR IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB1_1 S1 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB1_2 S1 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB1_3 S1 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB1_4 S1 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB1_5 S1 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB2_1 S2 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB2_2 S2 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB2_3 S2 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB2_4 S2 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XIB2_5 S2 IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XSR_1 XSR_n1 EN SR VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XSR_2 VG EN XSR_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_1 XS1_n1 EN S1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS1_2 B EN XS1_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2_1 XS2_n1 EN S2 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XS2_2 A EN XS2_n1 VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMU VG EN VDD VDD sg13_lv_pmos w=1u l=1u ng=1
XMK D VG VDD VDD sg13_lv_pmos w=1.41u l=4u ng=1
XID D IBIAS VSS VSS sg13_lv_nmos w=0.3u l=10u ng=1
XMF1 VG EN F VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMF2 VSS D F VDD sg13_lv_pmos w=2u l=0.5u ng=1
XMS IIN D VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1
XMC A VG IOUT VDD sg13_lv_pmos w=0.5u l=4u ng=1
.ends bdrc
