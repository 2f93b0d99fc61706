* bit 7 as one unit and 200 fF of wiring, for blocks/sc_integrator/cell_shrink.py
*
* The tests either replace the 200 fF to move bit 7's weight by a chosen factor of the drawn change,
* or replace X1 by 128 units of 2.6 um or 2.5 um.
* Drawn change of 128 units from 2.6 um (10.556 fF) to 2.5 um (1.5 fF/um2 x 6.25 um2 + 40 aF/um x 10 um
* = 9.775 fF) is 128 x -0.781 fF = -99.968 fF.
.subckt cap_array CTOP SUM B7 OUT VCM
X1 CTOP B7 cap_cmim w=2.6u l=2.6u
X2 SUM OUT cap_cmim w=2.6u l=2.6u
Cw1 B7 CTOP 200f
Cw2 B7 VCM 30f
.ends cap_array
