* sc_integrator
* written by blocks/sc_integrator/sc_integrator.py through dalgrid.netlist; do not edit
.subckt sc_integrator VIN VCM OUT CLK RST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IBIAS VDD VSS
XARRAY CTOP SUM B0 B1 B2 B3 B4 B5 B6 B7 OUT VCM cap_array
XOTA SUM VCM OUT IBIAS VDD VSS ota
XTOP CTOP SUM VCM OUT PH1E PH1EB PH2E PH2EB RST VDD VSS top_switches
XBOTTOM B0 B1 B2 B3 B4 B5 B6 B7 VIN VCM CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 PH2L PH1LB VDD VSS switch_pairs
XCLOCK CLK PH1E PH1EB PH2E PH2EB PH1LB PH2L VDD VSS clock
.ends sc_integrator
