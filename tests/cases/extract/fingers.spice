* fingers, extracted by Magic
.subckt fingers A B G OUT VDD VSS
X0 OUT G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X1 VSS G OUT VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X2 OUT G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X3 VSS G OUT VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u pre_layout=0
X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=44.2p ps=381u w=2u l=1u pre_layout=0
X5 VSS VSS VSS VSS sg13_lv_nmos ad=44.2p pd=381u as=0.68p ps=4.68u w=2u l=1u pre_layout=0
X6 OUT G VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.5u pre_layout=0
X7 VDD G OUT VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.5u pre_layout=0
X8 A B cap_cmim l=2.6u w=2.6u
X9 A B cap_cmim l=2.6u w=2.6u
Cw0 A VSS 1.2e-15
Cw1 OUT VSS 2.5e-15
.ends
