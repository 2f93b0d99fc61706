# Clock generator

The integrator runs on two non-overlapping phases made from CLK in the cell `clock`. Phase 1 follows CLK low (both plates of every input unit sit at VCM) and phase 2 follows CLK high (CTOP joins SUM and the bottom plates of the set bits go to VIN, so their charge moves onto C2). Each phase is a NOR of the clock and the other phase's late copy, followed by four inverters in a chain:

| net | made by | drives |
|---|---|---|
| PHxEB | first inverter, L = 0.13 um | the PMOS of the top-plate pair |
| PHxE | second inverter, L = 0.13 um | the NMOS of the top-plate pair, and the late inverters |
| PHxLB | third inverter, L = 1 um | the second late inverter, and the bit logic (PH1LB) |
| PHxL | fourth inverter, L = 1 um | the other phase's NOR, and the bit logic (PH2L) |

A phase can only rise after the other phase's late copy has fallen, so the non-overlap of the early copies is set by the two long-channel inverters plus the NOR and the two early inverters. The late copies trail the early ones by the same long stages, which is what gives the bottom-plate switches their lag behind the top-plate pair (bottom-plate sampling).

The bit logic in `switch_pairs` takes only PH2L and PH1LB. For each bit k, GVk = PH2L and CODEk closes the switch to VIN, and GCk = PH1L or not CODEk closes the switch to VCM. Each side is a NAND2 and an inverter. On the VIN side the NAND gives GVBk and the inverter GVk, and on the VCM side the NAND gives GCk itself and the inverter GCBk. At code 255, GV7 follows PH2L and GC7 follows PH1L.

## Timing on the extracted layout

The testbench `clock_phases` drives the whole integrator at 2 MHz for three periods, with code 255, VIN = 0.3 V, RST held high and 5 uA into IBIAS through a PMOS mirror. It measures the second period, from CLK falling at 500 ns to CLK falling at 1 us. Every figure is a difference of two crossings, each taken after the CLK edge that starts its half period, and a figure whose edges are not both inside that half period is printed as -999 ns.

| figure | from | to |
|---|---|---|
| nonoverlap_early_21_ns | PH2E falling through 10 % of VDD | PH1E rising through 10 % |
| nonoverlap_early_12_ns | PH1E falling through 10 % | PH2E rising through 10 % |
| nonoverlap_bit7_vc_ns | GV7 falling through 10 % | GC7 rising through 10 % |
| nonoverlap_bit7_cv_ns | GC7 falling through 10 % | GV7 rising through 10 % |
| lead_phase2_ns | PH2E falling through 50 % | GV7 falling through 50 % |
| lead_phase1_ns | PH1E falling through 50 % | GC7 falling through 50 % |
| clock_delay_ns | CLK rising through 50 % | PH2E rising through 50 % |

