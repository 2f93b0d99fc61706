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
| OUT | output | 0.3 V to 0.9 V into 1 pF, the load under which every figure below holds |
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
array's dummy ring, the 20 um substrate-tie distance, the wide-metal spacing and every contact and
via lying inside the layers it joins, on every layout.
The cell measures 27,514 um2 in `signoff run`, under the 30,000 um2 of the stretch row.

The SUM shields of the plan (VCM-tied TopMetal1 beside SUM) are not drawn, because SUM runs only
in the via stacks, a short Metal4 jog from the pair and the array's own TopMetal2 bar.

## Results

All figures below are on Magic's capacitance-only extraction of the layout. The runs they name
simulated it finger by finger. Sign-off now simulates the same extraction with parallel fingers
merged (doc/extraction.md), which moved no row figure at a corner by more than 0.011 LSB or
0.005 % of full scale. The corners come from `signoff run signoff/sc_integrator.toml`, and the crossings from
`make crossings`, which runs signoff/sc_integrator_crossings.toml (the same design with two more
corners, the passives set against the transistors).

Settling is timed from the rising edge of CLK, which leads the internal phase 2 by the clock
generator's delay, to the last exit of OUT from a band of 0.1 % of the step around its final value
(benches/settle.py). The bench takes one reset period before each step, so OUT rises from 0.6 V
to 0.9 V (VIN = 0.3 V) and falls from 0.6 V to 0.3 V (VIN = 0.9 V). Every bench loads OUT with
1 pF. With a few pF more, such as a second integrator's C1 at code 255, the falling full-scale
step fails the 200 ns limit.

| run | t_settle (ns) | rising step (ns) | falling step (ns) | OUT min / max (V) | falling slope (V/us) |
|---|---|---|---|---|---|
| tt | 99.6 | 63.4 | 99.6 | 0.183 / 0.920 | 12.15 |
| ss_hot | 107.8 | 91.9 | 107.8 | 0.227 / 0.917 | 11.31 |
| ff_cold | 101.1 | 54.7 | 101.1 | 0.155 / 0.920 | 12.83 |
| ss, -40 C, 1.08 V | 128.2 | 107.1 | 128.2 | 0.203 / 0.913 | 11.24 |
| ff, 125 C, 1.08 V | 140.4 | 93.6 | 140.4 | 0.208 / 0.918 | 12.85 |
| ss, 125 C, 1.08 V, bcs passives | 147.4 | 83.7 | 147.4 | 0.218 / 0.917 | 12.11 |
| ff, -40 C, 1.32 V, wcs passives | 101.7 | 72.9 | 101.7 | 0.163 / 0.920 | 11.70 |

The corners are from the .ci/run of commit 23c6947 and the crossings from `make crossings` on
the same design.

The limit is 200 ns, and the least margin is 53 ns (ss with bcs passives). The falling step is
the slower at every point. It starts with a kick the wrong way through C2 and undershoots its
final value, so OUT touches 0.16 V to 0.23 V for a few tens of nanoseconds. Shrinking the
top-plate pair from 50 um to 12.5 um (see Coefficient) took junction capacitance off SUM and CTOP
and brought tt from 124.5 ns to 99.6 ns.

The top-plate pair's PMOS sit in an NWell of their own on VCM, because with that well on VDD their
junctions leaked into SUM and drifted OUT through phase 2 at ff and 125 C (doc/switches.md gives
the leakage).

The loop gain at the crossings, from the same run: 74.5 dB, 14.2 MHz and 74.8 degrees at ss, -40 C;
67.7 dB, 10.9 MHz and 62.3 degrees at ff, 125 C; 70.1 dB, 9.96 MHz and 63.1 degrees at ss with bcs;
74.0 dB, 16.7 MHz and 73.7 degrees at ff with wcs.

The supply bench clocks the integrator at 2 MHz with VDD = 1.2 V at every corner, VIN stepping
after a reset, and takes the mean current from VDD over four whole periods. The 5 uA into IBIAS
comes from VDD through the bench's mirror and is counted, while the mirror's reference branch has
a source of its own.

| corner | idd (uA) |
|---|---|
| tt | 74.81 |
| ss_hot | 75.05 |
| ff_cold | 76.00 |

The limit is 150 uA.

## Coefficient

