import subprocess
import sys
from pathlib import Path

import pytest

from dalgrid.extract import NetlistError, main, merge, merge_text

CASES = Path(__file__).parent / "cases" / "extract"
NMOS = "sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0"


def netlist(*lines):
    return "\n".join([".subckt probe A B G OUT VDD VSS", *lines, ".ends"]) + "\n"


def instances(text):
    return [line for line in text.splitlines() if line.startswith("X")]


def merged(*lines):
    text, _, _ = merge_text(netlist(*lines))
    return instances(text)


# merging

def test_case_file_merges_each_pair_and_keeps_the_mim_units():
    text, before, after = merge_text((CASES / "fingers.spice").read_text())
    assert (before, after) == (8, 4)
    assert instances(text) == [
        "X0 OUT G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u pre_layout=0 m=2",
        "X1 VSS G OUT VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0 m=2",
        "X4 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=44.2p ps=381u w=2u l=1u pre_layout=0 m=2",
        "X6 OUT G VDD VDD sg13_lv_pmos ad=1.71p pd=9.38u as=1.71p ps=9.38u w=9u l=0.5u pre_layout=0 m=2",
        "X8 A B cap_cmim l=2.6u w=2.6u",
        "X9 A B cap_cmim l=2.6u w=2.6u",
    ]
    assert "Cw0 A VSS 1.2e-15" in text and "Cw1 OUT VSS 2.5e-15" in text


def test_drain_and_source_swapped_merge():
    assert merged(f"X0 OUT G VSS VSS {NMOS}", f"X1 VSS G OUT VSS {NMOS}") == [f"X0 OUT G VSS VSS {NMOS} m=2"]


def test_swapped_ends_carry_their_areas_with_them():
    first = "X0 OUT G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u"
    same_ends = "X1 VSS G OUT VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.38p ps=2.38u w=2u l=1u"
    areas_not_swapped = "X2 VSS G OUT VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.68p ps=4.68u w=2u l=1u"
    assert len(merged(first, same_ends)) == 1
    assert len(merged(first, areas_not_swapped)) == 2


def test_atto_is_a_scale_and_not_a_unit():
    atto = "X1 OUT G VSS VSS sg13_lv_nmos ad=380000a pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0"
    unit = "X2 OUT G VSS VSS sg13_lv_nmos ad=380000 pd=2.38u as=0.38p ps=2.38u w=2u l=1u pre_layout=0"
    assert len(merged(f"X0 OUT G VSS VSS {NMOS}", atto)) == 1
    assert len(merged(f"X0 OUT G VSS VSS {NMOS}", unit)) == 2


def test_numbers_are_compared_by_value():
    other = "X1 OUT G VSS VSS sg13_lv_nmos ad=3.8e-13 pd=2.380u as=0.38p ps=2.38e-6 w=2e-6 l=1u pre_layout=0"
    assert len(merged(f"X0 OUT G VSS VSS {NMOS}", other)) == 1


@pytest.mark.parametrize("change", [("w=2u", "w=2.1u"), ("l=1u", "l=1.01u"), ("ad=0.38p", "ad=0.39p"),
                                    ("pd=2.38u", "pd=2.4u"), ("as=0.38p", "as=0.4p"), ("ps=2.38u", "ps=2.5u"),
                                    ("pre_layout=0", "pre_layout=1")])
def test_fingers_that_differ_in_one_size_do_not_merge(change):
    assert len(merged(f"X0 OUT G VSS VSS {NMOS}", f"X1 OUT G VSS VSS {NMOS.replace(*change)}")) == 2


def test_fingers_on_another_bulk_gate_or_model_do_not_merge():
    assert len(merged(f"X0 OUT G VSS VSS {NMOS}", f"X1 OUT G VSS VDD {NMOS}")) == 2
    assert len(merged(f"X0 OUT G VSS VSS {NMOS}", f"X1 OUT A VSS VSS {NMOS}")) == 2
    pmos = NMOS.replace("sg13_lv_nmos", "sg13_lv_pmos")
    assert len(merged(f"X0 OUT G VSS VSS {NMOS}", f"X1 OUT G VSS VSS {pmos}")) == 2


def test_devices_in_series_do_not_merge():
    assert len(merged(f"X0 OUT G A VSS {NMOS}", f"X1 A G VSS VSS {NMOS}")) == 2


