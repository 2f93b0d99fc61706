import pytest

from blocks.sc_integrator import switch_pairs
from blocks.sc_integrator import switch_table as table

WIDE = table.Switch("wide", 2000, 2, 130)
NARROW = table.Switch("narrow", 1000, 1, 130)
LEVELS = [round(table.SWEEP_START + index * table.SWEEP_STEP, 6) for index in range(table.SWEEP_POINTS)]


def write_columns(path, names, rows):
    lines = [" ".join(["v-sweep", *names])]
    lines += [" ".join(f"{value:.9e}" if isinstance(value, float) else value for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")
    return path


def sweep_files(folder, conductances, offset=0.0):
    """plus.txt and minus.txt for WIDE and NARROW, each with its own conductance at every level."""
    names = [f"i(vsw{switch.node})" for switch in (WIDE, NARROW)]
    half = table.DIFFERENCE / 2
    plus = [[level] + [offset + g(level) * half for g in conductances] for level in LEVELS]
    minus = [[level] + [offset - g(level) * half for g in conductances] for level in LEVELS]
    return write_columns(folder / "plus.txt", names, plus), write_columns(folder / "minus.txt", names, minus)


def hand_results():
    """Results of the whole study built by hand: Ron = 1 kOhm / W at every level, with a peak at 0.57 V."""
    results = {}
    for condition in table.CONDITIONS:
        found = {}
        for switch in table.switches():
            ron = 1e3 / switch.width_um
            sweep = {round(level, 4): ron * (2 if abs(level - 0.57) < 1e-9 else 1) for level in LEVELS}
            found[switch.name] = {"levels": {level: sweep[round(level, 4)] for level in table.LEVELS}, "sweep": sweep}
        results[condition] = found
    msb = results["crossing"]["bit 7"]["levels"]
    results["transient"] = {level: msb[level] * table.MSB_LOAD for level in table.TRANSIENT_LEVELS}
    parts = {"top NMOS": -0.1e-9, "top PMOS": 2e-9, "reset NMOS": 0.0, "reset PMOS": 0.3e-9}
    results["leakage"] = {level: dict(parts, total=sum(parts.values())) for level in table.OUT_LEVELS}
    return results


# Ron arithmetic by hand

def test_resistance_by_hand():
    # 1 mV across, 1 uA through: 1 kOhm
    assert table.resistance(0.5e-6, -0.5e-6) == pytest.approx(1000.0)


def test_resistance_cancels_a_leakage_offset():
    # 2.5 uA per mV (400 Ohm), with 3 nA of junction leakage in both runs
    assert table.resistance(1.25e-6 + 3e-9, -1.25e-6 + 3e-9) == pytest.approx(400.0)


@pytest.mark.parametrize("plus, minus", [(1e-6, 1e-6), (-1e-6, 1e-6), (float("nan"), 0.0)])
def test_resistance_without_positive_conductance_raises(plus, minus):
    with pytest.raises(table.TableError):
        table.resistance(plus, minus)


def test_switch_width_from_the_cells():
    msb = table.msb()
    finger, fingers = switch_pairs.SWITCHES[7]
    assert msb.width_um == pytest.approx(finger * fingers / 1000) == pytest.approx(48.0)
    assert [switch.name for switch in table.switches()][-2:] == ["top", "reset"]


def test_ron_results_from_hand_made_sweeps(tmp_path):
    # WIDE at 1 mS flat, NARROW falling from 1 mS at 0.3 V to 0.4 mS at 0.9 V
    conductances = [lambda level: 1e-3, lambda level: 1e-3 - (level - 0.3) * 1e-3]
    plus, minus = sweep_files(tmp_path, conductances, offset=2e-9)
    results = table.ron_results(tmp_path, plus, minus, [WIDE, NARROW])
    assert results["wide"]["levels"][0.6] == pytest.approx(1000.0)
    assert results["narrow"]["levels"][0.6] == pytest.approx(1 / 0.7e-3)
    assert table.worst(results["narrow"]["sweep"]) == (0.9, pytest.approx(2500.0))


# ngspice output that must raise

@pytest.mark.parametrize("word", ["garbled", "nan", "inf", "1.0e-6x"])
def test_garbled_sweep_value_raises(tmp_path, word):
    plus, minus = sweep_files(tmp_path, [lambda level: 1e-3, lambda level: 1e-3])
    lines = plus.read_text().splitlines()
    words = lines[300].split()
    lines[300] = " ".join(words[:2] + [word])
    plus.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError):
        table.ron_results(tmp_path, plus, minus, [WIDE, NARROW])


def test_missing_sweep_value_raises(tmp_path):
    plus, minus = sweep_files(tmp_path, [lambda level: 1e-3, lambda level: 1e-3])
    lines = minus.read_text().splitlines()
    lines[5] = " ".join(lines[5].split()[:2])
    minus.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match="columns"):
        table.ron_results(tmp_path, plus, minus, [WIDE, NARROW])


