"""Net capacitance from a small netlist whose values are summed by hand."""

from pathlib import Path

import pytest

from dalgrid import netcap

CASE = Path(__file__).parent / "cases" / "netcap" / "small.spice"
RAILS = set(netcap.RAILS)


def femto(figures):
    total, to_rails, largest, other = figures
    return round(total * 1e15, 6), round(to_rails * 1e15, 6), round(largest * 1e15, 6), other


@pytest.mark.parametrize("text,expected", [
    ("1.2f", 1.2e-15), ("3e-15", 3e-15), ("0.5p", 0.5e-12), ("0.5pF", 0.5e-12),
    ("1F", 1e-15), ("300a", 3e-16), ("1m", 1e-3), ("2meg", 2e6), (".5", 0.5)])
def test_spice_numbers(text, expected):
    assert netcap.value(text) == pytest.approx(expected)


def test_largest_coupling_first_in_file():
    # b 1 fF, c 0.5 + 0.25 fF, rails 2 + 1 + 0.5 fF, and a to itself adds nothing
    assert femto(netcap.Netlist(CASE).figures("a", RAILS)) == (5.25, 3.5, 1.0, "b")


def test_largest_coupling_last_in_file():
    # e 0.2 fF, f 0.3 fF, VSS 0.1 fF, then x1_n 0.4 fF on a continuation line
    assert femto(netcap.Netlist(CASE).figures("d", RAILS)) == (1.0, 0.1, 0.4, "x1_n")


def test_case_folded():
    netlist = netcap.Netlist(CASE)
    assert femto(netlist.figures("A", RAILS)) == (5.25, 3.5, 1.0, "b")
    assert femto(netlist.figures("X1_N", RAILS)) == (0.4, 0.0, 0.4, "d")


def test_further_ground_net():
    assert femto(netcap.Netlist(CASE).figures("d", RAILS | {"e"})) == (1.0, 0.3, 0.4, "x1_n")


def test_device_only_net_has_no_capacitance():
    assert femto(netcap.Netlist(CASE).figures("q", RAILS)) == (0.0, 0.0, 0.0, None)


def test_table(capsys):
    assert netcap.main([str(CASE), "a", "d", "--ground", "e"]) == 0
    out = capsys.readouterr().out.splitlines()
    assert out[1].split() == ["a", "5.250", "3.500", "1.000", "b"]
    assert out[2].split() == ["d", "1.000", "0.300", "0.400", "x1_n"]


@pytest.mark.parametrize("net", ["nowhere", "x1", "inv", "sg13_lv_nmos"])
def test_missing_net_fails(capsys, net):
    assert netcap.main([str(CASE), "a", net]) == 2
    assert f"net {net} is in no C or device line" in capsys.readouterr().err


def test_missing_net_names_a_similar_one(capsys):
    assert netcap.main([str(CASE), "x1/n"]) == 2
    assert "similar: x1_n" in capsys.readouterr().err


@pytest.mark.parametrize("line", ["Cw12 a b 1.2.3f", "Cw12 a b", "Cw12 a b lots"])
def test_garbled_value_fails(tmp_path, capsys, line):
    netlist = tmp_path / "garbled.spice"
    netlist.write_text(CASE.read_text().replace(".ends", f"{line}\n.ends"))
    assert netcap.main([str(netlist), "a"]) == 2
    assert f"{netlist}:18:" in capsys.readouterr().err


def test_unreadable_file_fails(tmp_path, capsys):
    assert netcap.main([str(tmp_path / "absent.spice"), "a"]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_pair_sums_both_spellings_and_either_order(capsys):
    # a to c is 0.5 fF plus 0.25 fF written as C
    assert netcap.main([str(CASE), "a", "--pair", "a,c", "--pair", "C,A", "--pair", "a,d"]) == 0
    out = capsys.readouterr().out
    assert "a to c: 0.750 fF" in out and "C to A: 0.750 fF" in out and "a to d: 0.000 fF" in out


@pytest.mark.parametrize("text", ["a", "a,", "a,b,c", "a,A"])
def test_garbled_pair_fails(text):
    with pytest.raises(SystemExit):
        netcap.main([str(CASE), "a", "--pair", text])


def test_pair_with_a_missing_net_fails(capsys):
    assert netcap.main([str(CASE), "a", "--pair", "a,nowhere"]) == 2
    assert "net nowhere" in capsys.readouterr().err
