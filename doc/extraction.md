# Extraction

The benches of sign-off simulate our own extracted netlists, build/extracted/sc_integrator.spice
and build/extracted/ota.spice, which `make extract` writes. Each is Magic's capacitance-only
extraction from `signoff extract`, with parallel transistor fingers merged by dalgrid.extract.
signoff/sc_integrator.toml names them as `extracted`, so signoff checks that each matches its
schematic and holds at least half of Magic's capacitance, and then simulates it. klayout-pex, the
extraction that the specification names, runs once in CI on the clean integrator beside it
(`make kpex-compare`), and its figures at tt are printed next to Magic's.

## Merging fingers

Magic writes every finger as an instance of its own, 380 transistors in the integrator. Two
fingers merge when they are the same kit transistor (sg13_lv_nmos, sg13_lv_pmos and the hv pair)
on the same gate and bulk nets, and on the same drain and source nets either way round, with equal
w, l and other parameters and equal ad, pd, as and ps once drain and source are swapped to match.
The group becomes its first finger with m set to the number of fingers (or the sum of their m).
Edge fingers have other drain and source areas than inner ones, so they stay in groups of their
own, and a shorted dummy merges only with its twin at the other end of the row. MIM units,
resistors and wiring capacitors are left alone, because the kit draws a MIM unit's mismatch inside
cap_cmim and it does not scale with m. The integrator goes from 380 transistor instances to 234 and
the OTA from 100 to 36 (`make extract`).

The kit's subcircuit passes m to the PSP device as its multiplier and divides the threshold and
mobility mismatch by sqrt(m w l), so a merged group draws the mismatch of its total area, as the
separate fingers do. Only the width and length offsets become common to the group, which is small
and makes the group a little more pessimistic. Since the draws differ from finger-by-finger draws,
each mismatch sample changes, while the spread stays about the same (the offset's sigma over 40
samples is 2.43 mV merged against 2.60 mV finger by finger).

A netlist that cannot be read (a transistor without four nets or with a size that is no number, a
parameter without a value, a .subckt without .ends, a file that is not text) stops the merge with
its line number and exit status 2. tests/test_extract.py holds the cases.

### Merged against unmerged

`make merge-check` runs coef_bits at tt on Magic's netlist as it comes
(build/extracted/magic/sc_integrator.spice) and merged, each on a core of its own, and holds every
bit weight to 0.01 LSB. It was run twice, on cores 6 and 7 and then on cores 0 and 1, with other
simulations on other cores. Both runs gave the same figures:

| figure | unmerged | merged | move |
|---|---|---|---|
| error_pct_fs (% FS) | 0.19154 | 0.19540 | +0.0039 |
| dnl_abs_lsb (LSB) | 0.10928 | 0.12031 | +0.0110 |
| offset_mv (mV) | 0.9985 | 0.9935 | -0.0050 |
| largest move of weight0 to weight7 (LSB) | | | 0.0034 (weight7) |
| ngspice run, first and second time (s) | 45.1, 44.2 | 30.8, 27.4 | -35 % |

The seconds are those of the run's step logs (blocks/sc_integrator/run_cost.py). For the first
merged run /usr/bin/time gave 35.1 s for the whole `signoff sim`, against 30.8 s of ngspice, 0.2 s
of the post script and 1.7 s of signoff's own extraction and match, the rest being signoff's
start. A run is 14 periods plus about 5 s for reading the netlist and the operating point, so a
period takes about 2.8 s unmerged and 1.7 s merged on one thread. The weights move by time-step
noise only. The DNL moves by 0.011 LSB because code 192 sums the moves of the six small bits
(-0.009 LSB) and bit 6 (+0.002 LSB).

Between the .ci/run of commit 93cd157 (finger by finger) and that of commit 9464831 (merged), the
merge moved no row figure at a corner by more than 0.011 LSB or 0.005 % of full scale, settling by at most 0.1 ns and the supply current by at most 0.12 uA. The
mismatch rows moved more from sample to sample (coef_error_mc 0.257 % to 0.271 % at its worst
sample, dnl_mc 0.204 to 0.205 LSB), and the stretch offset went from 9.47 mV to 8.57 mV
(|mean| + 3 sigma over 40 samples), because the draws changed. msb_unit_shrunk_coef is caught at
0.507 % (0.504 % unmerged).

