"""dalgrid.kpex: the klayout-pex netlist wrapped with the schematic's ports and the kit's subcircuits."""

from pathlib import Path

import pytest

from dalgrid import kpex, ngspice

CASES = Path(__file__).parent / "cases" / "kpex"
EXTRACTED = CASES / "small_k25d_pex_netlist.spice"
SCHEMATIC = CASES / "small_schematic.spice"
PORTS = ["B6", "B7", "CTOP", "VIN", "PHI", "VDD", "VSS"]


def wrapped(extracted=None, schematic=None):
    text, _ = kpex.wrap_text(EXTRACTED.read_text() if extracted is None else extracted,
                             SCHEMATIC.read_text() if schematic is None else schematic)
    return text.splitlines()


def run(tmp_path, capsys, extracted, schematic=SCHEMATIC):
    status = kpex.main(["wrap", str(extracted), str(schematic), str(tmp_path / "out.spice")])
    return status, capsys.readouterr().err


# flat copy

def test_flatten_keeps_shapes_and_labels(tmp_path, capsys):
    import klayout.db as db
    layout = db.Layout()
    unit, top = layout.create_cell("unit"), layout.create_cell("top")
    metal = layout.layer(8, 0)
    unit.shapes(metal).insert(db.Box(0, 0, 1000, 1000))
    unit.shapes(layout.layer(8, 25)).insert(db.Text("B7", 500, 500))
    for x in (0, 2000, 4000):
        top.insert(db.CellInstArray(unit.cell_index(), db.Trans(x, 0)))
    layout.write(str(tmp_path / "top.gds"))

    assert kpex.main(["flatten", str(tmp_path / "top.gds"), str(tmp_path / "flat.gds")]) == 0
    assert "top, 6 shapes" in capsys.readouterr().out
    flat = db.Layout()
    flat.read(str(tmp_path / "flat.gds"))
    assert [cell.name for cell in flat.each_cell()] == ["top"]
    assert flat.top_cell().shapes(flat.layer(8, 0)).size() == 3

    assert kpex.main(["flatten", str(tmp_path / "absent.gds"), str(tmp_path / "out.gds")]) == 2
    assert "no such file" in capsys.readouterr().err


# wrapped netlist

def test_schematic_ports_in_schematic_order():
    subckt = [line for line in wrapped() if line.startswith(".subckt")]
    assert subckt == [".subckt small " + " ".join(PORTS)]


def test_extra_port_made_internal():
    lines = wrapped()
    assert "N" not in lines[2].split()
    assert "XM1 N PHI VSS VSS sg13_lv_nmos w=1e-06 l=1.3e-07 ad=1.9e-13 as=3.4e-13 pd=1.38e-06 ps=2.68e-06" in lines
    assert "Cext_1 N PHI 0.152331f" in lines


def test_mim_units_as_kit_subcircuit():
    lines = wrapped()
    units = [line for line in lines if "cap_cmim" in line]
    assert units == ["XC5 CTOP B6 cap_cmim l=2.6e-06 w=2.6e-06",
                     "XC6 CTOP B7 cap_cmim l=2.6e-06 w=2.6e-06",
                     "XC7 CTOP B7 cap_cmim l=2.6e-06 w=2.6e-06"]
    assert not [line for line in lines if line.startswith("C") and "cap_cmim" in line]


def test_mim_with_m_written_unit_by_unit():
    text = EXTRACTED.read_text().replace("X$7 CTOP B7 cap_cmim w=2.6e-06 l=2.6e-06 m=1",
                                         "X$7 CTOP B7 cap_cmim w=2.6e-06 l=2.6e-06 m=2")
    units = [line.split()[0] for line in wrapped(text) if "cap_cmim" in line]
    assert units == ["XC5", "XC6", "XC7_1", "XC7_2"]


def test_resistor_and_unnamed_nets():
    lines = wrapped()
    assert "XR4 kpex_5 N VSS rppd w=5e-07 l=1.95e-05 ps=0 b=0 m=1" in lines
    assert not [line for line in lines if "$" in line]


def test_cli_counts(tmp_path, capsys):
    assert kpex.main(["wrap", str(EXTRACTED), str(SCHEMATIC), str(tmp_path / "out.spice")]) == 0
    assert "2 nmos, 1 pmos, 3 cap_cmim, 1 rppd, 5 C, 1 internal" in capsys.readouterr().out
    assert (tmp_path / "out.spice").read_text().splitlines() == wrapped()


