# CI budget

CI must end within 60 minutes on two cores, and .ci/run is timed under `taskset -c 0,1` in every
issue that changes it. signoff runs its simulations side by side, one ngspice thread each, so the
simulation budget is counted in core-minutes and halved for the wall clock.

## Cost of a period

The figures come from the settle deck of `signoff sim signoff/sc_integrator.toml settle --corner tt`
on the extracted integrator (400 devices, 612 MIM units and about 1,300 wiring capacitors), run
again by hand on one ngspice thread for 0.52 us and for 2.02 us, so that the difference is the cost
of three periods.

| maximum step | core-seconds a period | used by |
|---|---|---|
| 0.5 ns | 4.9 | settle, supply |
| 1 ns | 2.9 | |
| 10 ns | 1.2 | coef_sweep, coef_bits, calibrate, range, noise, psrr |

Reading the netlist and finding the operating point costs about 3 s more for each run. The plan
estimated 2.17 s a period at 1 ns for 198 transistors. The extracted cell has 400 devices, because
Magic gives each finger a device of its own, and a period at 1 ns costs 2.9 s.

## Table

Stages that are built carry measured figures. The others are the plan's periods at the measured
cost, rounded up.

| stage | periods | core-minutes | state |
|---|---|---|---|
| settle, 3 corners | 3 x 4 | 1.2 | built, 23 s a corner |
| supply, 3 corners | 3 x 5 | 1.5 | built |
| comp_cap_opened, settle on the faulty copy | 3 x 4 | 1.5 | built |
| coef_sweep, 3 corners | 3 x 280 | 17 | not built |
| coef_bits, 3 corners, and 40 samples | 3 x 12 + 40 x 12 | 11 | not built |
| calibrate, 20 samples | 20 x 14 | 6 | not built |
| range, 3 corners | 3 x 60 | 4 | not built |
| noise, 3 corners (stretch) | 3 x 100 | 7 | not built |
| psrr, 3 corners | 3 x 6 | 1 | not built |
| faults on the coefficient rows | 4 x 36 | 3 | not built |
| ota_loop, 3 corners | | 0.5 | built |
| drc, lvs and pex of six cells, the layout faults | | see below | built |
| preset_sram | | to be measured | not built |
| install, unit tests, layouts and netlists | | see below | built |

The simulations of the integrator come to about 54 core-minutes, 27 minutes on two cores, once
every bench is built.

## Measured run

.ci/run on a fresh clone of commit 7b99c3a, with an empty HOME under `taskset -c 0,1`, took
6 min 17 s: install 29 s, views 26 s, tests 39 s, own checks 5 s and signoff 4 min 38 s. Of the
signoff stage, sc_integrator's spec took 130 s and its three faults 146 s, while drc, lvs and pex
of the six cells took under a minute. preset_sram has no layout yet and took no time.
