* switch_pairs
* written by blocks/sc_integrator/switch_pairs.py through dalgrid.netlist; do not edit
.subckt switch_pairs B0 B1 B2 B3 B4 B5 B6 B7 VIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 PH2L PH1LB VDD VSS
XS0NA B0 GV0 VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS0NB B0 GC0 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS0PA B0 GVB0 VIN VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS0PB B0 GCB0 VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL0NV1 GVB0 PH2L XV0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL0NV2 XV0 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL0NC1 GC0 PH1LB XC0 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL0NC2 XC0 CODE0 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL0IV GV0 GVB0 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL0IC GCB0 GC0 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL0PV1 GVB0 PH2L VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL0PV2 GVB0 CODE0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL0PC1 GC0 PH1LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL0PC2 GC0 CODE0 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL0QV GV0 GVB0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL0QC GCB0 GC0 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS1NA B1 GV1 VIN VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS1NB B1 GC1 VCM VSS sg13_lv_nmos w=1u l=0.13u ng=1
XS1PA B1 GVB1 VIN VDD sg13_lv_pmos w=1u l=0.13u ng=1
XS1PB B1 GCB1 VCM VDD sg13_lv_pmos w=1u l=0.13u ng=1
XL1NV1 GVB1 PH2L XV1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL1NV2 XV1 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL1NC1 GC1 PH1LB XC1 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL1NC2 XC1 CODE1 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL1IV GV1 GVB1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL1IC GCB1 GC1 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL1PV1 GVB1 PH2L VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL1PV2 GVB1 CODE1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL1PC1 GC1 PH1LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL1PC2 GC1 CODE1 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL1QV GV1 GVB1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL1QC GCB1 GC1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS2NA B2 GV2 VIN VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XS2NB B2 GC2 VCM VSS sg13_lv_nmos w=1.5u l=0.13u ng=1
XS2PA B2 GVB2 VIN VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XS2PB B2 GCB2 VCM VDD sg13_lv_pmos w=1.5u l=0.13u ng=1
XL2NV1 GVB2 PH2L XV2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL2NV2 XV2 CODE2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL2NC1 GC2 PH1LB XC2 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL2NC2 XC2 CODE2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL2IV GV2 GVB2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL2IC GCB2 GC2 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL2PV1 GVB2 PH2L VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL2PV2 GVB2 CODE2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL2PC1 GC2 PH1LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL2PC2 GC2 CODE2 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL2QV GV2 GVB2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL2QC GCB2 GC2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS3NA B3 GV3 VIN VSS sg13_lv_nmos w=3u l=0.13u ng=2
XS3NB B3 GC3 VCM VSS sg13_lv_nmos w=3u l=0.13u ng=2
XS3PA B3 GVB3 VIN VDD sg13_lv_pmos w=3u l=0.13u ng=2
XS3PB B3 GCB3 VCM VDD sg13_lv_pmos w=3u l=0.13u ng=2
XL3NV1 GVB3 PH2L XV3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL3NV2 XV3 CODE3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL3NC1 GC3 PH1LB XC3 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL3NC2 XC3 CODE3 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL3IV GV3 GVB3 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL3IC GCB3 GC3 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL3PV1 GVB3 PH2L VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL3PV2 GVB3 CODE3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL3PC1 GC3 PH1LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL3PC2 GC3 CODE3 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL3QV GV3 GVB3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL3QC GCB3 GC3 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS4NA B4 GV4 VIN VSS sg13_lv_nmos w=6u l=0.13u ng=3
XS4NB B4 GC4 VCM VSS sg13_lv_nmos w=6u l=0.13u ng=3
XS4PA B4 GVB4 VIN VDD sg13_lv_pmos w=6u l=0.13u ng=3
XS4PB B4 GCB4 VCM VDD sg13_lv_pmos w=6u l=0.13u ng=3
XL4NV1 GVB4 PH2L XV4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL4NV2 XV4 CODE4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL4NC1 GC4 PH1LB XC4 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL4NC2 XC4 CODE4 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL4IV GV4 GVB4 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL4IC GCB4 GC4 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL4PV1 GVB4 PH2L VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL4PV2 GVB4 CODE4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL4PC1 GC4 PH1LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL4PC2 GC4 CODE4 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL4QV GV4 GVB4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL4QC GCB4 GC4 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS5NA B5 GV5 VIN VSS sg13_lv_nmos w=12u l=0.13u ng=5
XS5NB B5 GC5 VCM VSS sg13_lv_nmos w=12u l=0.13u ng=5
XS5PA B5 GVB5 VIN VDD sg13_lv_pmos w=12u l=0.13u ng=5
XS5PB B5 GCB5 VCM VDD sg13_lv_pmos w=12u l=0.13u ng=5
XL5NV1 GVB5 PH2L XV5 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL5NV2 XV5 CODE5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL5NC1 GC5 PH1LB XC5 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL5NC2 XC5 CODE5 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL5IV GV5 GVB5 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL5IC GCB5 GC5 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL5PV1 GVB5 PH2L VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL5PV2 GVB5 CODE5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL5PC1 GC5 PH1LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL5PC2 GC5 CODE5 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL5QV GV5 GVB5 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL5QC GCB5 GC5 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS6NA B6 GV6 VIN VSS sg13_lv_nmos w=24u l=0.13u ng=5
XS6NB B6 GC6 VCM VSS sg13_lv_nmos w=24u l=0.13u ng=5
XS6PA B6 GVB6 VIN VDD sg13_lv_pmos w=24u l=0.13u ng=5
XS6PB B6 GCB6 VCM VDD sg13_lv_pmos w=24u l=0.13u ng=5
XL6NV1 GVB6 PH2L XV6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL6NV2 XV6 CODE6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL6NC1 GC6 PH1LB XC6 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL6NC2 XC6 CODE6 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL6IV GV6 GVB6 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL6IC GCB6 GC6 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL6PV1 GVB6 PH2L VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL6PV2 GVB6 CODE6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL6PC1 GC6 PH1LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL6PC2 GC6 CODE6 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL6QV GV6 GVB6 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL6QC GCB6 GC6 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XS7NA B7 GV7 VIN VSS sg13_lv_nmos w=48u l=0.13u ng=10
XS7NB B7 GC7 VCM VSS sg13_lv_nmos w=48u l=0.13u ng=10
XS7PA B7 GVB7 VIN VDD sg13_lv_pmos w=48u l=0.13u ng=10
XS7PB B7 GCB7 VCM VDD sg13_lv_pmos w=48u l=0.13u ng=10
XL7NV1 GVB7 PH2L XV7 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL7NV2 XV7 CODE7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL7NC1 GC7 PH1LB XC7 VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL7NC2 XC7 CODE7 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XL7IV GV7 GVB7 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL7IC GCB7 GC7 VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XL7PV1 GVB7 PH2L VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL7PV2 GVB7 CODE7 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL7PC1 GC7 PH1LB VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL7PC2 GC7 CODE7 VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XL7QV GV7 GVB7 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
XL7QC GCB7 GC7 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1
.ends switch_pairs
