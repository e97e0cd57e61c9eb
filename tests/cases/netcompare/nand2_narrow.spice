* Deliberately different nand2: one pull-down device is 720 nm wide instead of 740 nm
.SUBCKT nand2 A B Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