# failures, each with status 2

def test_missing_schematic_port_fails(tmp_path, capsys):
    schematic = tmp_path / "schematic.spice"
    schematic.write_text(SCHEMATIC.read_text().replace("PHI VDD VSS", "PHI VDD VSS IBIAS"))
    status, error = run(tmp_path, capsys, EXTRACTED, schematic)
    assert status == 2
    assert "no port IBIAS of the schematic small" in error
    assert not (tmp_path / "out.spice").exists()


@pytest.mark.parametrize("line, message", [
    ("X$8 N PHI VSS VSS sg13_hv_nmos w=1e-06 l=4.5e-07", "unknown device"),
    ("D$9 N VSS dantenna", "unknown device"),
    ("R$10 N VIN 12.5", "unknown device"),
    ("X$11 CTOP B7 cap_cmim w=2.6e-06", "no l"),
    ("X$12 N PHI VSS sg13_lv_nmos w=1e-06 l=1.3e-07 as=0 ad=0 ps=0 pd=0", "takes 4 nets"),
    ("Cext_6 N VSS 1q", "cannot read the capacitor"),
])
def test_unknown_device_fails(tmp_path, capsys, line, message):
    extracted = tmp_path / "extracted.spice"
    extracted.write_text(EXTRACTED.read_text().replace(".ENDS small", line + "\n.ENDS small"))
    status, error = run(tmp_path, capsys, extracted)
    assert status == 2
    assert message in error


@pytest.mark.parametrize("which", ["extracted", "schematic"])
def test_unreadable_file_fails(tmp_path, capsys, which):
    broken = tmp_path / "broken.spice"
    broken.write_bytes(b"\xff\xfe.subckt small\n")
    files = {"extracted": EXTRACTED, "schematic": SCHEMATIC, which: broken}
    status, error = run(tmp_path, capsys, files["extracted"], files["schematic"])
    assert status == 2
    assert f"cannot read {broken}" in error

    files[which] = tmp_path / "absent.spice"
    status, error = run(tmp_path, capsys, files["extracted"], files["schematic"])
    assert status == 2
    assert "cannot read" in error and "absent.spice" in error


# MIM mismatch from the kit's corner library, drawn per unit

def b7_farads(folder, seed):
    """B7's capacitance to CTOP at 1 MHz, with CTOP, B6 and the supplies held."""
    deck = "\n".join([
        f"* B7 group of the wrapped netlist at seed {seed}",
        ".lib cornerMOSlv.lib mos_tt",
        ".lib cornerRES.lib res_typ",
        ".lib cornerCAP.lib cap_typ_mismatch",
        f".option seed={seed}",
        ".include small.spice",
        "xdut b6 b7 ctop vin phi vdd 0 small",
        "vb6 b6 0 0", "vb7 b7 0 dc 0 ac 1", "vctop ctop 0 0",
        "vvin vin 0 0.6", "vphi phi 0 0", "vvdd vdd 0 1.2",
        ".control", "ac lin 1 1meg 1meg",
        "let farads = mag(i(vctop)) / (2 * pi * 1e6)",
        "print farads > farads.txt", ".endc", ".end", ""])
    folder.mkdir()
    (folder / "small.spice").write_text("\n".join(wrapped()) + "\n")
    ngspice.run(folder, deck, "run.sp")
    return ngspice.read_values(folder / "farads.txt", ["farads"])["farads"]


def test_mim_mismatch_follows_the_seed(tmp_path, monkeypatch):
    monkeypatch.setenv("OMP_NUM_THREADS", "1")
    first = b7_farads(tmp_path / "seed_1", 1) * 1e15
    again = b7_farads(tmp_path / "seed_1_again", 1) * 1e15
    other = b7_farads(tmp_path / "seed_2", 2) * 1e15

    # two 2.6 um units of 10.556 fF each and 1.07 fF of wiring, the unit's sigma 1 % / 2.6
    nominal = 2 * (1.5 * 2.6 * 2.6 + 0.04 * 4 * 2.6) + 1.07352
    assert first == pytest.approx(nominal, rel=0.01)
    assert other == pytest.approx(nominal, rel=0.01)
    assert again == first
    assert other != first
