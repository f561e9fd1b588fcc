import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from numerics import drawn  # noqa: E402


def write_run(folder, bench, corner, name, text):
    path = folder / "spec" / bench / corner
    path.mkdir(parents=True, exist_ok=True)
    (path / name).write_text(text)


def test_moves_are_marked_past_their_limits(tmp_path):
    write_run(tmp_path / "a", "tone", "tt", "command.log",
              "i11 = 120\na1_gain_error_pct = 0.0100\ndi11_corrected = 0.10\ndi21_corrected = -0.05\n")
    write_run(tmp_path / "b", "tone", "tt", "command.log",
              "i11 = 124\na1_gain_error_pct = 0.0700\ndi11_corrected = 0.25\ndi21_corrected = -0.30\n")
    before = drawn.figures(tmp_path / "a", "tone", "tt")
    after = drawn.figures(tmp_path / "b", "tone", "tt")
    rows = {name: (move, flag) for name, _, _, move, flag in drawn.compare(before, after, "tone", "tt")}
    assert rows["a1_gain_error_pct"] == (pytest.approx(0.06), True)
    assert rows["di11_corrected"] == (pytest.approx(0.15), False)
    assert rows["di21_corrected"] == (pytest.approx(-0.25), True)
    assert rows["i11"] == (pytest.approx(4), False)

    # the same runs the other way round move by the opposite sign and are marked alike
    rows = {name: (move, flag) for name, _, _, move, flag in drawn.compare(after, before, "tone", "tt")}
    assert rows["a1_gain_error_pct"] == (pytest.approx(-0.06), True)
    assert rows["di21_corrected"] == (pytest.approx(0.25), True)


def test_zero_decks_are_judged_by_their_signatures_alone(tmp_path):
    write_run(tmp_path / "a", "zero", "tt", "post.log", "i11_corrected = -0.01\ni21_corrected = 0.00\n")
    write_run(tmp_path / "b", "zero", "tt", "post.log", "i11_corrected = 0.03\ni21_corrected = 0.00\n")
    rows = drawn.compare(drawn.figures(tmp_path / "a", "zero", "tt"),
                         drawn.figures(tmp_path / "b", "zero", "tt"), "zero", "tt")
    assert [row[0] for row in rows] == ["i11_corrected", "i21_corrected"]
    assert not any(row[4] for row in rows)


def test_a_post_log_wins_over_the_run_log(tmp_path):
    write_run(tmp_path, "dual_tone", "ss_hot", "run.log", "a1_gain_error_pct = 9\n")
    write_run(tmp_path, "dual_tone", "ss_hot", "post.log", "a1_gain_error_pct = -0.0050\n")
    assert drawn.figures(tmp_path, "dual_tone", "ss_hot")["a1_gain_error_pct"] == "-0.0050"


def test_a_missing_run_or_figure_fails(tmp_path):
    with pytest.raises(ValueError, match="no logs"):
        drawn.figures(tmp_path, "tone", "tt")
    write_run(tmp_path / "a", "tone", "tt", "command.log", "a1_gain_error_pct = 0.01\n")
    write_run(tmp_path / "b", "tone", "tt", "command.log", "a1_gain_error_pct = nan?\ndi11_corrected = 0\n")
    before = drawn.figures(tmp_path / "a", "tone", "tt")
    after = drawn.figures(tmp_path / "b", "tone", "tt")
    with pytest.raises(ValueError, match="not a number"):
        drawn.compare(before, after, "tone", "tt")
    with pytest.raises(ValueError, match="di11_corrected not printed"):
        drawn.compare(before, before, "tone", "tt")