def test_missing_sweep_point_raises(tmp_path):
    plus, minus = sweep_files(tmp_path, [lambda level: 1e-3, lambda level: 1e-3])
    plus.write_text("\n".join(plus.read_text().splitlines()[:-1]) + "\n")
    with pytest.raises(table.TableError, match="points"):
        table.ron_results(tmp_path, plus, minus, [WIDE, NARROW])


def test_sweeps_on_other_levels_raise(tmp_path):
    plus, minus = sweep_files(tmp_path, [lambda level: 1e-3, lambda level: 1e-3])
    lines = minus.read_text().splitlines()
    words = lines[10].split()
    lines[10] = " ".join([f"{float(words[0]) + 1e-4:.9e}"] + words[1:])
    minus.write_text("\n".join(lines) + "\n")
    with pytest.raises(table.TableError, match="levels"):
        table.ron_results(tmp_path, plus, minus, [WIDE, NARROW])


def test_wrong_header_raises(tmp_path):
    path = write_columns(tmp_path / "leakage.txt", ["i(vother)"], [[0.3, 1e-9], [0.9, 1e-9]])
    with pytest.raises(table.TableError, match="header"):
        table.read_columns(path, ["i(vsum)"], 2)


def test_empty_or_missing_file_raises(tmp_path):
    (tmp_path / "empty.txt").write_text("")
    with pytest.raises(table.TableError, match="empty"):
        table.read_columns(tmp_path / "empty.txt", ["i(vsum)"], 2)
    with pytest.raises(table.TableError, match="wrote no"):
        table.read_columns(tmp_path / "absent.txt", ["i(vsum)"], 2)
    with pytest.raises(table.TableError, match="wrote no"):
        table.read_values(tmp_path / "absent.txt", ["cross0"])


def test_table_level_off_the_grid_raises():
    with pytest.raises(table.TableError, match="0.575"):
        table.at_level([0.57, 0.58], [1.0, 2.0], 0.575)


def test_printed_values_by_name(tmp_path):
    path = tmp_path / "transient.txt"
    path.write_text("cross0 = 4.906737e-09\ncross1 = 3.385346e-09\n")
    assert table.read_values(path, ["cross0", "cross1"]) == {"cross0": 4.906737e-09, "cross1": 3.385346e-09}


@pytest.mark.parametrize("text", ["cross0 = failed\ncross1 = 3e-9\n", "cross0 = nan\ncross1 = 3e-9\n",
                                  "cross1 = 3e-9\n", "cross0 4e-9\ncross1 = 3e-9\n"])
def test_garbled_or_missing_printed_value_raises(tmp_path, text):
    path = tmp_path / "transient.txt"
    path.write_text(text)
    with pytest.raises(table.TableError):
        table.read_values(path, ["cross0", "cross1"])


# worst of unequal values, in both orders

@pytest.mark.parametrize("values", [{0.56: 2900.0, 0.57: 2800.0}, {0.57: 2800.0, 0.56: 2900.0}])
def test_worst_ron_in_both_orders(values):
    assert table.worst(values) == (0.56, 2900.0)


@pytest.mark.parametrize("currents", [{0.3: -3e-9, 0.9: 2e-9}, {0.9: 2e-9, 0.3: -3e-9}])
def test_worst_leakage_by_magnitude_in_both_orders(currents):
    assert table.worst_leakage(currents) == (0.3, -3e-9)


