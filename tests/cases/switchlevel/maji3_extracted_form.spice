* je_maji3_fac_1 written in the form of Magic's extracted netlists (X devices with area and
* perimeter parameters, lower-case .subckt, wiring capacitors), with made-up parasitic values
.subckt je_maji3_fac_1 A B C Y VDD VSS
X0 VSS C n2 VSS sg13_lv_nmos ad=0.14p pd=1.1u as=65f ps=0.9u w=0.72u l=0.13u pre_layout=0
X1 n1 C VSS VSS sg13_lv_nmos ad=0.14p pd=1.1u as=0.14p ps=1.1u w=0.72u l=0.13u pre_layout=0
X2 VSS B n1 VSS sg13_lv_nmos ad=0.24p pd=2.1u as=0.14p ps=1.1u w=0.72u l=0.13u pre_layout=0
X3 Y A n1 VSS sg13_lv_nmos ad=0.14p pd=1.1u as=0.24p ps=2.1u w=0.72u l=0.13u pre_layout=0
X4 n2 B Y VSS sg13_lv_nmos ad=65f pd=0.9u as=0.14p ps=1.1u w=0.72u l=0.13u pre_layout=0
X5 VDD C p2 VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.1p ps=1.3u w=1.12u l=0.13u pre_layout=0
X6 p1 C VDD VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
X7 VDD B p1 VDD sg13_lv_pmos ad=0.38p pd=2.9u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
X8 Y A p1 VDD sg13_lv_pmos ad=0.21p pd=1.5u as=0.38p ps=2.9u w=1.12u l=0.13u pre_layout=0
X9 p2 B Y VDD sg13_lv_pmos ad=0.1p pd=1.3u as=0.21p ps=1.5u w=1.12u l=0.13u pre_layout=0
Cw0 A B 3e-17
Cw1 A VSS 1e-16
Cw2 B C 1.7e-16
Cw3 C VDD 2.4e-16
Cw4 VDD VSS 1.9e-16
Cw5 Y n1 4.7e-17
Cw6 n1 p1 6e-18
.ends je_maji3_fac_1
