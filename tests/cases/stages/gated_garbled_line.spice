************************************************************************
* gated_garbled_line.spice    Clocked inverter with a truncated device line
************************************************************************
* Deliberately broken netlist. MN1 has lost its bulk and model fields.
.SUBCKT gated_garbled_line A EN ENB Y VDD VSS
*.PININFO A:I EN:I ENB:I Y:O VDD:B VSS:B
MN0 n1 A   VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y  EN  n1  m=1 w=740.00n l=130.00n ng=1
MP0 p1 A   VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y  ENB p1  VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
