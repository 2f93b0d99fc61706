"""The worked group of A Discrete Optimization Method of Switched Capacitor Filters (section 2.4) as an array,
with a unit limit of 34 that excludes the least E(R) at R = 3.0."""

from dalgrid.primitives import caparray
from dalgrid.primitives.caparray import CapArray

CELL = "quantised_array"
GROUP = {"ca": (6.8, "SUM", "OUT"), "c1": (2.7, "SUM", "IN1"), "c2": (1.4, "SUM", "IN2"), "c3": (1.0, "SUM", "IN3")}
R_VALUES = ["1.0", "1.5", "2.0", "2.5", "3.0", "3.5", "4.0", "4.5", "5.0"]
LIMIT = 34


def array():
    return CapArray.from_values(GROUP, R_VALUES, LIMIT, unit_um=2.6, rows=6, cols=6, ring=1)


def netlist(source):
    return array().subckt(CELL, source)


def layout(tech):
    return caparray.draw(array(), tech, CELL)
