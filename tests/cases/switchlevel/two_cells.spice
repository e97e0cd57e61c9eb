* inverter and nor2 in one file
.SUBCKT inv A Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
.ENDS inv

.SUBCKT Nor2 A B Y VDD VSS
MN0 Y A VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MN1 Y B VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP0 Y A p1 VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS Nor2
