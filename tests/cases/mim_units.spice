* MIM unit schematics for the mim_units check, one subcircuit a case
*
* The tests draw a layout cell of the same name as the subcircuit. The last subcircuit has
* no .ends on purpose, so every case must come before it.

.subckt four CTOP B VCM
X1 CTOP B cap_cmim w=2.6u l=2.6u
X2 CTOP B cap_cmim w=2.6u l=2.6u
X3 CTOP B cap_cmim w=2.6u l=2.6u
X4 CTOP B cap_cmim w=2.6u l=2.6u
XR1 B VCM rppd w=0.5u l=2u
.ends four

.subckt four_shrunk CTOP B
X1 CTOP B cap_cmim w=1.14u l=1.14u
X2 CTOP B cap_cmim w=2.6u l=2.6u
X3 CTOP B cap_cmim w=2.6u l=2.6u
X4 CTOP B cap_cmim w=2.6u l=2.6u
.ends four_shrunk

.subckt oblong CTOP B
X1 CTOP B cap_cmim w=3u l=2.6u
.ends oblong

.subckt mixed CTOP B
X1 CTOP B cap_cmim w=2.5u l=2.5u
X2 CTOP B cap_cmim w=2.4u l=2.4u
X3 CTOP B cap_cmim w=2.4u l=2.4u
X4 CTOP B cap_cmim w=2.6u l=2.6u
.ends mixed

.subckt mixed_reversed CTOP B
X1 CTOP B cap_cmim w=2.6u l=2.6u
X2 CTOP B cap_cmim w=2.4u l=2.4u
X3 CTOP B cap_cmim w=2.4u l=2.4u
X4 CTOP B cap_cmim w=2.5u l=2.5u
.ends mixed_reversed

.subckt by_count CTOP B
X1 CTOP B cap_cmim w=2.6u l=2.6u m=4
.ends by_count

* kit case, continuations, inline comments and other ways to write 2.6 um
.SUBCKT SPELLED CTOP B
X1 CTOP B CAP_CMIM W=2.6U L=2.6U ; uppercase
X2 CTOP B cap_cmim w = 2600n
+ l=2.6e-6 $ continued
* X5 CTOP B cap_cmim w=1.14u l=1.14u
X3 CTOP B cap_cmim w=0.0026m l=2.6u
X4 CTOP B cap_cmim w=2.6u l=.0000026
.ENDS SPELLED

* the units of a subcircuit defined inside another are not instances of the outer one
.subckt nested CTOP B
X1 CTOP B cap_cmim w=2.6u l=2.6u
X2 CTOP B cap_cmim w=2.6u l=2.6u
.subckt inner PLUS MINUS
X9 PLUS MINUS cap_cmim w=1.14u l=1.14u
.ends inner
X3 CTOP B cap_cmim w=2.6u l=2.6u
X4 CTOP B cap_cmim w=2.6u l=2.6u
.ends nested

.subckt no_cap B VCM
XR1 B VCM rppd w=0.5u l=2u
.ends no_cap

.subckt no_width CTOP B
X1 CTOP B cap_cmim l=2.6u
.ends no_width

.subckt no_length CTOP B
X1 CTOP B cap_cmim w=2.6u
.ends no_length

.subckt garbled_value CTOP B
X1 CTOP B cap_cmim w=2.6x l=2.6u
.ends garbled_value

.subckt expression CTOP B
X1 CTOP B cap_cmim w={unit} l=2.6u
.ends expression

.subckt off_grid CTOP B
X1 CTOP B cap_cmim w=2.6005u l=2.6u
.ends off_grid

.subckt zero_width CTOP B
X1 CTOP B cap_cmim w=0 l=2.6u
.ends zero_width

.subckt garbled_count CTOP B
X1 CTOP B cap_cmim w=2.6u l=2.6u m=1.5
.ends garbled_count

.subckt twice CTOP B
X1 CTOP B cap_cmim w=2.6u l=2.6u
.ends twice

.subckt twice CTOP B
X1 CTOP B cap_cmim w=2.6u l=2.6u
.ends twice

.subckt unterminated CTOP B
X1 CTOP B cap_cmim w=2.6u l=2.6u
