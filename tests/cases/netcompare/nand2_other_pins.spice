* Deliberately different nand2: the output pin is called Z
.SUBCKT nand2 A B Z VDD VSS
MN0 Z A n1 VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Z A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Z B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
