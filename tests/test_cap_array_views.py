import re
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from blocks.sc_integrator import cap_array
from dalgrid.checks import dummy_ring
from dalgrid.primitives.caparray import Plan

ROOT = Path(__file__).parent.parent
GDS = ROOT / "build/gds/cap_array.gds"
NETLIST = ROOT / "build/netlist/cap_array.spice"
LABELS = {"TopMetal2": (134, 25), "TopMetal1": (126, 25), "Metal4": (50, 25)}


def drawn_units(path):
    """{(row, col): (top-plate label, bottom-plate label)} of every MIM, traced through the metals."""
    layout = db.Layout()
    layout.read(str(path))
    l2n, regions = dummy_ring.connectivity(layout, layout.top_cell(), LABELS)

    plan = Plan(cap_array.array())
    first_x, first_y = plan.centre(0, 0)
    units = {}
    for polygon in regions["MIM"].merged().each():
        centre = polygon.bbox().center()
        row, col = round((centre.y - first_y) / plan.py), round((centre.x - first_x) / plan.px)
        top = l2n.probe_net(regions["MIM"], centre)
        bottom = l2n.probe_net(regions["Metal5"], centre)
        units[row, col] = (top.expanded_name(), bottom.expanded_name())
    return units


def netlisted_units(path):
    units = {}
    for row, col, top, bottom in re.findall(r"^X\w+?_R(\d+)C(\d+) (\S+) (\S+) cap_cmim", path.read_text(), re.M):
        units[int(row), int(col)] = (top, bottom)
    return units


@pytest.fixture(scope="module")
def views():
    for path in (GDS, NETLIST):
        if not path.is_file():
            pytest.fail(f"{path} is missing: run make views first")
    return drawn_units(GDS), netlisted_units(NETLIST)


def test_every_unit_on_its_netlisted_plates(views):
    drawn, netlisted = views
    assert len(netlisted) == 612
    assert drawn.keys() == netlisted.keys()
    wrong = {place: (drawn[place], netlisted[place]) for place in drawn if drawn[place] != netlisted[place]}
    assert not wrong


def test_unit_count_per_group_alike(views):
    drawn, netlisted = views
    counted = Counter(drawn.values())
    assert counted == Counter(netlisted.values())
    assert counted["CTOP", "B7"] == 128 and counted["CTOP", "B0"] == 1
    assert counted["SUM", "OUT"] == 256 and counted["VCM", "VCM"] == 101


def test_c2_never_on_the_switched_top_plate(views):
    drawn, _ = views
    assert {top for top, bottom in drawn.values() if bottom == "OUT"} == {"SUM"}
    assert {bottom for top, bottom in drawn.values() if top == "CTOP"} == {f"B{bit}" for bit in range(8)}
