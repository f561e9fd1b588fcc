import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "numerics"))

import run as numerics  # noqa: E402

BASE = "* transient settings\nset num_threads=1\n\noption klu\n"


def result(bench="tone", exit=0, rows=None, **figures):
    rows = {"fundamental": ["met", "0.1 %"]} if rows is None else rows
    return {"bench": bench, "exit": exit, "figures": {name: str(value) for name, value in figures.items()},
            "rows": rows}


def tone(gain, di11, di21, **more):
    return result(a1_gain_error_pct=gain, di11_corrected=di11, di21_corrected=di21, **more)


def test_options_of_each_variant():
    assert numerics.options_text(BASE, "as_built") == BASE
    assert numerics.options_text(BASE, "both").endswith("option klu\n\noption bypass=1\nset xtrtol=2\n")
    assert "bypass" not in numerics.options_text(BASE, "xtrtol")
    assert "xtrtol" not in numerics.options_text(BASE, "bypass")


def test_options_drop_a_setting_already_there():
    text = numerics.options_text(BASE + "\noption bypass=1\n", "as_built")
    assert "bypass" not in text
    assert text.count("option klu") == 1


def test_a_setting_within_its_limits_passes():
    base = tone(-0.021, -0.040, 0.030)
    assert numerics.judge(base, tone(-0.031, -0.011, 0.054)) == []


def test_the_fundamental_is_held_within_five_hundredths_of_a_percent():
    base = tone(0.0, 0.0, 0.0)
    assert numerics.judge(base, tone(0.04, 0.0, 0.0)) == []
    assert numerics.judge(tone(0.04, 0.0, 0.0), base) == []
    assert numerics.judge(base, tone(-0.08, 0.0, 0.0)) == ["a1_gain_error_pct moved by -0.0800"]
    assert numerics.judge(tone(-0.08, 0.0, 0.0), base) == ["a1_gain_error_pct moved by +0.0800"]


def test_a_signature_moved_past_its_limit_fails_in_both_orders():
    low, high = tone(0.0, 0.0, -0.1), tone(0.0, 0.0, 0.15)
    assert numerics.judge(low, high) == ["di21_corrected moved by +0.2500"]
    assert numerics.judge(high, low) == ["di21_corrected moved by -0.2500"]


def test_zero_deck_is_judged_by_its_corrected_signatures():
    base = result("zero", i11_corrected=0.02, i21_corrected=-0.05)
    assert numerics.judge(base, result("zero", i11_corrected=0.1, i21_corrected=-0.1)) == []
    assert numerics.judge(base, result("zero", i11_corrected=0.3, i21_corrected=-0.05)) == \
        ["i11_corrected moved by +0.2800"]


def test_missed_row_failed_run_and_missing_figure_fail():
    base = tone(0.0, 0.0, 0.0)
    missed = tone(0.0, 0.0, 0.0)
    missed["rows"] = {"model_agreement_i21": ["missed", "-10 counts"]}
    assert numerics.judge(base, missed) == ["row model_agreement_i21 missed"]
    assert numerics.judge(base, tone(0.0, 0.0, 0.0, exit=1))[0].startswith("run failed")
    assert numerics.judge(base, result(a1_gain_error_pct=0.0, di11_corrected=0.0)) == \
        ["di21_corrected not printed"]
    assert numerics.judge(base, tone("nan?", 0.0, 0.0)) == ["a1_gain_error_pct not printed"]


def test_logged_figures_read_the_post_log_in_full(tmp_path):
    folder = tmp_path / "spec" / "dual_crosscheck" / "tt"
    folder.mkdir(parents=True)
    (folder / "post.log").write_text("a1_gain_error_pct = -0.0328\ndi21_corrected = -0.0020\n"
                                     "Traceback (most recent call last):\n")
    assert numerics.logged_figures(tmp_path, "dual_crosscheck", "tt") == \
        {"a1_gain_error_pct": "-0.0328", "di21_corrected": "-0.0020"}
    assert numerics.logged_figures(tmp_path, "dual_crosscheck", "ff_cold") == {}
