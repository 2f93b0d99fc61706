* small extracted netlist for the netcap tests
.subckt small in out VDD VSS
Cw0 a b 1f
Cw1 a c 0.5f
Cw2 a C 250e-18
Cw3 a VSS 2f
Cw4 A vdd 0.001p
Cw5 a 0 0.5F
Cw6 a a 7f
Cw7 d e 0.2f
Cw8 d f 300a
Cw9 d VSS 0.1f
Cw10 x1_n D
+ 0.4f
X1 q out inv
M1 out in VSS VSS sg13_lv_nmos w=1u l=0.13u
C$11 b b cap_cmim w=2.6u l=2.6u
.ends small
