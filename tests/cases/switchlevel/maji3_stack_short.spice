* Deliberately faulty network. An extra nmos MN5 joins the pull-up node p1 of je_maji3_fac_1 to VSS.
.SUBCKT maji3_stack_short A B C Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2 n1 C VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3 Y B n2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4 n2 C VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN5 p1 A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 p1 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y B p2 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 p2 C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
