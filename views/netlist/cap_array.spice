* cap_array
* written by blocks/sc_integrator/cap_array.py through dalgrid.netlist; do not edit
.subckt cap_array CTOP SUM B0 B1 B2 B3 B4 B5 B6 B7 OUT VCM
XDUMMY_R0C0 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C1 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C2 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C3 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C4 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C5 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C6 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C7 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C8 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C9 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C10 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C11 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C12 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C13 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C14 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C15 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C16 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C17 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C18 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C19 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C20 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C21 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C22 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C23 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C24 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C25 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C26 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C27 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C28 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C29 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C30 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C31 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C32 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R0C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R1C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R1C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R1C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R1C4 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R1C5 CTOP B7 cap_cmim w=2.6u l=2.6u
XB3_R1C6 CTOP B3 cap_cmim w=2.6u l=2.6u
XB4_R1C7 CTOP B4 cap_cmim w=2.6u l=2.6u
XC2_R1C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB6_R1C14 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R1C15 CTOP B7 cap_cmim w=2.6u l=2.6u
XDUMMY_R1C16 VCM VCM cap_cmim w=2.6u l=2.6u
XB7_R1C17 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R1C18 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R1C19 CTOP B6 cap_cmim w=2.6u l=2.6u
XC2_R1C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB4_R1C26 CTOP B4 cap_cmim w=2.6u l=2.6u
XB3_R1C27 CTOP B3 cap_cmim w=2.6u l=2.6u
XB7_R1C28 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R1C29 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R1C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R1C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R1C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R1C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R2C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R2C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB6_R2C3 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R2C4 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R2C5 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R2C6 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R2C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R2C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB5_R2C14 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R2C15 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R2C16 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R2C17 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R2C18 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R2C19 CTOP B5 cap_cmim w=2.6u l=2.6u
XC2_R2C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R2C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R2C27 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R2C28 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R2C29 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R2C30 CTOP B6 cap_cmim w=2.6u l=2.6u
XC2_R2C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R2C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R2C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R3C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R3C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R3C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R3C4 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R3C5 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R3C6 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R3C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R3C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R3C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB3_R3C15 CTOP B3 cap_cmim w=2.6u l=2.6u
XB7_R3C16 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R3C17 CTOP B7 cap_cmim w=2.6u l=2.6u
XB3_R3C18 CTOP B3 cap_cmim w=2.6u l=2.6u
XB7_R3C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R3C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R3C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R3C27 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R3C28 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R3C29 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R3C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R3C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R3C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R3C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R4C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R4C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R4C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R4C4 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R4C5 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R4C6 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R4C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R4C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB6_R4C14 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R4C15 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R4C16 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R4C17 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R4C18 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R4C19 CTOP B6 cap_cmim w=2.6u l=2.6u
XC2_R4C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R4C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R4C27 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R4C28 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R4C29 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R4C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R4C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R4C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R4C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R5C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R5C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R5C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R5C4 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R5C5 CTOP B7 cap_cmim w=2.6u l=2.6u
XB2_R5C6 CTOP B2 cap_cmim w=2.6u l=2.6u
XB6_R5C7 CTOP B6 cap_cmim w=2.6u l=2.6u
XC2_R5C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R5C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R5C15 CTOP B6 cap_cmim w=2.6u l=2.6u
XB4_R5C16 CTOP B4 cap_cmim w=2.6u l=2.6u
XB4_R5C17 CTOP B4 cap_cmim w=2.6u l=2.6u
XB6_R5C18 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R5C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R5C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB6_R5C26 CTOP B6 cap_cmim w=2.6u l=2.6u
XB2_R5C27 CTOP B2 cap_cmim w=2.6u l=2.6u
XB7_R5C28 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R5C29 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R5C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R5C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R5C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R5C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R6C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R6C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB4_R6C3 CTOP B4 cap_cmim w=2.6u l=2.6u
XB7_R6C4 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R6C5 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R6C6 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R6C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R6C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R6C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R6C15 CTOP B6 cap_cmim w=2.6u l=2.6u
XB5_R6C16 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R6C17 CTOP B5 cap_cmim w=2.6u l=2.6u
XB6_R6C18 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R6C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R6C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R6C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R6C27 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R6C28 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R6C29 CTOP B7 cap_cmim w=2.6u l=2.6u
XB4_R6C30 CTOP B4 cap_cmim w=2.6u l=2.6u
XC2_R6C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R6C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R6C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R7C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R7C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R7C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C4 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C5 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C6 CTOP B7 cap_cmim w=2.6u l=2.6u
XB4_R7C7 CTOP B4 cap_cmim w=2.6u l=2.6u
XC2_R7C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R7C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C15 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C16 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C17 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C18 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R7C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB4_R7C26 CTOP B4 cap_cmim w=2.6u l=2.6u
XB7_R7C27 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C28 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C29 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R7C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R7C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R7C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R7C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R8C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R8C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB5_R8C3 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R8C4 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R8C5 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R8C6 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R8C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R8C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R8C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R8C15 CTOP B6 cap_cmim w=2.6u l=2.6u
XB0_R8C16 CTOP B0 cap_cmim w=2.6u l=2.6u
XB1_R8C17 CTOP B1 cap_cmim w=2.6u l=2.6u
XB6_R8C18 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R8C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R8C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R8C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R8C27 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R8C28 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R8C29 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R8C30 CTOP B5 cap_cmim w=2.6u l=2.6u
XC2_R8C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R8C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R8C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R9C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R9C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB5_R9C3 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R9C4 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R9C5 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R9C6 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R9C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R9C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R9C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R9C15 CTOP B6 cap_cmim w=2.6u l=2.6u
XB1_R9C16 CTOP B1 cap_cmim w=2.6u l=2.6u
XB7_R9C17 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R9C18 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R9C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R9C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R9C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R9C27 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R9C28 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R9C29 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R9C30 CTOP B5 cap_cmim w=2.6u l=2.6u
XC2_R9C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R9C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R9C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R10C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R10C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R10C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C4 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C5 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C6 CTOP B7 cap_cmim w=2.6u l=2.6u
XB4_R10C7 CTOP B4 cap_cmim w=2.6u l=2.6u
XC2_R10C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R10C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C15 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C16 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C17 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C18 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R10C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB4_R10C26 CTOP B4 cap_cmim w=2.6u l=2.6u
XB7_R10C27 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C28 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C29 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R10C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R10C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R10C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R10C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R11C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R11C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB4_R11C3 CTOP B4 cap_cmim w=2.6u l=2.6u
XB7_R11C4 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R11C5 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R11C6 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R11C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R11C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R11C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R11C15 CTOP B6 cap_cmim w=2.6u l=2.6u
XB5_R11C16 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R11C17 CTOP B5 cap_cmim w=2.6u l=2.6u
XB6_R11C18 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R11C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R11C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R11C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R11C27 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R11C28 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R11C29 CTOP B7 cap_cmim w=2.6u l=2.6u
XB4_R11C30 CTOP B4 cap_cmim w=2.6u l=2.6u
XC2_R11C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R11C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R11C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R12C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R12C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R12C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R12C4 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R12C5 CTOP B7 cap_cmim w=2.6u l=2.6u
XB2_R12C6 CTOP B2 cap_cmim w=2.6u l=2.6u
XB6_R12C7 CTOP B6 cap_cmim w=2.6u l=2.6u
XC2_R12C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R12C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R12C15 CTOP B6 cap_cmim w=2.6u l=2.6u
XB4_R12C16 CTOP B4 cap_cmim w=2.6u l=2.6u
XB4_R12C17 CTOP B4 cap_cmim w=2.6u l=2.6u
XB6_R12C18 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R12C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R12C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB6_R12C26 CTOP B6 cap_cmim w=2.6u l=2.6u
XB2_R12C27 CTOP B2 cap_cmim w=2.6u l=2.6u
XB7_R12C28 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R12C29 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R12C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R12C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R12C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R12C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R13C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R13C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R13C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R13C4 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R13C5 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R13C6 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R13C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R13C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB6_R13C14 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R13C15 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R13C16 CTOP B5 cap_cmim w=2.6u l=2.6u
XB5_R13C17 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R13C18 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R13C19 CTOP B6 cap_cmim w=2.6u l=2.6u
XC2_R13C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R13C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R13C27 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R13C28 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R13C29 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R13C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R13C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R13C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R13C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R14C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R14C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R14C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R14C4 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R14C5 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R14C6 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R14C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R14C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R14C14 CTOP B7 cap_cmim w=2.6u l=2.6u
XB3_R14C15 CTOP B3 cap_cmim w=2.6u l=2.6u
XB7_R14C16 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R14C17 CTOP B7 cap_cmim w=2.6u l=2.6u
XB3_R14C18 CTOP B3 cap_cmim w=2.6u l=2.6u
XB7_R14C19 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R14C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R14C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R14C27 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R14C28 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R14C29 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R14C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R14C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R14C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R14C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R15C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R15C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB6_R15C3 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R15C4 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R15C5 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R15C6 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R15C7 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R15C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB5_R15C14 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R15C15 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R15C16 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R15C17 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R15C18 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R15C19 CTOP B5 cap_cmim w=2.6u l=2.6u
XC2_R15C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R15C26 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R15C27 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R15C28 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R15C29 CTOP B6 cap_cmim w=2.6u l=2.6u
XB6_R15C30 CTOP B6 cap_cmim w=2.6u l=2.6u
XC2_R15C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R15C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R15C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R16C0 VCM VCM cap_cmim w=2.6u l=2.6u
XC2_R16C1 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C2 SUM OUT cap_cmim w=2.6u l=2.6u
XB7_R16C3 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R16C4 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R16C5 CTOP B7 cap_cmim w=2.6u l=2.6u
XB3_R16C6 CTOP B3 cap_cmim w=2.6u l=2.6u
XB4_R16C7 CTOP B4 cap_cmim w=2.6u l=2.6u
XC2_R16C8 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C9 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C10 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C11 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C12 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C13 SUM OUT cap_cmim w=2.6u l=2.6u
XB6_R16C14 CTOP B6 cap_cmim w=2.6u l=2.6u
XB7_R16C15 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R16C16 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R16C17 CTOP B7 cap_cmim w=2.6u l=2.6u
XB7_R16C18 CTOP B7 cap_cmim w=2.6u l=2.6u
XB6_R16C19 CTOP B6 cap_cmim w=2.6u l=2.6u
XC2_R16C20 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C21 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C22 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C23 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C24 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C25 SUM OUT cap_cmim w=2.6u l=2.6u
XB4_R16C26 CTOP B4 cap_cmim w=2.6u l=2.6u
XB3_R16C27 CTOP B3 cap_cmim w=2.6u l=2.6u
XB7_R16C28 CTOP B7 cap_cmim w=2.6u l=2.6u
XB5_R16C29 CTOP B5 cap_cmim w=2.6u l=2.6u
XB7_R16C30 CTOP B7 cap_cmim w=2.6u l=2.6u
XC2_R16C31 SUM OUT cap_cmim w=2.6u l=2.6u
XC2_R16C32 SUM OUT cap_cmim w=2.6u l=2.6u
XDUMMY_R16C33 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C0 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C1 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C2 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C3 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C4 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C5 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C6 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C7 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C8 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C9 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C10 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C11 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C12 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C13 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C14 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C15 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C16 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C17 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C18 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C19 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C20 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C21 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C22 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C23 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C24 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C25 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C26 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C27 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C28 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C29 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C30 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C31 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C32 VCM VCM cap_cmim w=2.6u l=2.6u
XDUMMY_R17C33 VCM VCM cap_cmim w=2.6u l=2.6u
.ends cap_array