The coefficient is read from OUT's step over one period: OUT at the end of phase 1 against OUT at
the end of the phase 1 before, with VIN - VCM = +0.3 V or -0.3 V fed in phase 1, code 0 to 255 on
the CODE pins and a 1 pF load. A step reads -a(k) u plus the offset step, so a pair of transfers
at one code with opposite inputs gives both, a = -(step1 - step2)/(u1 - u2). The full scale is a
coefficient of 1 (C1 = C2), so one unit is 0.39 % of it. benches/coef_schedule.py holds the
period list of each bench and types out its deck, and benches/coefficients.py reads the deck's
waveform and prints the figures. Both benches run at a 10 ns maximum step, reltol 1e-4 and trtol 10.

| bench | periods | what each code gets |
|---|---|---|
| coef_bits | 14 | a reset and a +/- pair at code 0 (the offset step), one transfer each at codes 1 to 64 with the input sign alternated, and a +/- pair each at codes 128 and 255. Every code is code 0's coefficient plus the weights of its set bits. |
| coef_sweep | 274 | a reset and a +/- pair at code 0, then every other code once, in groups of sixteen after a reset, with the input sign alternated. Each coefficient takes code 0's offset step out. |

A single transfer reads a little off a pair, and the more so the larger the code (0.12 LSB at
code 255 in coef_sweep at tt), so coef_bits takes pairs at codes 128 and 255 and single transfers
below, where the bias is 0.03 LSB at code 64. With alternate signs the seven small bits move the
step at code 128 or 192 by a few hundredths of an LSB: coef_bits read 0.076 LSB at tt with a pair
at every code and 0.109 LSB with this schedule, at a third less time a run (doc/ci_budget.md). error_pct_fs is the largest
|a(k) - k/256|, dnl_abs_lsb the largest |DNL| against the mean step from code 0 to code 255, and
offset_mv the offset step of the code-255 pair over a(255), referred to VIN. coef_sweep also
prints walk_mv, the largest drift of OUT over one group, whose steps nearly cancel in pairs.

| corner | coef_bits error (% FS) | coef_bits DNL (LSB) | coef_sweep error (% FS) | coef_sweep DNL (LSB) | offset (mV) |
|---|---|---|---|---|---|
| tt | 0.186 | 0.108 | 0.253 | 0.255 | 1.00 |
| ss_hot | 0.207 | 0.092 | 0.265 | 0.228 | 0.56 |
| ff_cold | 0.199 | 0.084 | 0.229 | 0.156 | 1.43 |

These are from the .ci/run of commit 23c6947 on a fresh clone (its `signoff run`), whose decks
still had 0.2 ns CLK edges and a 10 ns maximum step. The committed decks use 1 ns edges and a
20 ns step, which moved no coefficient of coef_bits at tt by more than 0.018 LSB
(doc/ci_budget.md).

The limits are 0.5 % of full scale and 0.5 LSB. The error is nearly all gain: a(255) reads 0.994
against 255/256 = 0.996. About 0.18 % of that is the wiring that C2 gains over C1 in the
extraction (0.389 fF a unit against 0.369 fF, doc/cap_array.md), and about 0.03 % the amplifier's
finite gain. coef_sweep's DNL is larger than coef_bits', because its transfers alternate in sign
and a single transfer reads a large code about 0.1 LSB low or high depending on the sign.

At the crossings (`make crossings`, the extracted integrator through
signoff/sc_integrator_crossings.toml) coef_bits reads 0.192 % and 0.099 LSB at ss, -40 C and
1.08 V, 0.260 % and 0.090 LSB at ff, 125 C and 1.08 V, 0.240 % and 0.111 LSB at ss with bcs
passives and 0.173 % and 0.075 LSB at ff with wcs passives, all inside the limits.

Two changes to the design came out of these benches:

- The array's columns run in blocks instead of alternating C1 and C2. With alternate columns
  CTOP coupled 15.7 fF to C2's bottom plates, which read a(255) 0.57 % low and coef_bits' error
  0.512 % at tt, over the limit (doc/cap_array.md).
