Clock phases of the integrator at 2 MHz, on the early copies and on bit 7's bottom-plate gates

vsupply vdd 0 {vdd}
vcm vcm 0 0.6

* 5 uA into IBIAS through a PMOS mirror, because the pin sits a diode drop above VSS
xdiode gate gate vdd vdd sg13_lv_pmos w=2u l=2u
xmirror ibias gate vdd vdd sg13_lv_pmos w=2u l=2u
iref gate 0 5u

xdut vin vcm out clk rst code0 code1 code2 code3 code4 code5 code6 code7 ibias vdd 0 sc_integrator
cload out 0 1p

* code 255, so GV7 follows PH2L and GC7 follows PH1L
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}
vcode6 code6 0 {vdd}
vcode7 code7 0 {vdd}

* reset held on, so OUT stays at VCM and the OTA's load is the same in every period
vrst rst 0 {vdd}
vin vin 0 0.3

* 2 MHz, phase 1 with CLK low and phase 2 with CLK high. The second period starts as
* CLK falls at 500 ns, and CLK rises again at 750 ns.
vclk clk 0 pulse(0 {vdd} 250n 0.2n 0.2n 249.8n 500n)

.control
tran 0.02n 1.5u 0 0.05n

* levels from the supply as simulated, so the crossings follow vdd
let level_low = 0.1 * v(vdd)[0]
let level_half = 0.5 * v(vdd)[0]

* crossings after each CLK edge of the second period, left at zero where an edge is missing
let ph2e_fall_s = 0
let ph1e_rise_s = 0
let gv7_fall_s = 0
let gc7_rise_s = 0
let ph2e_half_fall_s = 0
let gv7_half_fall_s = 0
meas tran ph2e_fall_s when v(xdut.ph2e) = $&level_low fall = 1 td = 500n
meas tran ph1e_rise_s when v(xdut.ph1e) = $&level_low rise = 1 td = 500n
meas tran gv7_fall_s when v(xdut.xbottom.gv7) = $&level_low fall = 1 td = 500n
meas tran gc7_rise_s when v(xdut.xbottom.gc7) = $&level_low rise = 1 td = 500n
meas tran ph2e_half_fall_s when v(xdut.ph2e) = $&level_half fall = 1 td = 500n
meas tran gv7_half_fall_s when v(xdut.xbottom.gv7) = $&level_half fall = 1 td = 500n

let ph1e_fall_s = 0
let ph2e_rise_s = 0
let gc7_fall_s = 0
let gv7_rise_s = 0
let ph1e_half_fall_s = 0
let gc7_half_fall_s = 0
let clk_half_rise_s = 0
let ph2e_half_rise_s = 0
meas tran ph1e_fall_s when v(xdut.ph1e) = $&level_low fall = 1 td = 750n
meas tran ph2e_rise_s when v(xdut.ph2e) = $&level_low rise = 1 td = 750n
meas tran gc7_fall_s when v(xdut.xbottom.gc7) = $&level_low fall = 1 td = 750n
meas tran gv7_rise_s when v(xdut.xbottom.gv7) = $&level_low rise = 1 td = 750n
meas tran ph1e_half_fall_s when v(xdut.ph1e) = $&level_half fall = 1 td = 750n
meas tran gc7_half_fall_s when v(xdut.xbottom.gc7) = $&level_half fall = 1 td = 750n
meas tran clk_half_rise_s when v(clk) = $&level_half rise = 1 td = 750n
meas tran ph2e_half_rise_s when v(xdut.ph2e) = $&level_half rise = 1 td = 750n

* A figure is -999 ns unless both of its edges fall inside their own half period
* (500 ns to 750 ns, or 750 ns to 1 us). An edge found later belongs to the next
* period and would give a figure that looks sound.
let nonoverlap_early_21_ns = -999
let nonoverlap_bit7_vc_ns = -999
let lead_phase2_ns = -999
if (ph2e_fall_s > 500n) and (ph2e_fall_s < 750n) and (ph1e_rise_s > 500n) and (ph1e_rise_s < 750n)
  let nonoverlap_early_21_ns = (ph1e_rise_s - ph2e_fall_s) * 1e9
end
if (gv7_fall_s > 500n) and (gv7_fall_s < 750n) and (gc7_rise_s > 500n) and (gc7_rise_s < 750n)
  let nonoverlap_bit7_vc_ns = (gc7_rise_s - gv7_fall_s) * 1e9
end
if (ph2e_half_fall_s > 500n) and (ph2e_half_fall_s < 750n) and (gv7_half_fall_s > 500n) and (gv7_half_fall_s < 750n)
  let lead_phase2_ns = (gv7_half_fall_s - ph2e_half_fall_s) * 1e9
end

let nonoverlap_early_12_ns = -999
let nonoverlap_bit7_cv_ns = -999
let lead_phase1_ns = -999
let clock_delay_ns = -999
if (ph1e_fall_s > 750n) and (ph1e_fall_s < 1u) and (ph2e_rise_s > 750n) and (ph2e_rise_s < 1u)
  let nonoverlap_early_12_ns = (ph2e_rise_s - ph1e_fall_s) * 1e9
end
if (gc7_fall_s > 750n) and (gc7_fall_s < 1u) and (gv7_rise_s > 750n) and (gv7_rise_s < 1u)
  let nonoverlap_bit7_cv_ns = (gv7_rise_s - gc7_fall_s) * 1e9
end
if (ph1e_half_fall_s > 750n) and (ph1e_half_fall_s < 1u) and (gc7_half_fall_s > 750n) and (gc7_half_fall_s < 1u)
  let lead_phase1_ns = (gc7_half_fall_s - ph1e_half_fall_s) * 1e9
end
if (clk_half_rise_s > 750n) and (clk_half_rise_s < 1u) and (ph2e_half_rise_s > 750n) and (ph2e_half_rise_s < 1u)
  let clock_delay_ns = (ph2e_half_rise_s - clk_half_rise_s) * 1e9
end

print nonoverlap_early_12_ns nonoverlap_early_21_ns nonoverlap_bit7_cv_ns nonoverlap_bit7_vc_ns
print lead_phase2_ns lead_phase1_ns clock_delay_ns

* waveforms of the clock and of bit 7's gates, to look at the edges
set wr_singlescale
set wr_vecnames
wrdata clock_phases.dat v(clk) v(xdut.ph1e) v(xdut.ph2e) v(xdut.ph1lb) v(xdut.ph2l) v(xdut.xbottom.gv7) v(xdut.xbottom.gvb7) v(xdut.xbottom.gc7) v(xdut.xbottom.gcb7)
.endc

.end
