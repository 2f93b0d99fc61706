Integrator supply current at 2 MHz, code 255, full-scale steps of alternating sign

vsupply vdd 0 {vdd}
vcm vcm 0 0.6

* 5 uA into IBIAS through a PMOS mirror. The diode branch has its own source, so its
* reference current stays out of the figure while the 5 uA into the pin is counted.
vreference vdd_reference 0 {vdd}
xdiode gate gate vdd_reference vdd_reference sg13_lv_pmos w=2u l=2u
xmirror ibias gate vdd vdd sg13_lv_pmos w=2u l=2u
iref gate 0 5u

xdut vin vcm out clk rst code0 code1 code2 code3 code4 code5 code6 code7 ibias vdd 0 sc_integrator
cload out 0 1p

* code 255
vcode0 code0 0 {vdd}
vcode1 code1 0 {vdd}
vcode2 code2 0 {vdd}
vcode3 code3 0 {vdd}
vcode4 code4 0 {vdd}
vcode5 code5 0 {vdd}
vcode6 code6 0 {vdd}
vcode7 code7 0 {vdd}

vclk clk 0 pulse(0 {vdd} 250n 0.2n 0.2n 249.8n 500n)

* After one reset period, VIN alternates between VCM + 0.3 V and VCM - 0.3 V, moving
* 100 ns into each phase 1. OUT then steps between about 0.3 V and 0.6 V every
* period, so every switch, the clock logic and the OTA's slewing are counted.
vrst rst 0 pwl(0 {vdd} 500n {vdd} 500.2n 0)
vin vin 0 pulse(0.3 0.9 600n 0.2n 0.2n 499.8n 1000n)

.control
tran 0.1n 2.5u 0 0.5n

* four whole periods after the reset period
meas tran supply_a avg i(vsupply) from = 500n to = 2.5u
let idd_ua = -supply_a * 1e6
meas tran out_min_v min v(out) from = 500n to = 2.5u
meas tran out_max_v max v(out) from = 500n to = 2.5u
print idd_ua out_min_v out_max_v
.endc

.end
