# CI budget

CI must end within 60 minutes on two cores, and .ci/run is timed under `taskset -c 0,1` in every
issue that changes it. signoff runs its simulations side by side, one ngspice thread each, so the
simulation budget is counted in core-minutes and halved for the wall clock.

## Cost of a period

The extracted integrator has 400 devices (Magic gives every finger a device of its own), 612 MIM
units and about 1,300 wiring capacitors. A period of it costs, on one ngspice thread at tt:

| bench settings | core-seconds a period | used by |
|---|---|---|
| 0.5 ns maximum step, default reltol | 4.9 | settle, supply |
| 10 ns maximum step, default reltol | 1.2 | none any more |
| 10 ns maximum step, reltol 1e-4 | 3.3 | coef_sweep, coef_bits and range until this change |
| 10 ns maximum step, reltol 1e-4, trtol 10 | 3.4 | coef_sweep, coef_bits, range at commit 23c6947 |
| 20 ns maximum step, 1 ns CLK edges, reltol 1e-4, trtol 10 | about 2.9 | coef_sweep, coef_bits, range |

Each run costs about 5 s more for reading the netlist and the operating point. Most of a period's
time points sit within 20 ns of the clock edges (about 200 of 312 at tt), so the maximum step
matters little, and the device evaluation takes most of the time. The plan's 1.34 s a period was
timed with 198 transistors. The coefficient benches need reltol 1e-4: at the default 1e-3 coef_bits'
error moved by 0.06 LSB and OUT drifted by 4 mV in phase 1 from the integration alone. trtol 10
in place of the default 7 moved no coefficient of coef_bits by more than 0.0012 LSB, and a 20 ns
maximum step with 1 ns CLK edges none by more than 0.018 LSB while saving 14 % (coef_bits at tt
through `signoff sim` on edited copies of its deck, build/num, each pair of runs side by side on
two idle cores). In the timed CI runs below trtol 10 saved far less than the 24 % it saved by
hand, because other simulations shared the machine.

## Table

The figures are the core-seconds of each run of the .ci/run of commit 23c6947 (the second run
below), read from the times of its run folders.

| stage | runs | periods a run | core-minutes |
|---|---|---|---|
| coef_sweep, 3 corners | 3 | 274 | 46.9 |
| coef_bits, 3 corners and 40 samples | 43 | 14 | 27.4 |
| range, 3 corners | 3 | about 100 | 13.8 |
| settle, supply, ota_loop, 3 corners | 9 | | 3.3 |
| faults (4 on coefficient rows, comp_cap_opened, 4 on layout checks) | | | 8.1 (wall, run one after another) |
| drc, lvs and pex of six cells | | | under 1 (14 s, 10 s and 10 s alone) |
| install, views, tests and own checks | | | about 3 |

calibrate (20 samples), noise and psrr are not built. With the 20 ns step and 1 ns edges the
coefficient benches and the range should take about 14 % less, some 12 core-minutes.

## Measured runs

| commit | what changed | .ci/run under `taskset -c 0,1` | spec | faults |
|---|---|---|---|---|
| d458e3d | coefficient benches at reltol 1e-4, 21.5 and 290 periods | 61 min 12 s | 49.5 min | 9.8 min |
| 23c6947 | trtol 10, 14 and 274 periods, range at reltol 1e-4 | 59 min 2 s | 47.8 min | 8.1 min |

Each ran on a fresh clone with ../shared beside it and an empty HOME, while other simulations of
this issue ran on the other cores, which slowed the CI runs by an amount that was not measured.
The first overran the 60 minutes and the second came within one, which is why the coefficient
benches moved to a 20 ns step and 1 ns CLK edges. The commit that brings them was timed after this
file was written.
