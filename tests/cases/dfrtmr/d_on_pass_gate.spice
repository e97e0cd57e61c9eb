* Deliberate test bug: the master pass gate of the first copy is fed straight
* from the pin D. The NAND of D and RESET_B (MN2, MN3, MP2, MP3) is dropped and
* MN4 and MP4 join D to m1. Never use it as a cell.
.SUBCKT dfrtmr_d_on_pass_gate CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
MN0 c1n CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN1 c1p c1n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN4 m1 c1n D VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN5 m1 c1p m1_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN6 m1_pd_1 m1n m1_pd_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN7 m1_pd_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN8 m1n m1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN9 q1 c1p m1n VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN10 q1 c1n q1_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN11 q1_pd_1 q1n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN12 q1n q1 q1n_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN13 q1n_pd_1 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN14 c2n CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN15 c2p c2n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN16 d2n D d2n_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN17 d2n_pd_1 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN18 m2 c2n d2n VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN19 m2 c2p m2_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN20 m2_pd_1 m2n m2_pd_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN21 m2_pd_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN22 m2n m2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN23 q2 c2p m2n VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN24 q2 c2n q2_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN25 q2_pd_1 q2n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN26 q2n q2 q2n_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN27 q2n_pd_1 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN28 c3n CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN29 c3p c3n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN30 d3n D d3n_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN31 d3n_pd_1 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN32 m3 c3n d3n VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN33 m3 c3p m3_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN34 m3_pd_1 m3n m3_pd_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN35 m3_pd_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN36 m3n m3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN37 q3 c3p m3n VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN38 q3 c3n q3_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN39 q3_pd_1 q3n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN40 q3n q3 q3n_pd_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN41 q3n_pd_1 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN42 Q q1n Q_pd_1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN43 Q_pd_1 q2n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN44 Q_pd_1 q3n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN45 Q q2n Q_pd_2 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN46 Q_pd_2 q3n VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 c1n CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP1 c1p c1n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP4 m1 c1p D VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP5 m1 c1n m1_pu_1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP6 m1_pu_1 m1n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP7 m1_pu_1 RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP8 m1n m1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP9 q1 c1n m1n VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP10 q1 c1p q1_pu_1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP11 q1_pu_1 q1n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP12 q1n q1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP13 q1n RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP14 c2n CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP15 c2p c2n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP16 d2n D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP17 d2n RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP18 m2 c2p d2n VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP19 m2 c2n m2_pu_1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP20 m2_pu_1 m2n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP21 m2_pu_1 RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP22 m2n m2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP23 q2 c2n m2n VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP24 q2 c2p q2_pu_1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP25 q2_pu_1 q2n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP26 q2n q2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP27 q2n RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP28 c3n CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP29 c3p c3n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP30 d3n D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP31 d3n RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP32 m3 c3p d3n VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP33 m3 c3n m3_pu_1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP34 m3_pu_1 m3n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP35 m3_pu_1 RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP36 m3n m3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP37 q3 c3n m3n VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP38 q3 c3p q3_pu_1 VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP39 q3_pu_1 q3n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP40 q3n q3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP41 q3n RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP42 Q q1n Q_pu_1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP43 Q_pu_1 q2n VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP44 Q_pu_1 q3n VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP45 Q q2n Q_pu_2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP46 Q_pu_2 q3n VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
