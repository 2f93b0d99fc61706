Integrator settling on full-scale steps of each sign at code 255

vsupply vdd 0 {vdd}
vcm vcm 0 0.6

* 5 uA into IBIAS through a PMOS mirror, because the pin sits a diode drop above VSS
xdiode gate gate vdd vdd sg13_lv_pmos w=2u l=2u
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

* 2 MHz, phase 1 with CLK low and phase 2 with CLK high
vclk clk 0 pulse(0 {vdd} 250n 0.2n 0.2n 249.8n 500n)

* periods of 500 ns: reset, OUT rises, reset, OUT falls.
* The second reset starts 20 ns into its phase 1. Its edge couples onto OUT through the
* reset switch, and at the CLK edge it moved OUT out of the band before the window closed.
* VIN moves at 1.1 us, inside phase 1 of that reset period.
vrst rst 0 pwl(0 {vdd} 500n {vdd} 500.2n 0 1020n 0 1020.2n {vdd} 1500n {vdd} 1500.2n 0)
vin vin 0 pwl(0 0.3 1100n 0.3 1100.2n 0.9)

.control
* A 10 ns step moved the settling time by up to 7 ns, so the step is held to 0.5 ns.
* The run goes past 2 us to take in the last falling edge of CLK.
tran 0.1n 2.02u 0 0.5n

set wr_singlescale
set wr_vecnames
wrdata settle.dat v(out) v(clk)
.endc

.end
