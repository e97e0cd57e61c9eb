* nand7, Y = !(A & B & C & D & E & F & G)
.SUBCKT nand7 A B C D E F G Y VDD VSS
MN0 Y A n1 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN1 n1 B n2 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN2 n2 C n3 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN3 n3 D n4 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN4 n4 E n5 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN5 n5 F n6 VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MN6 n6 G VSS VSS sg13_lv_nmos m=1 w=720.00n l=130.00n ng=1
MP0 Y A VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP1 Y B VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP2 Y C VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP3 Y D VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP4 Y E VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP5 Y F VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
MP6 Y G VDD VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
