# sc_integrator

The integrator is the stray-insensitive inverting integrator of Switched-Capacitor Circuits
(section 2), with C1 split into eight binary-weighted groups of unit MIM capacitors so that a code
sets the coefficient a(k) = k/256. It is one cell, sc_integrator, built by
blocks/sc_integrator/sc_integrator.py from five cells of its own:

| cell | what it holds | generator |
|---|---|---|
| cap_array | C1 (255 units in eight bits) and C2 (256 units) in a dummy ring | blocks/sc_integrator/cap_array.py |
| ota | the two-stage amplifier with IBIAS on its own mirror diode (doc/ota.md) | blocks/sc_integrator/ota.py |
| top_switches | the top-plate pair (CTOP to VCM in phase 1, to SUM in phase 2) and the reset switch across C2 | blocks/sc_integrator/top_switches.py |
| switch_pairs | per bit, the bottom-plate pair (to VIN or VCM) and its bit logic | blocks/sc_integrator/switch_pairs.py |
| clock | two non-overlapping phases from CLK, each with an early and a late copy | blocks/sc_integrator/clock.py |

## Ports

| pin | direction | description |
|---|---|---|
| VDD, VSS | supply | 1.2 V nominal, 1.08 V to 1.32 V |
| VCM | input | 0.6 V for the bottom plates, the top plate in phase 1 and the OTA's + input |
| VIN | input | 0.3 V to 0.9 V |
| OUT | output | 0.3 V to 0.9 V |
| CLK | input | 2 MHz, 50 % duty; phase 1 while CLK is low, phase 2 while it is high |
| CODE0 to CODE7 | input | the trim code, CODE7 the MSB, static while integrating |
| RST | input | high closes the reset switch across C2 |
| IBIAS | input | 5 uA in, one diode drop above VSS |

## Operation

In phase 1 the top plate CTOP is held at VCM, and so are the bottom plates of every bit. In phase 2
CTOP joins SUM, and the bottom plates of each bit whose CODE bit is set go to VIN, while those of
the clear bits stay at VCM. The bit logic is two NAND2 gates and two inverters per bit (the inverters, 2.5 um NMOS and 4 um PMOS, drive the switch gates):
GV = PH2L and CODE closes the VIN side, and GC = PH1L or not CODE closes the VCM side, each with its
complement for the PMOS. A clear bit therefore keeps its plates at VCM in both phases.

The clock generator is a cross-coupled pair of NOR2 gates, one per phase, each followed by four
inverters. The first two give the early copy (PH1E, PH2E), which drives the top-plate pair. The last
two are long-channel (L = 1 um) and give the late copy (PH1LB, PH2L), which drives the bit logic and
feeds back into the other phase's NOR. The top plate therefore opens before the bottom plates
(bottom-plate sampling), and a phase only rises once the other phase's late copy has fallen. The
timing on the extracted layout is in doc/clock.md.

Every switch is a transmission gate with equal NMOS and PMOS widths and L = 0.13 um, sized at ss,
-40 C and 1.08 V (doc/switches.md). The MSB pair is 48 um a device, because the 35 um of the plan
gave 2.9 kOhm at its worst level (0.57 V), over the 2.2 kOhm that settles its 1.35 pF in 3 ns.
Each lower bit takes half, down to 1 um. The top pair is 50 um a device, with its PMOS in an NWell
on VCM (see Results), and the reset switch 5 um.

The top pair's size was checked by settle at the crossings on the schematic, with the pair's
width changed in copies of the netlist (`signoff sim --schematic` on scratch configurations that
are not kept). With the well on VCM the pair is no longer what limits settling:

| top pair, um a device | ss, -40 C, 1.08 V (ns) | ff, 125 C, 1.08 V (ns) |
|---|---|---|
| 25 | 108.0 | 112.6 |
| 50 | 106.8 | 114.2 |
| 100 | 106.9 | 101.5 |

We kept 50 um, which leaves room for the wiring that extraction adds to CTOP. A smaller pair would
take about 50 fF of junction capacitance off SUM.

## Floor plan

The array sits at the origin. The switch pairs run below it along the bus side, one slice per bit,
and each slice's bus leaves on Metal3 and jogs on Metal4 to a column the array leaves free before
it lands on its Metal4 bus line. The clock sits below the switch pairs at the right end. Above the
array the OTA stands on the SUM bar, so its input reaches SUM through a via stack about 2 um long,
and the top-plate pair stands beside it. CTOP leaves its TopMetal1 bar at the right end and climbs
past the SUM bar to the pair. The OTA's supplies, VCM and OUT reach the pair's tracks through short
jogs in the gap between them. A channel of Metal3 columns on the right joins the clock, the switch
pairs, the top-plate pair and the array's OUT and VCM buses.

Each transistor group (switch_pairs, top_switches and clock are each an ntap ring of PMOS rows
below a ptap ring of NMOS rows, with a channel of Metal4 tracks between them, drawn by
dalgrid.primitives.strip) sits in a guard ring, and `make own-checks` holds the guard rings, the
array's dummy ring, the 20 um substrate-tie distance and the wide-metal spacing on every layout.
The cell measures 27,514 um2 in `signoff run`, under the 30,000 um2 of the stretch row.

The SUM shields of the plan (VCM-tied TopMetal1 beside SUM) are not drawn, because SUM runs only
in the via stacks, a short Metal4 jog from the pair and the array's own TopMetal2 bar.

## Results

All figures below are on the netlist that signoff extracts from the layout (Magic, capacitance
only). The corners come from `signoff run signoff/sc_integrator.toml`, and the crossings from
`make crossings`, which runs signoff/sc_integrator_crossings.toml (the same design with two more
corners, the passives set against the transistors).