The figures below come from `make clock-phases`, which runs `signoff sim signoff/sc_integrator.toml clock_phases` on the extracted netlist of `sc_integrator` (Magic's extraction with every wiring capacitor and no wiring resistance) at the three corners and at the two crossings (`--corner ss_hot --at temp=-40` and `--corner ff_cold --at temp=125 --at vdd=1.08`). All values are in ns.

| condition | MOS | temperature (C) | VDD (V) | early 2 to 1 | early 1 to 2 | bit 7 V to C | bit 7 C to V | lead phase 2 | lead phase 1 | clock delay |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | mos_tt | 27 | 1.2 | 1.81 | 2.02 | 0.45 | 2.59 | 2.18 | 2.19 | 2.74 |
| ss_hot | mos_ss | 125 | 1.08 | 3.11 | 3.24 | 0.77 | 4.28 | 3.76 | 3.34 | 4.36 |
| ff_cold | mos_ff | -40 | 1.32 | 1.16 | 1.32 | 0.28 | 1.63 | 1.41 | 1.54 | 1.83 |
| crossing | mos_ss | -40 | 1.08 | 2.28 | 2.53 | 0.70 | 3.62 | 2.70 | 2.84 | 3.61 |
| crossing | mos_ff | 125 | 1.08 | 2.27 | 2.38 | 0.52 | 2.97 | 2.73 | 2.55 | 3.13 |

Every non-overlap and lead is positive, so the phases never overlap and the top-plate pair always opens before bit 7's bottom-plate switches. The smallest figure is the bit 7 non-overlap at the end of phase 2 (GV7 falling to GC7 rising), 0.28 ns at ff_cold. By then the top plate has been open for 1.4 ns, so a brief overlap of the two bottom-plate switches would only join VIN to VCM through them and would move no charge onto C2.

The margin is small by construction. GV7 falls two gates after PH2L falls (the NAND and the inverter that drives the 48 um NMOS of the VIN switch). GC7 rises five gates after the same PH2L edge (NOR1, PH1EB, PH1E, the long inverter to PH1LB and the NAND), and only the difference between those paths separates the two switches. With 1 um NMOS in the bit inverters the figure was 0.17 ns at ff_cold and 0.29 ns at tt, so the inverters that drive the switch gates were widened to 2.5 um NMOS and 4 um PMOS, which gave the table above. In the other direction (GC7 falling to GV7 rising) GV7 waits for the whole phase 2 chain, so that margin is at least 1.63 ns.

## Hand estimate

We check the early non-overlap at the start of phase 2 (nonoverlap_early_12_ns) at tt, 27 C and 1.2 V. After PH1E falls, five gates switch in turn before PH2E rises, and each is taken as t = C x 0.6 V / I, where I is the driver's average current at VGS = 1.2 V over VDS = 1.2 V and 0.6 V. The currents and the gate capacitance per um of width come from single-device runs of sg13_lv_nmos and sg13_lv_pmos in ngspice at tt (DC currents, and the gate charge of a 0 to 1.2 V ramp with drain and source grounded). The wiring capacitance of each net is the sum of every capacitor on it in the extracted netlist, coupling capacitors included. Drain capacitance is left out.

| device | current per um (uA), VDS = 1.2 V / 0.6 V | gate capacitance per um (fF) |
|---|---|---|
| NMOS, L = 0.13 um | 400 / 352 | 1.69 |
| PMOS, L = 0.13 um | 211 / 173 | 1.44 |
| NMOS, L = 1 um | 138 / 123 | 10.1 |
| PMOS, L = 1 um | 30 / 28 | 9.4 |

| stage | driver | I (uA) | wiring (fF) | gates (fF) | delay (ns) |
|---|---|---|---|---|---|
| PH1LB rises | PMOS 4 um, L = 1 um | 116 | 135 | 65 (second late inverter, eight NANDs) | 1.04 |
| PH1L falls | NMOS 1 um, L = 1 um | 130 | 13 | 7 (NOR2) | 0.10 |
| N2 rises | two PMOS of 4 um in series, taken as 2 um | 385 | 10 | 9 (first early inverter) | 0.03 |
| PH2EB falls | NMOS 2 um | 752 | 70 | 86 (second early inverter, 50 um PMOS of the top pair) | 0.12 |
| PH2E rises | PMOS 6 um | 1154 | 92 | 142 (50 um NMOS of the top pair, first late inverter) | 0.12 |
| sum | | | | | 1.41 |

The estimate was worked on the extraction made before the bit inverters were widened. That change does not touch the loop, and the simulated figure came out 2.02 ns in both runs. The simulated figure at tt is 2.02 ns, so the estimate is 30 % low, well inside a factor of 2. Most of the shortfall is the first stage, whose input is itself a slow ramp, so the long PMOS spends part of the edge below full drive. The estimate also shows where the time goes: the PMOS of the first late inverter, 4 um at L = 1 um, charging PH1LB's 200 fF sets about three quarters of the non-overlap. Of that load, 135 fF is wiring along `switch_pairs` (36 fF of it coupling to CODE0).

## Not run

The testbench has not been run on the schematic (`--schematic`), with mismatch samples, at any other code than 255, or at other clock rates. Only bit 7's gates are measured. The smaller bits have lighter switch gates, so their GV falls faster, but they were not simulated. No specification row uses these figures, so `signoff run` does not judge them.
