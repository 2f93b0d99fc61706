* small
.subckt small B6 B7 CTOP VIN PHI VDD VSS
XN1 N PHI VSS VSS sg13_lv_nmos w=1u l=0.13u
XN2 VIN PHI N VSS sg13_lv_nmos w=1u l=0.13u
XP1 N PHI VDD VDD sg13_lv_pmos w=2u l=0.13u
XR1 R N VSS rppd w=0.5u l=19.5u b=0
XC6 CTOP B6 cap_cmim w=2.6u l=2.6u
XC7A CTOP B7 cap_cmim w=2.6u l=2.6u
XC7B CTOP B7 cap_cmim w=2.6u l=2.6u
.ends small