## klayout-pex

klayout-pex 0.6.12 needs Python 3.12 or later, so `make kpex-setup` installs it into a venv of
its own (build/kpex/venv, about 400 MB, 22 s). It runs on a flattened copy of the integrator's GDS
(`python -m dalgrid.kpex flatten`), because in the hierarchy a via stack's Metal5 inside a MIM unit
splits the unit's bottom plate and klayout-pex drops the unit. The command is

    kpex extract --pdk ihp-sg13g2 --gds sc_integrator_flat.gds --cell sc_integrator \
        --out-dir run --2.5D --blackbox true --mode CC --threads 1

`--blackbox true` keeps the kit's MIM model and adds only the wiring. The run took 4 min 20 s on
one core and 413 MB in the work tree, and 4 min 6 s in the .ci/run of commit 9464831. It finds
190 NMOS and 190 PMOS fingers, 612 unit MIMs, the 4 Cc units and 9 rppd segments, the same as
Magic. Its own LVS against a dummy schematic is not used, because signoff matches the netlist
to the schematic when it simulates it.

`python -m dalgrid.kpex wrap` gives the netlist the schematic's name and port order and turns the
16 labelled nets of the child cells that klayout-pex exports as ports (B0 to B7, SUM, CTOP and the
phases) into internal nets. It writes every transistor as the kit's subcircuit, every MIM unit as
an X cap_cmim line (never a C line, which would carry no MIM mismatch), each rppd segment as the
kit's rppd and the wiring as C lines. The merge then takes the 380 fingers to 229 instances.

The MIM mismatch survives the wrapper. In tests/test_kpex.py two seeds give different B7
capacitances on a small netlist in klayout-pex's form, and one seed gives the same twice. On the
whole integrator, 40 samples of coef_bits at tt (`signoff sim ... coef_bits --corner tt
--samples 40` on the klayout-pex netlist, build/kpex_mc) give bit 7 against C2 a sigma of
0.0379 %, against 0.0416 % by hand from the kit's MIM mismatch (ratio 0.91, the check of
`make mc-spread`).

### Capacitance of the main nets

From the .ci/run of commit 9464831 (dalgrid.netcap on both merged netlists, in
`make kpex-compare`). Totals are every wiring capacitor on the net, and the rails are VSS, VDD
and 0. The sums to the bit buses and CTOP to OUT below came from `python -m dalgrid.netcap` with
`--pair` on the same two netlists in the work tree, which hold the same capacitors.

| net | Magic total (fF) | klayout-pex total (fF) | Magic to rails | klayout-pex to rails | largest coupling, Magic | largest coupling, klayout-pex |
|---|---|---|---|---|---|---|
| SUM | 210.9 | 195.3 | 21.5 | 18.9 | 96.4 to OUT | 100.8 to OUT |
| CTOP | 203.0 | 191.5 | 11.4 | 13.8 | 48.2 to SUM | 49.8 to B7 |
| OUT | 549.7 | 503.3 | 102.6 | 114.8 | 238.1 to VCM | 217.3 to VCM |
| B0 | 87.6 | 47.5 | 2.0 | 2.4 | 40.4 to B1 | 20.0 to B1 |
| B1 | 107.9 | 58.6 | 2.1 | 2.5 | 40.4 to B0 | 20.0 to B0 |
| B2 | 116.0 | 66.0 | 3.4 | 4.3 | 51.1 to B3 | 25.6 to B3 |
| B3 | 167.9 | 98.6 | 5.6 | 7.1 | 51.1 to B2 | 25.6 to B2 |
| B4 | 210.2 | 128.9 | 8.1 | 10.4 | 69.4 to B5 | 35.3 to B5 |
| B5 | 336.4 | 209.4 | 12.1 | 15.4 | 144.7 to B6 | 75.0 to B6 |
| B6 | 579.5 | 355.8 | 15.1 | 18.2 | 259.3 to B7 | 136.3 to B7 |
| B7 | 612.5 | 427.9 | 32.8 | 41.3 | 259.3 to B6 | 136.3 to B6 |

