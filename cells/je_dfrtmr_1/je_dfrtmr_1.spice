************************************************************************
* Library Name: jerkfree
* Cell Name:    je_dfrtmr_1
* View Name:    schematic
************************************************************************

.SUBCKT je_dfrtmr_1 CLK D RESET_B Q VDD VSS
*.PININFO CLK:I D:I RESET_B:I Q:O VDD:B VSS:B
MN0 m1b D m1b_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN1 m1b_1 m1r m1b_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN2 m1b_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN3 m1a m1b m1a_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN4 m1a_1 m1s VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN5 m1s c1p m1s_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN6 m1s_1 m1a m1s_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN7 m1s_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN8 m1r c1p m1r_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN9 m1r_1 m1b m1r_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN10 m1r_2 m1s VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN11 s1n m1r s1n_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN12 s1n_1 RESET_B s1n_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN13 s1n_2 s1 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN14 s1 m1s s1_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN15 s1_1 s1n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN16 c1n CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN17 c1p c1n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN18 m2b D m2b_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN19 m2b_1 m2r m2b_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN20 m2b_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN21 m2a m2b m2a_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN22 m2a_1 m2s VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN23 m2s c2p m2s_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN24 m2s_1 m2a m2s_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN25 m2s_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN26 m2r c2p m2r_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN27 m2r_1 m2b m2r_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN28 m2r_2 m2s VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN29 s2n m2r s2n_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN30 s2n_1 RESET_B s2n_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN31 s2n_2 s2 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN32 s2 m2s s2_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN33 s2_1 s2n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN34 c2n CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN35 c2p c2n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN36 m3b D m3b_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN37 m3b_1 m3r m3b_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN38 m3b_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN39 m3a m3b m3a_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN40 m3a_1 m3s VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN41 m3s c3p m3s_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN42 m3s_1 m3a m3s_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN43 m3s_2 RESET_B VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN44 m3r c3p m3r_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN45 m3r_1 m3b m3r_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN46 m3r_2 m3s VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN47 s3n m3r s3n_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN48 s3n_1 RESET_B s3n_2 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN49 s3n_2 s3 VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN50 s3 m3s s3_1 VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN51 s3_1 s3n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN52 c3n CLK VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN53 c3p c3n VSS VSS sg13_lv_nmos m=1 w=500.00n l=130.00n ng=1
MN54 X s1 X_1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN55 X_1 s2 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN56 X_1 s3 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN57 X s2 X_2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN58 X_2 s3 VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN59 Q X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 m1b D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP1 m1b m1r VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP2 m1b RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP3 m1a m1b VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP4 m1a m1s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP5 m1s c1p VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP6 m1s m1a VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP7 m1s RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP8 m1r c1p VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP9 m1r m1b VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP10 m1r m1s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP11 s1n m1r VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP12 s1n RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP13 s1n s1 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP14 s1 m1s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP15 s1 s1n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP16 c1n CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP17 c1p c1n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP18 m2b D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP19 m2b m2r VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP20 m2b RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP21 m2a m2b VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP22 m2a m2s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP23 m2s c2p VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP24 m2s m2a VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP25 m2s RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP26 m2r c2p VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP27 m2r m2b VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP28 m2r m2s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP29 s2n m2r VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP30 s2n RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP31 s2n s2 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP32 s2 m2s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP33 s2 s2n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP34 c2n CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP35 c2p c2n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP36 m3b D VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP37 m3b m3r VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP38 m3b RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP39 m3a m3b VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP40 m3a m3s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP41 m3s c3p VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP42 m3s m3a VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP43 m3s RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP44 m3r c3p VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP45 m3r m3b VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP46 m3r m3s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP47 s3n m3r VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP48 s3n RESET_B VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP49 s3n s3 VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP50 s3 m3s VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP51 s3 s3n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP52 c3n CLK VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP53 c3p c3n VDD VDD sg13_lv_pmos m=1 w=750.00n l=130.00n ng=1
MP54 X s1 X_3 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP55 X_3 s2 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP56 X_3 s3 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP57 X s2 X_4 VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP58 X_4 s3 VDD VDD sg13_lv_pmos m=1 w=1.00u l=130.00n ng=1
MP59 Q X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