- The top-plate pair shrank from 50 um to 12.5 um a device. The offset step grew with the code and
  with |VIN - VCM|, whatever the sign, and with the pair's size. We read it as the share of the
  pair's channel charge that stays on SUM when it opens, which follows the Ron of the bit switches
  that hold the bottom plates at VIN, lowest near the rails. coef_sweep, whose transfers alternate
  in sign, read it as 1.32 LSB of DNL at tt with the 50 um pair (and the array's first column
  order). coef_bits on the schematic at tt, with the SUM side of the pair alone resized, gave the
  growth of the offset step from code 0 to code 255:

  | SUM-side device | offset step, code 255 against code 0 (mV) |
  |---|---|
  | 100 um | 1.82 |
  | 50 um | 0.79 |
  | 25 um | 0.28 |
  | 12.5 um | 0.09 |

  With both sides at 12.5 um the offset step at code 0 fell from 2.4 mV to 0.14 mV at the input
  (the VCM side was the larger source), and settle on the schematic at ss, -40 C and 1.08 V moved
  from 106.8 ns to 111.8 ns. After extraction the settling figures above include it.

**Mismatch.** coef_bits runs on 40 fixed-seed mismatch samples at tt in `signoff run` (the rows
coef_error_mc, dnl_mc and offset). `make mc SAMPLES=40` runs the same 40 seeds by hand and
reports each figure's worst sample: the error 0.256 % of full scale (seed 17), the DNL 0.187 LSB
(seed 8) and the offset 8.46 mV (seed 18). The offset has a mean of 1.66 mV and a sigma of 2.60 mV
over the samples, so |mean| + 3 sigma is 9.46 mV against the 3 mV of the stretch row, an unmet
stretch row kept on signoff/pending. Bit 7's weight against C2 spreads by 0.0395 % (one sigma),
against 0.385 % x sqrt(1/128 + 1/256) = 0.0416 % by hand from the kit's MIM mismatch (1 % over the
square root of the unit's area), a ratio of 0.95, inside the 25 % that shows the mismatch applied
once. `make mc-spread` makes the same report from the samples of the last `signoff run`. With
fingers merged the draws change (doc/extraction.md): `make mc-spread` on the .ci/run of commit 9464831
gives the error 0.271 % (seed 36), the DNL 0.205 LSB (seed 36), an offset mean of
1.27 mV and sigma of 2.43 mV, so 8.57 mV, and bit 7's spread 0.0391 % (ratio 0.94).

**Checks on the benches.**

- R1: coef_bits on the schematic at tt (`signoff sim signoff/sc_integrator.toml coef_bits
  --corner tt --schematic`) gives OUT moving by 0.0011 mV from 150 ns into phase 1 to the
  read point, under 0.1 mV, and bit 7 stepping by 127.98/256 = 0.49992 of the input step. OUT rings for
  about 100 ns after CLK falls and VIN moves at 100 ns, so the hold is watched after that.
- Time step and reltol: `make reltol-check` runs both benches at tt with reltol 1e-4 and 1e-5.
  No coefficient of coef_bits moved by more than 0.0024 LSB (code 239) and none of coef_sweep by
  more than 0.0046 LSB (code 176), and the largest |DNL| by 0.0005 and 0.0011 LSB, all under the
  0.05 LSB asked. A 0.5 ns maximum step in place of 10 ns moved no coefficient of coef_bits by more
  than 0.0042 LSB, and trtol 10 in place of 7 none by more than 0.0012 LSB (coef_sweep 0.0050 LSB).
  These three came from `signoff sim` at tt on edited copies of the decks, compared by
  blocks/sc_integrator/reltol_check.py.
- Agreement: `make coef-agreement` compares coef_sweep with the sum of coef_bits' weights at tt,
  after taking out the leak term r a / (2A) by which a single transfer and a pair differ, with A
  = 73.0 dB from ota_loop at tt. They differ by 0.057 % of full scale at code 247 (0.068 % as
  read), against the 0.02 % asked, so the check fails and is a listed miss. The difference
  alternates with the sweep's input sign and grows with the code, like the leak, but is about four
  times the amplifier's share. Its alternating part shrank with the top-plate pair (0.26 % of the
  coefficient near code 250 with the 50 um pair and the first column order, 0.047 % with 12.5 um,
  both at tt), so we take it to
  be the part of the pair's charge injection that depends on OUT's level. It is also what gives
  coef_sweep its larger DNL.
- R2: `make offset-walk` runs coef_sweep at ss_hot on the schematic, clean and with 3 mV in series
  with the OTA's input (tests/cases/ota_offset_3mv.patch, applied to a copy). OUT walked 57.5 mV
  over a group of sixteen codes against 9.2 mV clean, inside the 0.12 V allowed, and no coefficient
  moved by more than 0.0068 % of full scale (code 255), against 0.02 %.
