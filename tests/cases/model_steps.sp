Single steps and a +/- pair of the integrator at code 255, for the model's own test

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

vclk clk 0 pulse(0 {vdd} 250n 0.2n 0.2n 249.8n 500n)

* reset, then VIN - VCM of -0.2 V and -0.1 V (OUT from 0.6 V up to about 0.9 V),
* then +0.1 V and -0.1 V as a pair at that level
vrst rst 0 pwl(0 {vdd} 520n {vdd} 521n 0)
vin vin vcm pwl(0 0 600n 0 601n -0.2 1100n -0.2 1101n -0.1 1600n -0.1 1601n 0.1 2100n 0.1 2101n -0.1
+ 2600n -0.1 2601n 0)

.control
tran 1n 2.8u 0 10n
set wr_singlescale
set wr_vecnames
wrdata model_steps.dat v(out) v(vin) v(vcm)
.endc

.end
