# cap_array, the integrator's unit-MIM array

cap_array holds C1 and C2 of the integrator. C1 is eight binary-weighted bits (b0 to b7, 1 to 128 units) whose top plates share the switched net CTOP, and C2 is 256 units with its top plate on the summing node SUM and its bottom plate on OUT. Every unit is a cap_cmim of 2.6 um x 2.6 um (10.556 fF by the kit's model), drawn by the kit's PCell. The generator is blocks/sc_integrator/cap_array.py, and the primitive behind it is dalgrid.primitives.caparray.

## Ports

| pin | layer | net of |
|---|---|---|
| CTOP | TopMetal1 bar above the array | top plates of b0 to b7 |
| SUM | TopMetal2 bar above the CTOP bar | top plates of C2 |
| B0 to B7 | Metal4 lines below the array | bottom plates of each bit |
| OUT | Metal4 line below the array | bottom plates of C2 |
| VCM | Metal4 strip at the bottom left | both plates of every dummy |

The top plates leave at the top, towards the OTA and the top-plate switch, and the buses at the bottom, where the bottom-plate switches go.

## Placement

The core is 16 rows of 32 units, with one ring of dummies around it, so the cell holds 18 x 34 = 612 units. The pitch is 4.32 um across (nine 0.48 um tracks) and 4.2 um up, set by the TopMetal1 pads, which need 1.64 um between them.

Each column carries the top plates of one net, because a single TopMetal1 strap joins them. C1 and C2 take 16 columns each, mirrored about the centre. From the centre outwards each half runs three C1 columns, six C2 columns, five C1 columns and two C2 columns (`COLUMN_ORDER` in the generator), so both nets share the array's centre, the two central columns are C1, and the two nets have the same mean squared distance from the centre, which cancels a bowl-shaped gradient as well as a linear one.

The runs are there for the ratio. Where a C1 column meets a C2 column, CTOP's strap couples to C2's bottom plates (OUT), and in phase 2 CTOP is part of the summing node, so that coupling adds to C2. The same boundary couples SUM to a bit bus, which adds nothing, because the bus gives back in phase 1 what it brought in phase 2. Where two columns of one net meet, each strap couples to the other column's bottom plates and adds to its own net's side. With the columns alternating, the 30 C1-C2 boundaries put 15.7 fF between CTOP and OUT and the whole integrator read its coefficient 0.57 % low (coef_bits at tt on the extraction), against a limit of 0.5 %. With the runs, CTOP to OUT is 3.2 fF, and the wiring that each side gains per unit differs by about 0.02 fF (0.369 fF for C1 against 0.389 fF for C2 in the integrator's extraction). No other order with C1 in the centre and equal mean squared distances leaves less.

Inside the C1 columns every group is placed as point-mirrored pairs and, where it can, as quads mirrored left to right as well. The quads are dealt out in order of distance from the centre, so that each bit samples the same spread of distances. The single unit of b0 sits next to the centre, at (-2.16, -2.1) um from it, half a pitch each way, and the one spare position goes to the bottom end of a column, where its plates reach the dummy net. b7 takes the two places that this leaves unpaired, which moves its centroid by (0.03, 0.26) um. Every other group is centred exactly. These errors are returned by `CapArray.centroid_error_um()`, and any group more than half a pitch off centre in x or y is refused.

Dummies never sit between the active units of a column, only at its ends, so that the column strap stays one piece.

## Wiring

Each bottom plate drops through a Via4 and Via3 stack to a Metal3 track of its own net inside its column, under the plates. Each column has at most seven such tracks, one per net that it holds. The tracks run down out of the array to one Metal4 line per net. A Metal4 strip on VCM lies over every gap between rows, 0.3 um under the plate edges on both sides. That way, no bus wire can be seen by a top-plate strap, and the dummies reach VCM through a Via4 into the strip under them.

This matters for the DNL. In the first draft the buses ran on Metal4 across the whole array under the rows, and where they crossed the gaps between columns each bus picked up about 1.2 fF towards CTOP and SUM, whatever the size of its bit. The Magic extraction of that draft, run through `signoff run`, gave b0 1.48 fF of such wiring against 0.43 fF per unit of b7. That puts about 0.6 LSB of DNL at code 128 before any mismatch. Metal5 shields in the column gaps did not help, and moving the buses into the columns did.

The top plates are joined by a TopMetal1 strap per column. At its last unit each strap goes up to TopMetal2 and crosses the top ring row. CTOP lands on a TopMetal1 bar, and SUM crosses that bar to a TopMetal2 bar above it. The ring's top plates form a TopMetal1 frame on VCM, tied down to the Metal4 strips on the left.

## Extracted figures

`make bit-weights` extracts the array with Magic (`signoff extract`) and adds up, for each bit, its units by the kit's model and its wiring to CTOP. A bus's wiring to SUM is left out, because it returns in phase 1. The feedback side adds the wiring from OUT to SUM and CTOP. The run at this commit gives:

| bit | units | wiring to CTOP (fF) | per unit (fF) |
|---|---|---|---|
| B0 | 1 | 0.386 | 0.386 |
| B1 | 2 | 0.772 | 0.386 |
| B2 | 4 | 1.544 | 0.386 |
| B3 | 8 | 2.892 | 0.362 |
| B4 | 16 | 5.963 | 0.373 |
| B5 | 32 | 12.170 | 0.380 |
| B6 | 64 | 24.663 | 0.385 |
| B7 | 128 | 48.777 | 0.381 |

C2 sees 96.8 fF of the same wiring, 0.378 fF per unit, and the feedback side is 2799.16 fF. The same run gives a coefficient error of 0.088 % of full scale and a largest |DNL| of 0.071 LSB (at code 128) from the array alone, with no mismatch and an ideal amplifier. The integrator's own benches measure these rows on the whole cell (doc/sc_integrator.md).

OUT carries 0.36 pF of wiring besides C2 in the array, which the OTA sees as load in phase 2. CTOP and SUM have about 0.05 pF each to VCM and the substrate, well inside the 0.6 pF allowed for Cp. The cell is 13,189 um2, the figure cap_array.area_um2 of `signoff run signoff/sc_integrator.toml`.

## Checks

`signoff run signoff/sc_integrator.toml` holds the cell to DRC, LVS (612 devices and 12 ports) and extraction, and holds the committed netlist views/netlist/cap_array.spice equal to the one just built. dalgrid.checks.dummy_ring checks that the array has a complete ring of dummies with both plates on one net. The fault dummy_ring_removed draws the array without its ring in a copy, and that check must fail there. tests/test_cap_array_views.py reads each unit's plates back from the GDS and compares them with the netlist.
