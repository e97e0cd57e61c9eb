* Deliberately faulty network. Two inverters drive each other in a ring.
.SUBCKT inverter_loop A Y VDD VSS
MN0 Y x VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP0 Y x VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
MN1 x Y VSS VSS sg13_lv_nmos m=1 w=520.00n l=130.00n ng=1
MP1 x Y VDD VDD sg13_lv_pmos m=1 w=780.00n l=130.00n ng=1
.ENDS
