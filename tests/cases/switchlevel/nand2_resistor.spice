* nand2 whose output reaches the pin through an extracted wire resistance
.subckt nand2_resistor A B Y VDD VSS
X0 y_core A n1 VSS sg13_hv_nmos w=0.72u l=0.45u
X1 n1 B VSS VSS sg13_hv_nmos w=0.72u l=0.45u
X2 y_core A VDD VDD sg13_hv_pmos w=1.12u l=0.45u
X3 VDD B y_core VDD sg13_hv_pmos w=1.12u l=0.45u
R0 y_core Y 12.5
C0 Y VSS 1.2e-15
.ends nand2_resistor
