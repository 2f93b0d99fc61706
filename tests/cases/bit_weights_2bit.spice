* two-bit array with wiring, for blocks/sc_integrator/bit_weights.py
*
* Hand calculation. A 2.6 um unit is 1.5 fF/um2 x 6.76 um2 + 40 aF/um x 10.4 um = 10.556 fF.
*   w0 = 1 unit + 1.0 fF (B0 to CTOP)            = 11.556 fF
*   w1 = 2 units + 0.5 fF (B1 to SUM)            = 21.612 fF
*   feedback = 4 units + 0.2 fF (OUT to CTOP)    = 42.424 fF
*   a(1) = 0.272393, a(2) = 0.509429, a(3) = 0.781822, ideal k/4
*   errors 0.022393, 0.009429, 0.031822, so 0.031822 / 0.75 = 4.2430 % of full scale
*   LSB = a(3)/3 = 0.260607; steps a(1), a(2) - a(1) = 0.237036, a(3) - a(2) = 0.272393
*   DNL +0.045225, -0.090450, +0.045225, so the largest is 0.090450 at code 2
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