Settling is timed from the rising edge of CLK, which leads the internal phase 2 by the clock
generator's delay, to the last exit of OUT from a band of 0.1 % of the step around its final value
(benches/settle.py). The bench takes one reset period before each step, so OUT rises from 0.6 V
to 0.9 V (VIN = 0.3 V) and falls from 0.6 V to 0.3 V (VIN = 0.9 V).

| run | t_settle (ns) | rising step (ns) | falling step (ns) | OUT min / max (V) | falling slope (V/us) |
|---|---|---|---|---|---|
| tt | 124.5 | 66.0 | 124.5 | 0.172 / 0.943 | 11.50 |
| ss_hot | 135.3 | 80.9 | 135.3 | 0.209 / 0.936 | 10.78 |
| ff_cold | 108.1 | 57.6 | 108.1 | 0.150 / 0.944 | 12.15 |
| ss, -40 C, 1.08 V | 123.6 | 85.5 | 123.6 | 0.171 / 0.927 | 10.41 |
| ff, 125 C, 1.08 V | 148.8 | 98.9 | 148.8 | 0.204 / 0.941 | 12.25 |
| ss, 125 C, 1.08 V, bcs passives | 162.4 | 109.7 | 162.4 | 0.202 / 0.937 | 11.57 |
| ff, -40 C, 1.32 V, wcs passives | 106.8 | 73.8 | 106.8 | 0.157 / 0.943 | 11.11 |

The limit is 200 ns, and the least margin is 38 ns (ss with bcs passives). The falling step is
the slower at every point. It starts with a kick of about 0.15 V the wrong way through C2 and
undershoots its final value by about 0.13 V at tt, so OUT touches 0.15 V to 0.21 V for a few tens
of nanoseconds.

The top-plate pair's PMOS sit in an NWell of their own on VCM. With that well on VDD, their
junctions on SUM and CTOP were reverse-biased by about 0.5 V and leaked 2.6 nA into SUM at ss_hot
with the pair off (0.23 nA now, doc/switches.md), and more with it on at ff and 125 C. OUT then
drifted through the whole of phase 2, and the last exit from the band came at 179 ns at the ff,
125 C crossing. The well on VCM brought that point to 149 ns and the ss, -40 C crossing from 132 ns
to 124 ns, because the PMOS lose their body effect. The ss crossing with bcs passives moved the
other way, from 155 ns to 162 ns, in its falling step.

The loop gain at the crossings, from the same run: 74.5 dB, 14.2 MHz and 74.8 degrees at ss, -40 C;
67.7 dB, 10.9 MHz and 62.3 degrees at ff, 125 C; 70.1 dB, 9.96 MHz and 63.1 degrees at ss with bcs;
74.0 dB, 16.7 MHz and 73.7 degrees at ff with wcs.

The supply bench clocks the integrator at 2 MHz with VDD = 1.2 V at every corner, VIN stepping
after a reset, and takes the mean current from VDD over four whole periods. The 5 uA into IBIAS
comes from VDD through the bench's mirror and is counted, while the mirror's reference branch has
a source of its own.

| corner | idd (uA) |
|---|---|
| tt | 75.60 |
| ss_hot | 75.81 |
| ff_cold | 76.95 |

The limit is 150 uA.

## Hand comparisons

**Falling slope at tt.** While OUT falls, the output PMOS is off and the sink (XM8, 50.5 uA at tt
in doc/ota_op.md) discharges the load and Cc. The load in phase 2 is the external 1 pF, C2
(2.70 pF) in series with C1 and the parasitics on SUM and CTOP (2.69 pF + 0.71 pF of wiring in the
extraction + about 0.15 pF of switch junctions, so 3.55 pF), which is 1.53 pF, the 0.73 pF of
extracted wiring on OUT and about 0.06 pF of the output devices' drains. With Cc = 0.49 pF,
CL + Cc = 3.81 pF and I/(CL + Cc) = 13.3 V/us. The bench reads 11.50 V/us between 20 % and 80 % of
the step, 14 % lower, within the 20 % that the review asks. The sink's current falls as its
drain falls through the step, which accounts for part of the gap.

**Supply current at tt.** The OTA with IBIAS draws 72.3 uA in its operating point at tt
(doc/ota_op.md). The switching adds the gates of the switches: 586 um of gate width at about
2.4 fF/um is 1.4 pF, charged once a period, so 1.4 pF x 1.2 V x 2 MHz = 3.4 uA. The sum, 75.7 uA,
is 0.1 % above the 75.60 uA of the bench, and the bias currents alone are 4.4 % under it, both
within 10 %.

## Fault

comp_cap_opened (tests/faults/comp_cap_opened.patch) leaves the OTA's four Cc units out of both
views. signoff rebuilds the OTA and the integrator from the patched copy and runs settle on it:
OUT never stays in the band and t_settle_ns reads 250 ns (the whole phase) at all three corners,
so spec:settling fails and the fault is caught.

## Cost of a period

One period of the extracted integrator (400 devices after extraction) at tt on one ngspice thread
costs 2.9 s at a 1 ns maximum step and 1.2 s at 10 ns, with about 3 s more for reading the netlist
and the operating point. These come from settle's extracted deck run by hand for 0.52 us and
2.02 us, the difference giving the cost of three periods. The CI budget (doc/ci_budget.md) is
rewritten from them.

## Not done

The coefficient benches (coef_sweep, coef_bits), the range, noise and psrr benches and the
calibration are not built, so their rows stay on signoff/pending. No mismatch was simulated. The
switch leakage in phase 2 was not measured apart from its effect on settle. klayout-pex was not
run on the integrator.
