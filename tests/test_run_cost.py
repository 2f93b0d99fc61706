"""Core time of a signoff folder, from step logs written here with set mtimes."""

import os

import pytest

from blocks.sc_integrator import run_cost

EPOCH = 1_700_000_000


def step(folder, path, start, seconds):
    log = folder / path
    log.parent.mkdir(parents=True, exist_ok=True)
    command = log.with_name(log.name + ".cmd")
    command.write_text("ngspice -b run.cir\n")
    log.write_text("done\n")
    os.utime(command, (EPOCH + start, EPOCH + start))
    os.utime(log, (EPOCH + start + seconds, EPOCH + start + seconds))


def by_name(figures):
    return {group.name: group for group in figures["groups"]}


@pytest.fixture
def run(tmp_path):
    folder = tmp_path / "sc_integrator"
    # two spec steps at once from 0 s, the last ending at 150 s
    step(folder, "spec/settle/tt/run.log", 0, 120)
    step(folder, "spec/settle/tt/post.log", 120, 30)
    step(folder, "spec/coef_bits/tt_sample_1/run.log", 0, 60)
    step(folder, "spec/coef_bits/tt_sample_1/post.log", 60, 6)
    step(folder, "faults/clean-10f77f76.log", 200, 45)
    step(folder, "faults/comp_cap_opened/patch.log", 300, 1)
    step(folder, "faults/comp_cap_opened/build.log", 301, 5)
    step(folder, "faults/comp_cap_opened/run.log", 306, 600)
    step(folder, "faults/comp_cap_opened/run/spec/settle/tt/run.log", 310, 500)
    step(folder, "faults/comp_cap_opened/run/spec/settle/ss_hot/run.log", 310, 550)
    step(folder, "faults/guard_ring_removed/command.log", 300, 30)
    step(folder, "cells/ota/extract.log", 1000, 20)
    step(folder, "cells/ota/given/netgen.log", 1020, 10)
    step(folder, "drc/front.log", 1100, 90)
    (folder / "netlists").mkdir()
    return folder


def test_groups_and_sums(run):
    figures = run_cost.cost(run)
    groups = by_name(figures)
    assert [name for name in groups] == [
        "spec/coef_bits", "spec/settle", "faults clean", "faults/comp_cap_opened",
        "faults/guard_ring_removed", "cells", "drc"]
    assert (groups["spec/settle"].steps, groups["spec/settle"].seconds) == (2, pytest.approx(150))
    assert (groups["cells"].steps, groups["cells"].seconds) == (2, pytest.approx(30))
    assert figures["spec_seconds"] == pytest.approx(216)
    assert figures["spec_span"] == pytest.approx(150)
    assert figures["seconds"] == pytest.approx(216 + 45 + 1056 + 30 + 30 + 90)


def test_fault_run_counted_by_its_inner_steps(run):
    fault = by_name(run_cost.cost(run))["faults/comp_cap_opened"]
    assert (fault.steps, fault.seconds) == (4, pytest.approx(1056))
    assert fault.longest.path == "faults/comp_cap_opened/run/spec/settle/ss_hot/run.log"


def test_nested_steps_without_spanning_log_still_count(tmp_path):
    step(tmp_path, "faults/odd/patch.log", 0, 1)
    step(tmp_path, "faults/odd/sub/run.log", 1, 40)
    fault = by_name(run_cost.cost(tmp_path))["faults/odd"]
    assert (fault.steps, fault.seconds) == (2, pytest.approx(41))


@pytest.mark.parametrize("typical,slow", [(10, 20), (20, 10)])
def test_longest_step_in_both_orders(tmp_path, typical, slow):
    step(tmp_path, "spec/range/ss_hot/run.log", 0, slow)
    step(tmp_path, "spec/range/tt/run.log", 0, typical)
    longest = by_name(run_cost.cost(tmp_path))["spec/range"].longest
    expected = "spec/range/ss_hot/run.log" if slow > typical else "spec/range/tt/run.log"
    assert (longest.path, longest.seconds) == (expected, pytest.approx(20))


def test_table(run, capsys):
    assert run_cost.main([str(run)]) == 0
    out = capsys.readouterr().out
    assert "faults/comp_cap_opened" in out and "faults/comp_cap_opened/run/spec/settle/ss_hot/run.log" in out
    assert "spec/ 3.6 core-minutes over 2.5 minutes" in out


def test_json(run, capsys):
    assert run_cost.main([str(run), "--json"]) == 0
    assert '"spec_span_minutes": 2.5' in capsys.readouterr().out


def test_step_that_never_ended_fails(run, capsys):
    (run / "drc" / "front.log").unlink()
    assert run_cost.main([str(run)]) == 2
    assert "never ended" in capsys.readouterr().err


def test_log_older_than_command_fails(run, capsys):
    step(run, "cells/clock/extract.log", 500, -3)
    assert run_cost.main([str(run)]) == 2
    assert "older than its .cmd" in capsys.readouterr().err


def test_folder_without_steps_fails(tmp_path, capsys):
    (tmp_path / "spec").mkdir()
    assert run_cost.main([str(tmp_path)]) == 2
    assert "holds no steps" in capsys.readouterr().err


def test_missing_folder_fails(tmp_path, capsys):
    assert run_cost.main([str(tmp_path / "absent")]) == 2
    assert "is not a folder" in capsys.readouterr().err
