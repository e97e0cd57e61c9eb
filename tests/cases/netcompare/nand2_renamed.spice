* nand2 with another inner net name, devices in another order and drain and source swapped
.SUBCKT nand2 A B Y VDD VSS
MP7 VDD B Y VDD sg13_lv_pmos w=1.12u l=0.13u
MN3 VSS B stack VSS sg13_lv_nmos w=0.74u l=0.13u
MP2 Y A VDD VDD sg13_lv_pmos w=1.12u l=0.13u
MN9 stack A Y VSS sg13_lv_nmos w=0.74u l=0.13u
.ENDS