def test_worst_of_nothing_raises():
    with pytest.raises(table.TableError):
        table.worst({})
    with pytest.raises(table.TableError):
        table.worst_leakage({})


# drift and time constant by hand

def test_drift_by_hand():
    # 1 nA for 250 ns onto 256 x 10.56 fF = 2.70336 pF
    assert table.drift(1e-9) == pytest.approx(-92.478e-6, rel=1e-4)


def test_time_constant_from_the_step():
    assert table.time_constant(4.0005e-9) == pytest.approx(3e-9)
    with pytest.raises(table.TableError):
        table.time_constant(0.9e-9)


# limits

@pytest.mark.parametrize("ron, failed", [(2199.0, False), (2201.0, True)])
def test_msb_budget_just_either_side(ron, failed):
    results = hand_results()
    results["crossing"]["bit 7"]["sweep"][0.566] = ron
    found = table.failures(results)
    assert bool([line for line in found if "budget" in line]) is failed


@pytest.mark.parametrize("error, failed", [(0.099, False), (0.101, True), (-0.099, False), (-0.101, True)])
def test_transient_agreement_just_either_side(error, failed):
    results = hand_results()
    for level in table.TRANSIENT_LEVELS:
        results["transient"][level] *= 1 + error
    assert bool(table.failures(results)) is failed


@pytest.mark.parametrize("share, raises", [(0.0099, False), (0.0101, True), (-0.0099, False), (-0.0101, True)])
def test_leakage_parts_must_add_up(tmp_path, share, raises):
    # the parts are off the netlist's 2.2 nA by share
    total = 2.2e-9
    parts = [-0.1e-9, 2e-9 + share * total, 0.0, 0.3e-9]
    names = ["i(vsum)"] + [f"i(v{table.part_node(part)})" for part in table.PARTS]
    path = write_columns(tmp_path / "leakage.txt", names, [[level, total, *parts] for level in table.OUT_LEVELS])
    if raises:
        with pytest.raises(table.TableError, match="parts"):
            table.leakage_results(path)
    else:
        assert table.leakage_results(path)[0.9]["total"] == pytest.approx(total)


# written table

def test_report_from_hand_results(tmp_path):
    out = tmp_path / "switches.md"
    table.report(out, "COMMAND", hand_results())
    text = out.read_text()
    assert text.splitlines()[0].startswith("Generated by `make switch-table` (`COMMAND`)")

    # bit 7 is 48 um, so 1/48 kOhm and 2/48 kOhm at the peak
    row = next(line for line in text.splitlines() if line.startswith("| bit 7 | 48 |"))
    assert row.split(" | ")[3:8] == ["0.02", "0.04", "0.02", "0.02", "0.04 at 0.57"]
    assert "2.200 nA with OUT at 0.3 V" in text
    assert "budget is met" in text


def test_report_with_a_missing_level_raises(tmp_path):
    results = hand_results()
    del results["ss_hot"]["reset"]["levels"][0.9]
    with pytest.raises(KeyError):
        table.report(tmp_path / "switches.md", "COMMAND", results)
    assert not (tmp_path / "switches.md").exists()


# ngspice runs

def test_msb_ron_against_transient(tmp_path):
    msb = table.msb()
    ron = table.simulate_ron("crossing", tmp_path / "ron", [msb])[msb.name]
    tau = table.simulate_transient(tmp_path / "transient", msb, (0.6,))[0.6]
    assert tau / table.MSB_LOAD == pytest.approx(ron["levels"][0.6], rel=table.AGREEMENT)

    # at ss_hot the same gate is several times stronger at mid-rail
    hot = table.simulate_ron("ss_hot", tmp_path / "hot", [msb])[msb.name]
    assert hot["levels"][0.6] < ron["levels"][0.6] / 3


def test_kit_missing_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path / "nokit"))
    with pytest.raises(table.TableError, match="spiceinit"):
        table.simulate_ron("crossing", tmp_path / "ron", [NARROW])


def test_ngspice_missing_raises(tmp_path, monkeypatch):
    monkeypatch.setenv("PATH", str(tmp_path))
    with pytest.raises(table.TableError, match="ngspice"):
        table.simulate_leakage(tmp_path / "leakage")
