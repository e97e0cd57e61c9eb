************************************************************************
* gated_enable_at_rail.spice    Clocked inverter, enable devices on the rail side
************************************************************************
.SUBCKT gated_enable_at_rail A EN ENB Y VDD VSS
*.PININFO A:I EN:I ENB:I Y:O VDD:B VSS:B
MN0 Y  A   n1  VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 n1 EN  VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 Y  A   p1  VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 p1 ENB VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
