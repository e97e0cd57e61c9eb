* Deliberately faulty network. The pull-up device MP1 (gate B) of a nand2 is left out.
.SUBCKT nand2_missing_pullup A B Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
