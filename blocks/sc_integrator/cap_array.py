"""The integrator's unit-MIM array: C1 as eight binary-weighted bits on CTOP, and C2 on SUM."""

from dalgrid.primitives import caparray
from dalgrid.primitives.caparray import CapArray

CELL = "cap_array"
UNIT_UM = 2.6
ROWS, COLS = 16, 32
RING = 1

# top-plate nets of the columns, from the centre out. Wherever a C1 column meets a C2 column,
# CTOP couples to C2's bottom plates (OUT) and adds to C2 in phase 2. Alternate columns put
# 16 fF there, 0.57 % of C2. In runs, each net's own boundaries add about as much to it as
# CTOP adds to C2, and the runs keep the mean squared distance from the centre equal for both.
COLUMN_ORDER = ["CTOP"] * 3 + ["SUM"] * 6 + ["CTOP"] * 5 + ["SUM"] * 2


def array():
    groups = {f"b{bit}": (2 ** bit, "CTOP", f"B{bit}") for bit in range(8)}
    groups["c2"] = (256, "SUM", "OUT")
    return CapArray(groups, unit_um=UNIT_UM, rows=ROWS, cols=COLS, ring=RING, column_order=COLUMN_ORDER)


def netlist(source):
    return array().subckt(CELL, source)


def layout(tech):
    return caparray.draw(array(), tech, CELL)
