* clock
* written by blocks/sc_integrator/clock.py through dalgrid.netlist; do not edit
.subckt clock CLK PH1E PH1EB PH2E PH2EB PH1LB PH2L VDD VSS
XCLOCKNK CLKB CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XCLOCKPK CLKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1
XNOR1NA N1 CLK VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNOR1NB N1 PH2L VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNOR1PA Y1 CLK VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XNOR1PB N1 PH2L Y1 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XEARLY1IE PH1EB N1 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XEARLY1JE PH1E PH1EB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XEARLY1QE PH1EB N1 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XEARLY1RE PH1E PH1EB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XLATE1IL PH1LB PH1E VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XLATE1JL PH1L PH1LB VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XLATE1QL PH1LB PH1E VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XLATE1RL PH1L PH1LB VDD VDD sg13_lv_pmos w=2u l=1u ng=1
XNOR2NA N2 CLKB VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNOR2NB N2 PH1L VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XNOR2PA Y2 CLKB VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XNOR2PB N2 PH1L Y2 VDD sg13_lv_pmos w=4u l=0.13u ng=2
XEARLY2IE PH2EB N2 VSS VSS sg13_lv_nmos w=2u l=0.13u ng=2
XEARLY2JE PH2E PH2EB VSS VSS sg13_lv_nmos w=3u l=0.13u ng=3
XEARLY2QE PH2EB N2 VDD VDD sg13_lv_pmos w=4u l=0.13u ng=2
XEARLY2RE PH2E PH2EB VDD VDD sg13_lv_pmos w=6u l=0.13u ng=3
XLATE2IL PH2LB PH2E VSS VSS sg13_lv_nmos w=2u l=1u ng=2
XLATE2JL PH2L PH2LB VSS VSS sg13_lv_nmos w=1u l=1u ng=1
XLATE2QL PH2LB PH2E VDD VDD sg13_lv_pmos w=4u l=1u ng=2
XLATE2RL PH2L PH2LB VDD VDD sg13_lv_pmos w=2u l=1u ng=1
.ends clock
