Integrator bit weights from a +/- pair at code 0, each bit alone and code 255
* Typed out by benches/coef_schedule.py from its period list; edit that and rerun it.

vsupply vdd 0 {vdd}
vcm vcm 0 0.6

* 5 uA into IBIAS through a PMOS mirror, because the pin sits a diode drop above VSS
xdiode gate gate vdd vdd sg13_lv_pmos w=2u l=2u
xmirror ibias gate vdd vdd sg13_lv_pmos w=2u l=2u
iref gate 0 5u

xdut vin vcm out clk rst code0 code1 code2 code3 code4 code5 code6 code7 ibias vdd 0 sc_integrator
cload out 0 1p

* 2 MHz, phase 1 with CLK low and phase 2 with CLK high, 1 ns edges
vclk clk 0 pulse(0 {vdd} 250n 1n 1n 249n 500n)

* 14 periods of 500 ns; codes, VIN and RST by period
vcode0 code0 0 pwl(
+ 0 0 1560n 0 1561n {vdd} 2060n {vdd} 2061n 0 6060n 0 6061n {vdd})
vcode1 code1 0 pwl(
+ 0 0 2060n 0 2061n {vdd} 2560n {vdd} 2561n 0 6060n 0 6061n {vdd})
vcode2 code2 0 pwl(
+ 0 0 2560n 0 2561n {vdd} 3060n {vdd} 3061n 0 6060n 0 6061n {vdd})
vcode3 code3 0 pwl(
+ 0 0 3060n 0 3061n {vdd} 3560n {vdd} 3561n 0 6060n 0 6061n {vdd})
vcode4 code4 0 pwl(
+ 0 0 3560n 0 3561n {vdd} 4060n {vdd} 4061n 0 6060n 0 6061n {vdd})
vcode5 code5 0 pwl(
+ 0 0 4060n 0 4061n {vdd} 4560n {vdd} 4561n 0 6060n 0 6061n {vdd})
vcode6 code6 0 pwl(
+ 0 0 4560n 0 4561n {vdd} 5060n {vdd} 5061n 0 6060n 0 6061n {vdd})
vcode7 code7 0 pwl(
+ 0 0 5060n 0 5061n {vdd})
vin vin 0 pwl(
+ 0 0.6 600n 0.6 601n 0.9 1100n 0.9 1101n 0.3 2100n 0.3 2101n 0.9 2600n 0.9
+ 2601n 0.3 3100n 0.3 3101n 0.9 3600n 0.9 3601n 0.3 4100n 0.3 4101n 0.9 4600n 0.9
+ 4601n 0.3 5100n 0.3 5101n 0.9 5600n 0.9 5601n 0.3 6100n 0.3 6101n 0.9 6600n 0.9
+ 6601n 0.3)
vrst rst 0 pwl(
+ 0 {vdd} 520n {vdd} 521n 0)

* reltol 1e-5 moved no coefficient by more than 0.003 LSB, a 0.5 ns maximum step none by more than
* 0.005 LSB, and trtol 10 in place of 7 none by more than 0.002 LSB. A 20 ns step with 1 ns CLK
* edges, against 10 ns and 0.2 ns, moved none by more than 0.018 LSB and took 14 % less time.
.option reltol=1e-4 trtol=10
.control
tran 1n 7250n 0 20n
set wr_singlescale
set wr_vecnames
wrdata coef_bits.dat v(out) v(vin)
.endc

.end
