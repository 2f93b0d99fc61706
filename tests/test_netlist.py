import pytest

from dalgrid.netlist import Subckt


def test_ports_in_given_order_and_source_named():
    circuit = Subckt("pair", ["TOP", "BOT", "VCM"], source="blocks/x.py")
    circuit.add("C1", ["TOP", "BOT"], "cap_cmim", w="2.6u", l="2.6u")
    lines = circuit.text().splitlines()
    assert lines[1] == "* written by blocks/x.py through dalgrid.netlist; do not edit"
    assert lines[2] == ".subckt pair TOP BOT VCM"
    assert lines[3] == "XC1 TOP BOT cap_cmim w=2.6u l=2.6u"
    assert lines[-1] == ".ends pair"


def test_multiplier_refused_on_own_subcircuit():
    circuit = Subckt("top", ["A"])
    with pytest.raises(ValueError, match="repeat the instance"):
        circuit.add("X1", ["A"], "unit_cell", m=2)
    circuit.add("X2", ["A", "A"], "cap_cmim", m=1)


def test_duplicates_refused():
    with pytest.raises(ValueError, match="twice"):
        Subckt("top", ["A", "A"])
    circuit = Subckt("top", ["A"])
    circuit.add("X1", ["A", "A"], "cap_cmim")
    with pytest.raises(ValueError, match="added twice"):
        circuit.add("X1", ["A", "A"], "cap_cmim")
