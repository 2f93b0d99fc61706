* Ideal clock phases and bit 7 gates for the clock_phases bench, each edge a 0.2 ns ramp from its set time
.param ph2e_fall=501n ph1e_rise=503n gv7_fall=502n gc7_rise=505n
.param ph1e_fall=751n ph2e_rise=753n gc7_fall=752n gv7_rise=755n

.subckt sc_integrator vin vcm out clk rst code0 code1 code2 code3 code4 code5 code6 code7 ibias vdd vss
rout out vcm 1k
rbias ibias vss 100k

* phase 1 with CLK low, phase 2 with CLK high, from a CLK that rises at 250 ns and 750 ns
vph1e ph1e vss pwl(0 {vdd} 250n {vdd} 250.2n 0 {ph1e_rise} 0 {ph1e_rise+0.2e-9} {vdd} {ph1e_fall} {vdd} {ph1e_fall+0.2e-9} 0)
vph2e ph2e vss pwl(0 0 252n 0 252.2n {vdd} {ph2e_fall} {vdd} {ph2e_fall+0.2e-9} 0 {ph2e_rise} 0 {ph2e_rise+0.2e-9} {vdd})
xbottom vdd vss bit7

* written by the bench but never measured
rph1lb ph1lb vss 1k
rph2l ph2l vss 1k
.ends

.subckt bit7 vdd vss
vgc7 gc7 vss pwl(0 {vdd} 251n {vdd} 251.2n 0 {gc7_rise} 0 {gc7_rise+0.2e-9} {vdd} {gc7_fall} {vdd} {gc7_fall+0.2e-9} 0)
vgv7 gv7 vss pwl(0 0 254n 0 254.2n {vdd} {gv7_fall} {vdd} {gv7_fall+0.2e-9} 0 {gv7_rise} 0 {gv7_rise+0.2e-9} {vdd})
rgvb7 gvb7 vss 1k
rgcb7 gcb7 vss 1k
.ends
