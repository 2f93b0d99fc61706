import pytest

from blocks.sc_integrator.extraction_compare import main

LIMITS = """
[[spec]]
name = "coef_error_bits"
figure = "coef_bits.error_pct_fs"
max = 0.5

[[spec]]
name = "coef_error_mc"
figure = "coef_bits.error_pct_fs"
max = 0.4
samples = 40

[[spec]]
name = "gain"
figure = "loop.gain_db"
min = 60

[[spec]]
name = "offset"
figure = "coef_bits.offset_mv"
max = 0.1
stretch = true
"""


def run(folder, bench, **values):
    path = folder / "spec" / bench / "tt"
    path.mkdir(parents=True)
    (path / "post.log").write_text("".join(f"{name} = {value}\n" for name, value in values.items()))
    return folder


@pytest.fixture
def limits(tmp_path):
    path = tmp_path / "limits.toml"
    path.write_text(LIMITS)
    return str(path)


def folders(tmp_path, first, second, bench="coef_bits"):
    return str(run(tmp_path / "a", bench, **first)), str(run(tmp_path / "b", bench, **second))


def test_second_run_just_past_a_max_fails(tmp_path, limits, capsys):
    a, b = folders(tmp_path, {"error_pct_fs": 0.19, "offset_mv": 1.0}, {"error_pct_fs": 0.5001, "offset_mv": 1.0})
    assert main([a, b, "--bench", "coef_bits", "--limits", limits]) == 1
    assert "misses coef_error_bits" in capsys.readouterr().out


def test_second_run_at_the_max_passes_and_mc_and_stretch_rows_are_left_out(tmp_path, limits, capsys):
    a, b = folders(tmp_path, {"error_pct_fs": 0.19, "offset_mv": 1.0}, {"error_pct_fs": 0.5, "offset_mv": 1.0})
    assert main([a, b, "--bench", "coef_bits", "--limits", limits]) == 0
    output = capsys.readouterr().out
    assert "coef_error_mc" not in output and "offset (" not in output


def test_first_run_is_not_judged(tmp_path, limits):
    a, b = folders(tmp_path, {"error_pct_fs": 0.7}, {"error_pct_fs": 0.3})
    assert main([a, b, "--bench", "coef_bits", "--limits", limits]) == 0


def test_min_row_just_past_fails(tmp_path, limits):
    a, b = folders(tmp_path, {"gain_db": 70}, {"gain_db": 59.99}, bench="loop")
    assert main([a, b, "--bench", "loop", "--limits", limits]) == 1
    a, b = folders(tmp_path / "again", {"gain_db": 70}, {"gain_db": 60}, bench="loop")
    assert main([a, b, "--bench", "loop", "--limits", limits]) == 0


def test_move_past_a_tenth_of_the_margin_is_noted(tmp_path, limits, capsys):
    a, b = folders(tmp_path, {"error_pct_fs": 0.2}, {"error_pct_fs": 0.231})
    main([a, b, "--bench", "coef_bits", "--limits", limits])
    assert "more than a tenth of the margin 0.3" in capsys.readouterr().out
    a, b = folders(tmp_path / "again", {"error_pct_fs": 0.2}, {"error_pct_fs": 0.229})
    main([a, b, "--bench", "coef_bits", "--limits", limits])
    assert "tenth" not in capsys.readouterr().out


@pytest.mark.parametrize("second, status", [(1.0099, 0), (1.0101, 1), (0.9901, 0), (0.9899, 1)])
def test_within_holds_in_both_directions(tmp_path, second, status):
    a, b = folders(tmp_path, {"weight0_lsb": 1.0, "weight1_lsb": 2.0}, {"weight0_lsb": second, "weight1_lsb": 2.0})
    assert main([a, b, "--bench", "coef_bits", "--within", "0.01", "--figures", "weight*_lsb"]) == status


def test_within_looks_only_at_the_named_figures(tmp_path):
    a, b = folders(tmp_path, {"weight0_lsb": 1.0, "offset_mv": 1.0}, {"weight0_lsb": 1.0, "offset_mv": 3.0})
    assert main([a, b, "--bench", "coef_bits", "--within", "0.01", "--figures", "weight*_lsb"]) == 0


def test_within_needs_figures(tmp_path):
    a, b = folders(tmp_path, {"weight0_lsb": 1.0}, {"weight0_lsb": 1.0})
    with pytest.raises(SystemExit):
        main([a, b, "--bench", "coef_bits", "--within", "0.01"])


def test_missing_post_log_fails(tmp_path, capsys):
    a = str(run(tmp_path / "a", "coef_bits", error_pct_fs=0.2))
    assert main([a, str(tmp_path / "nothing"), "--bench", "coef_bits"]) == 2
    assert "post.log" in capsys.readouterr().err


def test_garbled_post_log_fails(tmp_path):
    a, b = folders(tmp_path, {"error_pct_fs": 0.2}, {"error_pct_fs": "nan?"})
    assert main([a, b, "--bench", "coef_bits"]) == 2


def test_figure_in_one_run_only_fails(tmp_path, capsys):
    a, b = folders(tmp_path, {"error_pct_fs": 0.2, "dnl_abs_lsb": 0.1}, {"error_pct_fs": 0.2})
    assert main([a, b, "--bench", "coef_bits"]) == 2
    assert "dnl_abs_lsb" in capsys.readouterr().err


def test_row_figure_missing_from_both_runs_fails(tmp_path, limits):
    a, b = folders(tmp_path, {"dnl_abs_lsb": 0.1}, {"dnl_abs_lsb": 0.1})
    assert main([a, b, "--bench", "coef_bits", "--limits", limits]) == 2


def test_unreadable_limits_fail(tmp_path):
    a, b = folders(tmp_path, {"error_pct_fs": 0.2}, {"error_pct_fs": 0.2})
    (tmp_path / "limits.toml").write_text("[[spec]\nname = ")
    assert main([a, b, "--bench", "coef_bits", "--limits", str(tmp_path / "limits.toml")]) == 2
    assert main([a, b, "--bench", "coef_bits", "--limits", str(tmp_path / "none.toml")]) == 2
