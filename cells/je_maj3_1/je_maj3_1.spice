************************************************************************
* Library Name: jerkfree
* Cell Name:    je_maj3_1
* View Name:    schematic
************************************************************************

.SUBCKT je_maj3_1 A B C Y VDD VSS
*.PININFO A:I B:I C:I Y:O VDD:B VSS:B
MN0 X A n1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 n1 B VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2 n1 C VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3 X B n2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4 n2 C VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN5 Y X VSS VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 X A p1 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP1 p1 B VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP2 p1 C VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP3 X B p2 VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP4 p2 C VDD VDD sg13_lv_pmos m=1 w=840.00n l=130.00n ng=1
MP5 Y X VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
