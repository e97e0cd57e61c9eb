* flop_nodes.spice    Storage and stack nodes of a three-copy flop, values made up
.subckt je_dfrtmr_1 CLK D RESET_B Q VDD VSS
X0 m1 c1n d1n VSS sg13_lv_nmos w=0.5u l=0.13u
X1 m2 c2n d2n VSS sg13_lv_nmos w=0.5u
+ l=0.13u
X2 m3 c3n d3n VSS sg13_lv_nmos w=0.5u l=0.13u
X3 m2_pu_1 m2n VDD VDD sg13_lv_pmos w=0.75u l=0.13u
X4 Q q1n q_pd_1 VSS sg13_lv_nmos w=0.74u l=0.13u
C0 m1n VSS 1f
C1 m2n VSS 1f
C2 m3n VSS 1f
C3 q1 VSS 1f
C4 q2 VSS 1f
C5 q3 VSS 1f
C6 q1n CLK 1f
C7 q2n D 1f
C8 q3n RESET_B 1f
.ends je_dfrtmr_1
