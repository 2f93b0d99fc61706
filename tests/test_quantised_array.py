import os
import re
import shutil
import subprocess
import sys
from collections import Counter
from pathlib import Path

import klayout.db as db
import pytest

from dalgrid.checks import dummy_ring
from dalgrid.primitives.caparray import CapArray

ROOT = Path(__file__).parent.parent
MODULE = "tests.cases.quantised_array"
LABELS = {"TopMetal2": (134, 25), "TopMetal1": (126, 25), "Metal4": (50, 25)}
EXPECTED = Counter({("SUM", "OUT"): 14, ("SUM", "IN1"): 5, ("SUM", "IN2"): 3, ("SUM", "IN3"): 2, ("VCM", "VCM"): 40})


def drawn_units(path):
    layout = db.Layout()
    layout.read(str(path))
    l2n, regions = dummy_ring.connectivity(layout, layout.top_cell(), LABELS)
    units = Counter()
    for polygon in regions["MIM"].merged().each():
        centre = polygon.bbox().center()
        units[l2n.probe_net(regions["MIM"], centre).expanded_name(),
              l2n.probe_net(regions["Metal5"], centre).expanded_name()] += 1
    return units


def test_array_takes_the_units_of_the_limited_group():
    from tests.cases import quantised_array

    array = quantised_array.array()
    assert str(array.quantised.r) == "2.0"
    assert {name: group.units for name, group in array.groups.items()} == {"ca": 14, "c1": 5, "c2": 3, "c3": 2}


def test_drawn_and_netlisted_units(tmp_path):
    assert shutil.which("klayout"), "klayout is not on the PATH"
    gds, netlist = tmp_path / "quantised_array.gds", tmp_path / "quantised_array.spice"
    environment = dict(os.environ, PDK="ihp-sg13g2",
                       KLAYOUT_PATH=f"{os.environ.get('PDK_ROOT', '/opt/pdk')}/ihp-sg13g2/libs.tech/klayout")
    drawn = subprocess.run(["klayout", "-zz", "-r", str(ROOT / "dalgrid/generate.py"), "-rd", "view=layout",
                            "-rd", f"module={MODULE}", "-rd", f"out={gds}", "-rd", f"pylib={ROOT / 'build/pylib'}"],
                           cwd=ROOT, env=environment, capture_output=True, text=True)
    assert drawn.returncode == 0 and gds.is_file(), drawn.stdout + drawn.stderr
    written = subprocess.run([sys.executable, "-m", "dalgrid.generate", "netlist", MODULE, str(netlist)],
                             cwd=ROOT, capture_output=True, text=True)
    assert written.returncode == 0, written.stderr

    assert drawn_units(gds) == EXPECTED
    assert Counter(re.findall(r"^X\S+ (\S+) (\S+) cap_cmim", netlist.read_text(), re.M)) == EXPECTED


@pytest.mark.parametrize("groups, message", [
    ({"ca": (6.8, "SUM", "OUT")}, "at least one input"),
    ({"ca": (6.8, "SUM", "OUT"), "c1": (2.7, "SUM")}, "group 'c1': give value"),
    ({"ca": (6.8, "SUM", "OUT"), "c1": (0, "SUM", "IN1")}, "capacitor value 0 is not positive"),
])
def test_bad_value_groups_refused(groups, message):
    with pytest.raises(ValueError, match=message):
        CapArray.from_values(groups, ["1.0"], None, rows=4, cols=4)


def test_limit_no_r_meets_refused():
    groups = {"ca": (6.8, "SUM", "OUT"), "c1": (2.7, "SUM", "IN1")}
    with pytest.raises(ValueError, match="no R meets the limit of 5 units"):
        CapArray.from_values(groups, ["1.0", "2.0"], 5, rows=4, cols=4)