- A hand comparison: coef_bits on the Verilog-A model with A = 1000 reads a(255) and the error
  within 5 % of the charge equation's ((C2 + Cp)/C2 + r/2)/A, and a 2 mV input offset as 2.0 mV
  (tests/test_coef_model.py).

## Output range

The range bench (benches/range.sp, benches/range.py) holds code 255 and walks OUT away from 0.6 V
in 25 mV levels, one side after a reset and then the other. At each level it takes a +/- pair of
25 mV steps inward and back, and the deviation is the pair's coefficient against that of the pair
at 0.6 V. The deck's control loop sets each period's input from the OUT it has just read and the
last pair's offset step, so the levels land on 0.6 V +/- 25 mV n whatever the offset (within
0.1 mV at tt), and it stops at the first level past 1 % or after 16 levels. swing_vpp is twice
the smaller distance from 0.6 V to the 1 % crossings, so a range that is lost on one side is lost.

| corner | swing_vpp (V) | out_low_v / out_high_v (V) | deviation at 0.3 V / 0.9 V (%) |
|---|---|---|---|
| tt | 0.800 | 0.200 / 1.000 | -0.048 / -0.007 |
| ss_hot | 0.800 | 0.200 / 1.000 | -0.092 / -0.094 |
| ff_cold | 0.800 | 0.200 / 1.000 | -0.011 / 0.013 |

From the same run. At every corner both walks ran their 16 levels without leaving 1 %, so
0.8 Vpp is a floor of the range, not its measure, and the levels of 0.200 V and 1.000 V are the
last ones walked. The limit is 0.6 Vpp. Even at 1.0 V at ss_hot, where VDD is 1.08 V, the amplifier
keeps enough incremental gain for the 25 mV pairs to stay within 1 %, which asks far less of the
gain than the coefficient rows do.

The bench's own tests run it on the Verilog-A model. With A = 1000 both walks reach their 16
levels and swing_vpp reads 0.800 Vpp. With the gain collapsing to 10 above 0.8 V only, swing_vpp
reads 0.403 Vpp, twice the short side, while the low side passes 0.3 V. With the walk let past
1 %, the deviation at 0.898 V reads -14.53 % against -14.529 % from the charge equation. The
architecture's formula, |1/(beta A(V)) - 1/(beta A(0.6))| + k/(512 A(V)), gives 0.0498 % and
26.9 % for these two cases where the model reads 0.0000 % and -14.5 %. The formula adds the pair's
leak term, which is the same at every level and cancels against the pair at 0.6 V, and counts all
of C1 in the gain term, where a pair reads (C2 + Cp)/C2 + r/2. Both comparisons are kept as
listed misses in tests/test_range.py.

## Verilog-A model

views/sc_integrator.va is the integrator as a circuit of ideal parts: C2 and the eight bits of
C1 by ddt, smooth switches on CLK, CODE and RST, and an amplifier with offset vos and an
incremental gain a0 between vlow and vhigh and aout outside. OpenVAF has no analog events, so the
switches are conductances set by the clock. views/sc_integrator_model.spice wraps it as a
subcircuit sc_integrator with the block's ports, so any bench of the block runs on it once the
OSDI is loaded (`pre_osdi` in .control, or `osdi` in .spiceinit). The build compiles it into
build/osdi/sc_integrator.osdi. A single step and a pair on it match the charge equation within 0.4
% of the gain term (tests/test_range.py).

## Hand comparisons

**Falling slope at tt.** While OUT falls, the output PMOS is off and the sink (XM8, 50.5 uA at tt
in doc/ota_op.md) discharges the load and Cc. The load in phase 2 is the external 1 pF, C2
(2.70 pF) in series with C1 and the parasitics on SUM and CTOP (2.69 pF + 0.71 pF of wiring in the
extraction + about 0.04 pF of junctions of the 12.5 um top pair, a quarter of what the 50 um
pair had, so 3.44 pF), which is 1.51 pF, the 0.73 pF of extracted wiring on OUT and about
0.06 pF of the output devices' drains. With Cc = 0.49 pF, CL + Cc = 3.79 pF and I/(CL + Cc) =
13.3 V/us. The bench reads 12.15 V/us between 20 % and 80 % of the step (the .ci/run of commit
23c6947), 9 % lower, within the 20 % that the review asks. The wiring figures are those of the
extraction with the 50 um pair and were not taken again. The sink's current falls as its
drain falls through the step, which accounts for part of the gap.

