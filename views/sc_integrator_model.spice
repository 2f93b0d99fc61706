* sc_integrator as its Verilog-A model (views/sc_integrator.va, compiled by OpenVAF).
* The deck must load build/osdi/sc_integrator.osdi before the netlist is read, by osdi in
* .spiceinit or pre_osdi in .control. A plain osdi command in .control comes too late.
.subckt sc_integrator VIN VCM OUT CLK RST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IBIAS VDD VSS
+ cu=10.56f cp=0.6p a0=2000 aout=500 vlow=0.3 vhigh=0.9 vos=0 gm=1m cout=0.1p
+ ron=100 roff=1e12 vsmooth=0.02 rbias=100k
.model behaviour sc_integrator_va cu={cu} cp={cp} a0={a0} aout={aout} vlow={vlow} vhigh={vhigh}
+ vos={vos} gm={gm} cout={cout} ron={ron} roff={roff} vsmooth={vsmooth} rbias={rbias}
nmodel VIN VCM OUT CLK RST CODE0 CODE1 CODE2 CODE3 CODE4 CODE5 CODE6 CODE7 IBIAS VDD VSS behaviour
.ends sc_integrator
