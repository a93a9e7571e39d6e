* a small flat bdrc as the extraction writes it, nets in pieces NET__suffix, the X well's bulks on two pieces
.subckt bdrc VDD VSS IIN IOUT IBIAS EN
X0 x__w_526_10782t4 vg__a_3078_11050t13 VDD__label0xt2 IIN__label2xt0 sg13_lv_pmos ad=0.86p pd=5.72u as=0.48p
+ ps=2.9u w=2.52u l=4u pre_layout=0
X1 IIN__label2xt3 vg__a_3078_11050t2 VDD__label0xt3 IIN__label2xt0 sg13_lv_pmos w=2.52u l=4u pre_layout=0
X2 IOUT__label3xt0 vg__a_3078_11050t23 x__w_526_10782t1 a__w_4016_14284t1 sg13_lv_pmos w=4.06u l=0.25u pre_layout=0
X3 a__w_4016_14284t11 a__w_4016_14284t15 a__w_4016_14284t11 a__w_4016_14284t1 sg13_lv_pmos w=4.06u l=0.25u
X4 a__w_4016_14284t2 vg VDD__label0xt1 x__w_526_10782t9 sg13_lv_pmos w=3.3u l=10u pre_layout=0
X5 x__w_526_10782t7 x__w_526_10782t8 x__w_526_10782t7 x__w_526_10782t5 sg13_lv_pmos w=3.3u l=10u pre_layout=0
X6 x__w_526_10782t6 x__w_526_10782t3 x__w_526_10782t6 x__w_526_10782t5 sg13_lv_pmos w=3.3u l=10u pre_layout=0
X7 xs2_n1 EN__label5xt2 s2 VSS__label1xt112 sg13_lv_nmos w=0.5u l=0.13u pre_layout=0
Rw0 VDD VDD__label0xt1 24.8698
Rw1 IIN IIN__label2xt0 12.5
Cw0 a__w_4016_14284t1 VSS 1.5e-15
.ends bdrc
