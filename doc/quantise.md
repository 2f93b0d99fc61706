# Ratio quantisation

A switched-capacitor filter is set by capacitor ratios, and on the chip every capacitor is a whole number of unit MIM capacitors. dalgrid.quantise turns a group of capacitor values into unit counts in two steps, both from A Discrete Optimization Method of Switched Capacitor Filters (Fushimi and Nakayama). The first step picks a scale factor R for each capacitor group by its ratio error (section 2.4). The second moves a few unit counts at a time to bring the filter's response closer to that of the unquantised values (sections 2.2 and 2.3).

## Scale factor R

A capacitor group is one integrating capacitor CA and the input capacitors C1 to C_NC that feed the same OTA. For each R we multiply every value by R and round to whole units, half away from zero, with at least one unit each. The worked group lands on halves (1.0 x 2.5 = 2.5, 1.4 x 2.5 = 3.5), so the rounding rule matters, and the products are formed from the decimals as written, not from binary floats. The ratio error is the RMS of the differences between C_i/CA and C'_i/CA' over the NC input capacitors (equation 19). The extracted text of equation 19 carries a stray NC in front of the sum, and we read the equation as the mean square error that the paper's text names. Among the R whose total of units stays within the group's limit (equation 20), the one with the smallest E(R) is kept, and equal E(R) goes to the smaller R.

`python -m dalgrid.quantise 6.8 2.7 1.4 1.0 --r 1.0:5.0:0.5` prints the worked group of section 2.4:

| R | units (CA, C1, C2, C3) | total | E(R) |
|---|---|---|---|
| 1.0 | 7, 3, 1, 1 | 12 | 0.0408 |
| 1.5 | 10, 4, 2, 2 | 18 | 0.0308 |
| 2.0 | 14, 5, 3, 2 | 24 | 0.0237 |
| 2.5 | 17, 7, 4, 3 | 31 | 0.0255 |
| 3.0 | 20, 8, 4, 3 | 35 | 0.00416 |
| 3.5 | 24, 9, 5, 4 | 42 | 0.0171 |
| 4.0 | 27, 11, 6, 4 | 48 | 0.0112 |
| 4.5 | 31, 12, 6, 5 | 54 | 0.0123 |
| 5.0 | 34, 14, 7, 5 | 60 | 0.00849 |

The least E(R) is at R = 3.0, with 35 units. With `--limit 34` that R is excluded and the choice moves to R = 2.0 (14, 5, 3, 2, 24 units, E = 0.0237). As in the paper's figure 3, E(R) falls slowly as R grows, with a deep minimum in the middle.

![E(R) of the worked group](quantise_er.svg)

tests/independent_quantise.py recomputes the same table with exact fractions and shares no code with the library. It finds E(R)^2 = 1/57800 at R = 3.0 (ratio errors of -1/340, 2/340 and -1/340) and 127/226576 at R = 2.0. tests/test_quantise_independent.py runs both on the worked group, with no limit and with the limit of 34, and holds every row's units, total and E(R) equal.

`CapArray.from_values` takes a group as values and draws the quantised units like any other array. The first entry is the integrating capacitor:

```python
groups = {"ca": (6.8, "SUM", "OUT"), "c1": (2.7, "SUM", "IN1"), "c2": (1.4, "SUM", "IN2"), "c3": (1.0, "SUM", "IN3")}
array = CapArray.from_values(groups, ["1.0", "1.5", "2.0", "2.5", "3.0"], 34, unit_um=2.6, rows=6, cols=6)
array.quantised.r, array.quantised.units    # Decimal('2.0'), (14, 5, 3, 2)
```

tests/test_quantised_array.py draws this array with KLayout and counts the units on each pair of plate nets in the GDS and in the netlist.

## Refinement

R only balances the ratios inside one group. The filter's response depends on all groups together, so `refine(response, units, target, weights, p, q, sensitivity_limit)` then searches the unit counts directly for the smallest largest weighted deviation from the target response (equation 5). Each round works as follows:

