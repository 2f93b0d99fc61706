# Design review table

Each finding of the design review (Design review, in the shared design documents) is listed below with the test or run that shows its fix holds. Where the part that would show it is not built yet, the table names that part, and the matching row stays in signoff/pending.

| id | finding | shown by | state |
|---|---|---|---|
| R1 | C2 shared the switched top-plate net | tests/test_cap_array_views.py reads every unit's top and bottom plate back from the GDS and compares them with the netlist, and checks that C2's units have SUM on top and that only the bits use CTOP. The phase-1 check on coef_bits (OUT moves by less than 0.1 mV, bit 7 steps by half the input step) comes with the coef_bits bench. | array shown, bench not built |
| R2 | the offset walks OUT out of range | coef_sweep at ss_hot with a 3 mV offset patch, out_min_v and out_max_v within 0.6 V +/- 0.12 V | not built (coef_sweep) |
| R3 | the range bench measured the leak | the range bench on the Verilog-A model with A = 1000 | not built (range, Verilog-A view) |
| R4 | one shrunk MSB unit cannot fail the coefficient error | the faults msb_unit_shrunk_lvs, msb_unit_shrunk_dnl and msb_cell_shrunk caught, the figure of msb_unit_shrunk_coef printed. The array already draws each group's units as instances of one unit cell of that group, which the cell fault will shrink. | not built (faults, coef_bits) |
| R5 | the falling full-scale step misses 200 ns | settle at every corner with steps of both signs | not built (OTA, settle) |
| R6 | exchanging bit 0's phases is barely caught | the fault switch_phases_exchanged on bit 7's pair, caught at every corner | not built (switch pairs) |
| R7 | a narrowed pull-down escapes a ratio-1 bitcell | butterfly and pattern benches on the narrowed copy | not built (preset_sram) |
| R8 | a wildcard pending row hid a regression | tests/test_pending.py fails where a spec row of signoff/pending matches more than one row of the limits files, and its cases show a wildcard over three rows caught | shown |
| R9 | the switches were sized at ss_hot only | `make crossings`, settle and a loop-gain probe in phase 2 at ss, -40 C and 1.08 V | not built (switches, crossings) |
| R10 | the CI table could not hold its simulations | .ci/run prints the minutes of each stage, and is timed under `taskset -c 0,1` in each issue that changes it. The CI table is rewritten from the cost of a period once the whole integrator is extracted. | stage times shown, table not yet rewritten |
| R11 | a fault that leaves no figure is no catch | settle on the comp_cap_opened copy prints t_settle_ns above 200 | not built (settle, OTA) |

## Second review

A later reading of the plan raised one case for the crossings.

| id | case | rule | state |
|---|---|---|---|
| S1 | the crossings used each block's shortest bench, which for the integrator is ota_loop (no clock, no switch, no array) and for the preset array a DC bitcell bench, so an undersized top-plate switch or a failing read at -40 C would pass | the crossings run settle and coef_bits for sc_integrator and the pattern bench for preset_sram, each held to its locked limits at every crossing | not built; the crossings rows of signoff/pending name these benches |