| pair | Magic (fF) | klayout-pex (fF) |
|---|---|---|
| CTOP to SUM | 48.2 | 33.3 |
| B6 to B7 | 259.3 | 136.3 |
| SUM to OUT | 96.4 | 100.8 |
| CTOP to B0 ... B7 (sum) | 94.0 | 100.0 |
| CTOP to OUT | 3.2 | 3.5 |

The whole netlist holds 3,787 fF of wiring under Magic and 2,658 fF under klayout-pex. The two
differ mostly on coupling between wires of one layer, where the installed Magic gives about twice
as much (the bit buses run side by side on Metal4 and Metal3). klayout-pex puts 19 to 29 % more
to the rails on the bit buses, and a little more on the couplings through the MIM plates (CTOP to
the bit buses, SUM to OUT).

### Benches at tt

From the .ci/run of commit 9464831 (its `signoff run` for Magic, its `make kpex-compare` for
klayout-pex):

| figure | row | Magic | klayout-pex | move |
|---|---|---|---|---|
| coef_bits error_pct_fs (% FS) | at most 0.5 | 0.1954 | 0.1500 | -0.0454 |
| coef_bits dnl_abs_lsb (LSB) | at most 0.5 | 0.1203 | 0.0951 | -0.0252 |
| coef_bits offset_mv (mV) | | 0.993 | 0.727 | -0.267 |
| coef_bits coef_255 | | 0.99407 | 0.99446 | +0.00039 |
| coef_bits weight7_lsb | | 127.710 | 127.764 | +0.054 |
| settle t_settle_ns (ns) | at most 200 | 99.63 | 101.87 | +2.24 |

klayout-pex numbers its unnamed nets differently from run to run, so the wrapped netlist lists
the same devices in another order, and its figures move in the fourth digit between runs
(dnl_abs_lsb 0.0951 here, 0.0952 in a run in the work tree). Magic's are the same in every run.

Both meet their rows. The coefficient error moves by 0.045 % of full scale, more than a tenth
of its margin of 0.305 %. It follows from the capacitances. The error is nearly all gain, and most
of the gain error is the wiring that C2 gains over C1 for each unit. In phase 2, C2's side gets
SUM to OUT and CTOP to OUT (99.6 fF under Magic, 104.3 fF under klayout-pex, for 256 units) and
C1's side gets CTOP to the bit buses (94.0 fF and 100.0 fF for 255 units). The difference is
0.0202 fF a unit under Magic and 0.0155 fF under klayout-pex, which on a 10.93 fF unit (10.556 fF
of MIM and its wiring) is 0.185 % and 0.142 %, so klayout-pex's coefficient should read 0.043 %
higher. coef_255 reads 0.039 % higher. The DNL moves by 0.025 LSB, a tenth of its margin being
0.038 LSB. Settling moves by 2.2 ns against a margin of 100 ns.

### Coefficient agreement

coef_sweep must agree with the sum of coef_bits' weights at tt within 0.02 % of full scale, once
the leak term r a / (2A) is taken out. Magic's extraction misses it at 0.057 % (code 247, 0.068 %
as read, doc/sc_integrator.md), a listed miss. Since the plan linked that miss to coupling on
CTOP, the agreement was run once on the klayout-pex netlist (the three `signoff sim` runs of
`make coef-agreement` with `-D integrator_netlist=` the klayout-pex netlist, in
build/agreement_kpex). It misses by as much: 0.0605 % at code 255 (0.0716 % as read), with
coef_sweep's error at 0.221 % and its DNL at 0.257 LSB. klayout-pex gives CTOP a third less
coupling to SUM (33.3 fF against 48.2 fF) and the miss did not shrink, so coupling on CTOP is not
its cause. That leaves the charge injection of the top-plate pair that depends on OUT's level,
as doc/sc_integrator.md has it.
