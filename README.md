# dalgrid

dalgrid is a Python library of grid-placed layout primitives for the IHP SG13G2 1.2 V devices (sg13_lv_nmos, sg13_lv_pmos, cap_cmim). Devices are placed and wired on laygo2 grids, and KLayout writes the layout with the kit's own SG13_dev PCells. Each cell has one generator, which writes both its SPICE netlist and its GDS, so the two views always carry the same sizes.

The library is proved on two blocks: a trimmable switched-capacitor integrator (sc_integrator) and the 8 x 8 6T array that holds its eight trim presets (preset_sram). The integrator is drawn whole (its array, OTA, switches, clock and bit logic) and passes DRC, LVS and extraction in sign-off, and its coefficient, DNL, range, settling, supply and calibration rows are measured after extraction. doc/sc_integrator.md describes it, and doc/cap_array.md, doc/ota.md, doc/switches.md and doc/clock.md its parts. Of preset_sram, the 6T bitcell is drawn and signed off on its own, with its read margin, write trip and retention voltage measured after extraction (doc/preset_sram.md); the array is not drawn yet.

dalgrid.calibrate picks the trim code whose coefficient lands nearest a target from measured bit weights (`python -m dalgrid.calibrate --weights W0,...,W7 --target T`). The calibrate bench measures the weights of each mismatch sample of the extracted integrator, picks the code and checks where it lands (doc/calibration.md).

A capacitor array can also be given as capacitor values instead of unit counts. dalgrid.quantise picks the unit counts by the ratio error of each capacitor group under a unit limit, and can then refine them against a filter's response (`python -m dalgrid.quantise VALUE... --r START:STOP:STEP --limit N`). doc/quantise.md describes it with a biquad of two integrators.

## Setting up and running

On a fresh machine with the PDK in `$PDK_ROOT` (ihp-sg13g2) and KLayout, Magic, Netgen and ngspice on the PATH:

    make          # build every layout and netlist, then sign off each block
    make check    # the tests, then make

`make check` also runs `make own-checks`, the layout checks that signoff does not make (dummy ring, guard rings, substrate-tie distance, wide-metal spacing, every contact and via inside the layers it joins, and the size of every MIM unit against the netlist). Outside CI:

| target | what it runs |
|---|---|
| `make crossings` | settle, coef_bits and the loop gain at the corners outside the locked ones |
| `make mc SAMPLES=N` | coef_bits on N mismatch samples at tt, with the worst sample of each figure and its seed |
| `make mc-spread` | the same report on the 40 samples of the last `signoff run`, with bit 7's spread against the kit's MIM mismatch |
| `make reltol-check` | coef_bits and coef_sweep at tt with reltol 1e-4 and 1e-5 |
| `make coef-agreement` | coef_sweep against the sum of coef_bits' weights at tt (on klayout-pex's netlist with `NETLIST=build/kpex/sc_integrator.spice`) |
| `make merge-check` | coef_bits at tt on Magic's extraction with and without its fingers merged, each on a core of its own |
| `make kpex` | klayout-pex's extraction of the integrator, wrapped and merged, in build/kpex/ |
| `make offset-walk` | coef_sweep at ss_hot with 3 mV added at the OTA's input in a copy, against the clean run |
| `make cell-shrink` | bit 7's extracted weight under the msb_cell_shrunk fault against its drawn area and perimeter |
| `make quantise-figures` | the plots of doc/quantise.md, from examples/sc_biquad.py |
| `make calibrate-report` | the calibration samples of the last `signoff run`, misses first |
| `make calibrate SAMPLES=N TARGET=T` | the calibration bench on N mismatch samples at tt, for a target coefficient T (0.375 by default) |
| `make narrowed-snm` | the bitcell with one pull-down narrowed to 0.15 um, in a copy, through the butterfly bench at the three corners |
| `make bitcell-figures` | the plots of doc/preset_sram.md, from the last `signoff run` |
| `make lean-schedules` | six ways to measure the bit weights for calibration, side by side at tt, after `make calibrate-check` |

The integrator's Verilog-A model, views/sc_integrator.va, is compiled by OpenVAF into build/osdi/ with the views.

`make` installs what it needs into build/: a venv for the tests and the netlist writer, and laygo2 with matplotlib for KLayout's own Python (its version is read from KLayout, then `pip install --target build/pylib`). `make kpex-setup` installs klayout-pex 0.6.12 into a venv of Python 3.12 (KPEX_PYTHON, by default /root/.pyenv/versions/3.12.1/bin/python), because it needs 3.12 or later. CI runs `.ci/run`, which also installs the system packages it uses, runs `make calibrate-check` (the calibration bench at tt without mismatch against coef_bits and coef_sweep, and the sample table) and `make kpex-compare` after `make check`, and prints the open items at the end.

## Sign-off

The project is signed off by `signoff`, a tool installed on the machine that the project needs but does not contain. `make` runs `make extract` and then `signoff run signoff/NAME.toml` for each block. The benches simulate build/extracted/CELL.spice, Magic's extraction from `signoff extract` with parallel transistor fingers merged into one instance with m = N (dalgrid.extract). CI also extracts the integrator with klayout-pex and runs coef_bits and settle at tt on it beside Magic's figures (`make kpex-compare`). doc/extraction.md compares the two. Only SIGNOFF PASS, the last line of its output, means a block is signed off. SIGNOFF OPEN means that everything that failed is listed in signoff/pending, which holds every row, cell, view and fault not met or not built yet.

The specification (signoff/*.limits.toml) is locked. It is copied in from the shared lock with `rsync -rl --exclude pending ../shared/lock/ .` each time the lock changes, and is never edited here.

## Layout

| folder | contents |
|---|---|
| dalgrid/ | the library: tech, pcell, export, netlist, quantise, primitives (caparray, mosrow, guard, route, strip, switch), checks, and the extraction tools (extract, kpex, netcap) |
| examples/ | uses of the library outside the two blocks (the quantised biquad) |
| blocks/ | the generators of each block's cells, and their studies and figures |
| benches/ | ngspice decks that signoff runs on the extracted cells, and their post scripts |
| views/ | committed netlists, written by the generators and held equal to the built ones, and the integrator's Verilog-A model |
| signoff/ | sign-off configurations, the locked limits and the open items |
| tests/ | unit tests, their cases and the fault patches |
| doc/ | design notes and the design-review table |
