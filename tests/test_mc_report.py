"""The mismatch report from sample folders written here."""

import math

import pytest

from blocks.sc_integrator import mc_report


def sample(folder, seed, error=0.1, dnl=0.1, offset=5.0, weight7=128.0, extra=""):
    path = folder / f"tt_sample_{seed}"
    path.mkdir(parents=True)
    (path / "run.sp").write_text(f"* run\n.option seed={seed} \n.temp 27\n")
    (path / "post.log").write_text(f"error_pct_fs = {error}\ndnl_abs_lsb = {dnl}\noffset_mv = {offset}\n"
                                   f"weight7_lsb = {weight7}\n{extra}")
    return path


def spread_samples(folder, spread_pct, count=40):
    """Bit 7 weights alternating about 128 so that their sample sigma is spread_pct of the mean."""
    step = 128 * spread_pct / 100 * math.sqrt((count - 1) / count)
    for seed in range(1, count + 1):
        sample(folder, seed, weight7=128 + (step if seed % 2 else -step))


def test_hand_spread_of_bit7():
    # 0.385 % a unit and sqrt(1/128 + 1/256) of it
    assert mc_report.hand_spread_pct() == pytest.approx(0.0416, abs=2e-4)


@pytest.mark.parametrize("share,passes", [(1.24, True), (1.26, False), (0.76, True), (0.74, False)])
def test_spread_just_inside_and_past_a_quarter(tmp_path, share, passes):
    spread_samples(tmp_path, share * mc_report.hand_spread_pct())
    lines, passed = mc_report.report(mc_report.read_samples(tmp_path, "tt"))
    assert passed is passes
    assert lines[-1] == f"bit 7 spread: {'PASS' if passes else 'FAIL'}"


def test_spread_applied_twice_or_never_fails(tmp_path):
    spread_samples(tmp_path / "twice", math.sqrt(2) * mc_report.hand_spread_pct())
    assert mc_report.main([str(tmp_path / "twice")]) == 1
    for seed in (1, 2, 3):
        sample(tmp_path / "never", seed)
    assert mc_report.main([str(tmp_path / "never")]) == 1


@pytest.mark.parametrize("order", [(0.2, 0.4), (0.4, 0.2)])
def test_worst_sample_and_its_seed_in_both_orders(tmp_path, order):
    sample(tmp_path, 3, error=order[0], offset=-7.0)
    sample(tmp_path, 8, error=order[1], offset=2.0)
    samples = mc_report.read_samples(tmp_path, "tt")
    seed, value = mc_report.worst(samples, "error_pct_fs")
    assert value == 0.4 and seed == (3 if order[0] == 0.4 else 8)
    assert mc_report.worst(samples, "offset_mv") == (3, -7.0)


def test_offset_three_sigma_by_hand(tmp_path):
    for seed, offset in enumerate((1.0, 2.0, 3.0), start=1):
        sample(tmp_path, seed, offset=offset)
    lines, _ = mc_report.report(mc_report.read_samples(tmp_path, "tt"))
    assert "offset: mean 2.000 mV, sigma 1.000 mV, |mean| + 3 sigma 5.000 mV" in lines


def test_samples_are_read_in_seed_order(tmp_path):
    for seed in (10, 2, 1):
        sample(tmp_path, seed)
    assert [seed for seed, _ in mc_report.read_samples(tmp_path, "tt")] == [1, 2, 10]


def test_one_sample_is_too_few(tmp_path):
    sample(tmp_path, 1)
    assert mc_report.main([str(tmp_path)]) == 2


def test_missing_post_log_fails(tmp_path):
    sample(tmp_path, 1)
    (sample(tmp_path, 2) / "post.log").unlink()
    assert mc_report.main([str(tmp_path)]) == 2


def test_garbled_figure_fails(tmp_path, capsys):
    sample(tmp_path, 1)
    sample(tmp_path, 2, extra="dnl_abs_lsb = nan\n")
    assert mc_report.main([str(tmp_path)]) == 2
    assert "cannot read" in capsys.readouterr().err


def test_missing_figure_fails(tmp_path):
    sample(tmp_path, 1)
    path = sample(tmp_path, 2)
    (path / "post.log").write_text("error_pct_fs = 0.1\n")
    assert mc_report.main([str(tmp_path)]) == 2


def test_deck_without_seed_fails(tmp_path):
    sample(tmp_path, 1)
    (sample(tmp_path, 2) / "run.sp").write_text("* no seed\n")
    assert mc_report.main([str(tmp_path)]) == 2
