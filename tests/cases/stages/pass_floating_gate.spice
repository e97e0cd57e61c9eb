************************************************************************
* pass_floating_gate.spice    Transmission gate whose pMOS gate floats
************************************************************************
* Deliberately faulty network. MP0 is gated by the inner net x, which nothing drives.
.SUBCKT pass_floating_gate a b c cb VDD VSS
*.PININFO a:B b:B c:I cb:I VDD:B VSS:B
MN0 a c b VSS sg13_lv_nmos m=1 w=740.00n l=130.00n ng=1
MP0 a x b VDD sg13_lv_pmos m=1 w=1.12u l=130.00n ng=1
.ENDS
