* Deliberately faulty network. MP1 is left out of xnor2_inverters, so b_n floats for b=0.
.SUBCKT xnor2_floating_inverter a b y VDD VSS
MN0 a_n a VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP0 a_n a VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN1 b_n b VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MN2 y a n1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3 n1 b_n VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4 y a_n n2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN5 n2 b VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP2 p1 a VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 p1 b_n VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 y a_n p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 y b p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
