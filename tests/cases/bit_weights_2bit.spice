* two-bit array with wiring, for blocks/sc_integrator/bit_weights.py
*
* Hand calculation. A 2.6 um unit is 1.5 fF/um2 x 6.76 um2 + 40 aF/um x 10.4 um = 10.556 fF.
*   w0 = 1 unit + 1.0 fF (B0 to CTOP)            = 11.556 fF
*   w1 = 2 units (its 0.5 fF to SUM goes back in phase 1) = 21.112 fF
*   feedback = 4 units + 0.2 fF (OUT to CTOP)    = 42.424 fF
*   a(1) = 0.272393, a(2) = 0.497643, a(3) = 0.770036, ideal k/4
*   errors 0.022393, -0.002357, 0.020036, so 0.022393 / 0.75 = 2.9857 % of full scale
*   LSB = a(3)/3 = 0.256679; steps a(1), a(2) - a(1) = 0.225250, a(3) - a(2) = 0.272393
*   DNL +0.061222, -0.122444, +0.061222, so the largest is 0.122444 at code 2
.subckt two CTOP SUM B0 B1 OUT
X0 CTOP B0 cap_cmim w=2.6u l=2.6u
X1 CTOP B1 cap_cmim w=2.6u l=2.6u
X2 CTOP B1 cap_cmim l=2.6u w=2.6u
X3 SUM OUT cap_cmim w=2.6u l=2.6u
X4 SUM OUT cap_cmim w=2.6u l=2.6u
X5 SUM OUT cap_cmim w=2.6u l=2.6u
X6 SUM OUT cap_cmim w=2.6u l=2.6u
Cw0 B0 CTOP 1f
Cw1 SUM B1 0.5e-15
Cw2 CTOP OUT 2e-16
Cw3 B0 B1 3f
Rsubstrate untied_substrate 0 1m
.ends two
