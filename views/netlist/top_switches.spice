* top_switches
* written by blocks/sc_integrator/top_switches.py through dalgrid.netlist; do not edit
.subckt top_switches CTOP SUM VCM OUT PH1E PH1EB PH2E PH2EB RST VDD VSS
XTNA CTOP PH1E VCM VSS sg13_lv_nmos w=12.5u l=0.13u ng=5
XTNB CTOP PH2E SUM VSS sg13_lv_nmos w=12.5u l=0.13u ng=5
XTPA CTOP PH1EB VCM VCM sg13_lv_pmos w=12.5u l=0.13u ng=5
XTPB CTOP PH2EB SUM VCM sg13_lv_pmos w=12.5u l=0.13u ng=5
XNR SUM RST OUT VSS sg13_lv_nmos w=5u l=0.13u ng=2
XNI RSTB RST VSS VSS sg13_lv_nmos w=2.5u l=0.13u ng=1
XPR SUM RSTB OUT VDD sg13_lv_pmos w=5u l=0.13u ng=2
XPI RSTB RST VDD VDD sg13_lv_pmos w=2.5u l=0.13u ng=1
.ends top_switches