**Supply current at tt.** The OTA with IBIAS draws 72.3 uA in its operating point at tt
(doc/ota_op.md). The switching adds the gates of the switches: 436 um of gate width (586 um
with the 50 um top pair) at about 2.4 fF/um is 1.05 pF, charged once a period, so
1.05 pF x 1.2 V x 2 MHz = 2.5 uA. The sum, 74.8 uA, equals the 74.81 uA of the bench within
0.1 %, and the bias currents alone are 3.4 % under it, both within 10 %.

## Faults

Each fault is a patch in tests/faults/ that signoff applies to a copy of the project, whose build
remakes the views that it changes. signoff then extracts the copy and runs the named check or row
on it. The patches say in their first lines that they are deliberate test bugs.

| fault | patch | must fail | result in `signoff run` |
|---|---|---|---|
| comp_cap_opened | comp_cap_opened.patch | spec:settling | caught: 250 ns at all three corners |
| msb_unit_shrunk_lvs | msb_unit_shrunk_lvs.patch (layout only) | lvs | escapes, see below |
| msb_unit_shrunk_units | msb_unit_shrunk_lvs.patch | check-mim-units | caught |
| msb_unit_shrunk_dnl | msb_unit_shrunk.patch | spec:dnl_bits | caught: 0.830 to 0.846 LSB |
| msb_unit_shrunk_coef | msb_unit_shrunk.patch | spec:coef_error_bits | caught at ss_hot only: 0.5007 % (tt 0.479 %, ff_cold 0.490 %) |
| msb_cell_shrunk | msb_cell_shrunk.patch | spec:coef_error_bits | caught: 3.75 % to 3.79 % |
| switch_phases_exchanged | switch_phases_exchanged.patch | spec:coef_error_bits | caught at every corner: 100.6 % to 100.8 % |
| dummy_ring_removed | dummy_ring_removed.patch | check-dummy-ring | caught |
| guard_ring_removed | guard_ring_removed.patch | check-guard-ring | caught |

The figures are from the .ci/run of commit 23c6947. msb_unit_shrunk_coef is caught by a hair, and
only because the clean design already reads its coefficient about 0.21 % low, in the fault's
direction. The shrunk unit costs 0.3 % of full scale at codes 128 and up, so a design with less
gain error would let it through, as the plan foresaw. With the committed decks (1 ns edges, 20 ns
step) the same copy read 0.5037 % at ss_hot through `signoff sim`.

The shrunk unit is 1.14 um square, 1.2996 um2, just under the kit's least MIM area of 1.30 um2,
so drc flags those copies as well. lvs adds up the parallel MIM units of a net and compares the
total area within 1 %, and one unit of bit 7 at the least size takes 0.63 % of the bit's 865 um2,
so lvs cannot see msb_unit_shrunk_lvs. That row stays open on signoff/pending with a reason that
starts with 'tool:', and dalgrid.checks.mim_units stands in: it compares every MIM shape of the
array with the netlist's unit sizes, and the fault msb_unit_shrunk_units shows it catching the
same patch. `make cell-shrink` compares bit 7's extracted weight under msb_cell_shrunk with the
drawn change of area and perimeter (1.5 fF/um2 and 40 aF/um): -100.54 fF against -99.97 fF,
0.57 % apart, inside the 1 % asked.

## Calibration

The calibrate bench measures the bit weights of each of 20 mismatch samples at tt, picks the code
nearest a target of 0.375 with dalgrid.calibrate, and measures where that code lands. In the .ci/run
of commit d5d5e30 all 20 samples picked code 96 and landed 0.029 to 0.184 LSB below the target,
against the row's 0.5 LSB. doc/calibration.md describes the method and gives the table.

## Cost

One period of the extracted integrator costs about 1.7 core-seconds at the coefficient benches'
settings with its fingers merged, and about 2.8 finger by finger (doc/extraction.md).
doc/ci_budget.md gives the table and the timed CI run.

## Not done

Noise and psrr are not built, so their rows stay on signoff/pending. The offset stretch row is
unmet (8.57 mV against 3 mV on the merged extraction). klayout-pex runs in CI beside Magic's
extraction but is not the sign-off extraction (doc/extraction.md), no LEF was written, and antenna
and density rules were not run. The range walk stops after 16 levels, so where it never leaves 1 %
(tt, above) the swing it prints is a floor, not the range. The agreement of coef_sweep with
coef_bits misses its 0.02 % by about three times, as described above. Calibration runs at tt only,
as its row asks, and at one target.
