************************************************************************
* gated_enables_swapped.spice    Clocked inverter with EN and ENB exchanged
************************************************************************
* Deliberately faulty network. MN1 is gated by ENB and MP1 by EN.
.SUBCKT gated_enables_swapped A EN ENB Y VDD VSS
*.PININFO A:I EN:I ENB:I Y:O VDD:B VSS:B
MN0 n1 A   VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MN1 Y  ENB n1  VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 p1 A   VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y  EN  p1  VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
