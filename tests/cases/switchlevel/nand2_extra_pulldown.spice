* Deliberately faulty network. A nand2 has an extra nmos MN2 from Y to VSS, gated by A.
.SUBCKT nand2_extra_pulldown A B Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2 Y A VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