def test_shorted_dummy_merges_only_with_its_twin():
    dummy = "X0 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=44.2p ps=381u w=2u l=1u"
    twin = "X1 VSS VSS VSS VSS sg13_lv_nmos ad=44.2p pd=381u as=0.68p ps=4.68u w=2u l=1u"
    inner = "X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u"
    finger = "X3 OUT VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=44.2p ps=381u w=2u l=1u"
    result = merged(dummy, inner, finger, twin)
    assert result == [dummy + " m=2", inner, finger]


def test_existing_multipliers_add_up():
    assert merged(f"X0 OUT G VSS VSS {NMOS} m=3", f"X1 OUT G VSS VSS {NMOS}") == [f"X0 OUT G VSS VSS {NMOS} m=4"]


def test_fingers_of_different_subcircuits_do_not_merge():
    text = netlist(f"X0 OUT G VSS VSS {NMOS}") + netlist(f"X0 OUT G VSS VSS {NMOS}")
    _, before, after = merge_text(text)
    assert (before, after) == (2, 2)


def test_continuation_lines_are_read():
    result = merged(f"X0 OUT G VSS VSS {NMOS}", "X1 VSS G OUT VSS sg13_lv_nmos ad=0.38p pd=2.38u", "+ as=0.38p ps=2.38u w=2u l=1u pre_layout=0")
    assert result == [f"X0 OUT G VSS VSS {NMOS} m=2"]


def test_merged_twice_equals_merged_once():
    once, _, _ = merge_text((CASES / "fingers.spice").read_text())
    twice, before, after = merge_text(once)
    assert twice == once
    assert before == after == 4


def test_nothing_to_merge_leaves_the_text_as_it_was():
    text = netlist(f"X0 OUT G VSS VSS {NMOS}", "X1 A B cap_cmim l=2.6u w=2.6u", "Cw0 A VSS 1.2e-15")
    assert merge_text(text)[0] == text


# garbled input

@pytest.mark.parametrize("line", [
    "X0 OUT G VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u",
    "X0 OUT G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u",
    "X0 OUT G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=abc ps=2.38u w=2u l=1u",
    "X0 OUT G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u m=0",
    "X0 OUT G VSS VSS sg13_lv_nmos ad=0.38p pd=2.38u as=0.38p ps=2.38u w=2u l=1u stray",
    "X0 OUT G VSS VSS sg13_lv_nmos ad= pd=2.38u as=0.38p ps=2.38u w=2u l=1u",
    "X0 sg13_lv_nmos w=2u",
    "Cw0 A VSS",
    "Cw0 A VSS 1.2e-15x=",
])
def test_garbled_line_fails(line):
    with pytest.raises(NetlistError):
        merge_text(netlist(line))


@pytest.mark.parametrize("text", [".subckt probe A\nX0 A B cap_cmim l=2.6u w=2.6u\n", ".ends\n",
                                  "+ w=2u\n", ".subckt a A\n.subckt b B\n.ends\n.ends\n"])
def test_unbalanced_subcircuits_fail(text):
    with pytest.raises(NetlistError):
        merge_text(text)


def test_command_line_writes_the_merged_netlist(tmp_path, capsys):
    target = tmp_path / "merged.spice"
    assert main([str(CASES / "fingers.spice"), str(target)]) == 0
    assert "8 transistor instances into 4" in capsys.readouterr().out
    assert merge_text((CASES / "fingers.spice").read_text())[0] == target.read_text()


def test_command_line_fails_on_a_garbled_line(tmp_path, capsys):
    source = tmp_path / "garbled.spice"
    source.write_text(netlist("X0 OUT G VSS sg13_lv_nmos w=2u l=1u"))
    assert main([str(source), str(tmp_path / "out.spice")]) == 2
    error = capsys.readouterr().err
    assert "garbled.spice:2" in error and "4 nets" in error
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("kind", ["missing", "binary", "folder"])
def test_unreadable_file_fails_with_status_2(tmp_path, kind):
    source = tmp_path / "netlist.spice"
    if kind == "binary":
        source.write_bytes(b"\xff\xfe\x00 not a netlist")
    elif kind == "folder":
        source.mkdir()
    result = subprocess.run([sys.executable, "-m", "dalgrid.extract", str(source), str(tmp_path / "out.spice")],
                            capture_output=True, text=True)
    assert result.returncode == 2
    assert "cannot read" in result.stderr
    assert not (tmp_path / "out.spice").exists()


def test_merge_returns_the_counts(tmp_path):
    assert merge(CASES / "fingers.spice", tmp_path / "merged.spice") == (8, 4)