1. At the frequency point of the largest weighted deviation, every variable's normalised sensitivity is its slope there divided by the sum of its weighted slopes over all points (equation 11). The slopes come from central differences of 0.001 unit, because the response is a function of continuous values.
2. The p variables with the largest normalised sensitivity are taken, skipping any whose one-unit change moves the response at that point by the sensitivity limit or more (equation 14). The one-unit change is the larger of one unit up and one unit down.
3. Every combination of -q to +q units on those variables is evaluated, leaving out any that takes a capacitor below one unit. The combination with the smallest largest deviation becomes the next starting point.

The rounds stop when one finds no smaller largest deviation, when the deviation is within the optional tolerance, or after max_rounds searches. Equal deviations keep the first point, both among frequency points and among combinations. The unit limit of equation 20 applies to the starting point only, as in the paper, so a caller that needs it afterwards checks the totals of the refined units.

The normalised sensitivity prefers a variable that acts mainly near the worst point over one that acts everywhere (the paper's figure 2). The sensitivity limit keeps out the capacitors of very few units, whose smallest step is too coarse to help.

## Example: a biquad of two integrators

examples/sc_biquad.py quantises a lowpass section of two stray-insensitive integrators. The first integrator (CA) takes C1 from the input, C2 from the second output one period late, and C3 as its damping capacitor. The second integrator (CB) takes C4 from the first output. From the charge equations of each clock period,

    V2/VIN = C1 C4 / (CB (1 - 1/z)(CA + C3 - CA/z) + C2 C4/z)

The section is set for a pole pair at 0.04 of the clock frequency with a quality factor of 4, and C1 = C2 gives a gain of one at DC. Each group is scaled so that its smallest capacitor is 1, and R runs from 1.0 to 4.0 in steps of 0.1 with limits of 100 units for the first group and 14 for the second. The deviation is taken on the magnitude in dB at 80 points up to 0.1 of the clock frequency, all weighted 1, against the response of the unquantised values.

| capacitor | value | E(R) units | refined |
|---|---|---|---|
| CA | 15.421 | 59 | 62 |
| C1 | 3.927 | 15 | 16 |
| C2 | 3.927 | 15 | 16 |
| C3 | 1.000 | 4 | 4 |
| CB | 3.927 | 4 | 4 |
| C4 | 1.000 | 1 | 1 |

The first group takes R = 3.8 (93 units, E = 0.0017) and the second R = 1.0 (5 units, E = 0.0047). With p = 3, q = 1 and a sensitivity limit of 1 dB, the largest deviation falls from 0.762 dB to 0.100 dB in three rounds (0.762, 0.531, 0.214, 0.100 dB). The refined first group takes 98 units, within its limit. Before refinement the poles sit at 0.0396 of the clock frequency with a quality factor of 3.79, so the largest deviation lies just above the peak, at 0.0425. After it they sit at 0.0399 with 4.01.

![Response and deviation of the biquad before and after refinement](quantise_biquad.svg)

Other settings of the same example (`examples/sc_biquad.py --p P --q Q --sensitivity-limit DB`):

| p | q | sensitivity limit | rounds | largest deviation after |
|---|---|---|---|---|
| 3 | 1 | 1 dB | 3 | 0.100 dB |
| 3 | 2 | 1 dB | 2 | 0.100 dB |
| 5 | 2 | 1 dB | 2 | 0.100 dB |
| 2 | 1 | 1 dB | 2 | 0.561 dB |
| 3 | 1 | 3 dB | 0 | 0.762 dB |

The last row shows why equation 14 matters. At the worst point, C3, CB and C4 have the largest normalised sensitivity, but one unit of them moves the response there by 1.97 dB, 4.92 dB and 2.88 dB. A limit of 1 dB drops all three and takes C2, CA and C1 instead. With 3 dB, C3 and C4 stay in the search, and no combination of C3, C4 and C2 lowers the deviation.

tests/test_sc_biquad.py checks the z-domain response against the same integrators stepped one clock period at a time with a sine input, within 0.01 dB at 0.02, 0.04 and 0.06 of the clock frequency, and against the hand value of C1/C2 at DC. It also recomputes both deviations from the units. The figures are regenerated with `make quantise-figures`.

All figures on this page come from runs of `python -m dalgrid.quantise` and examples/sc_biquad.py with the arguments shown, on the commit that added this page.
