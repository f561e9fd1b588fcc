import pathlib
import sys

import pytest

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "numerics"))

import bench_times  # noqa: E402


def write(root, bench, run, name, text):
    folder = root / "spec" / bench / run
    folder.mkdir(parents=True, exist_ok=True)
    (folder / name).write_text(text)


def sample_folder(root):
    write(root, "tone", "tt", "command.log", "i11 = 120\nTotal CPU time (seconds) = 480.0\n")
    write(root, "tone", "ss_hot", "command.log", "Total CPU time (seconds) = 540.0\n")
    write(root, "zero", "tt", "run.log", "Total analysis time (seconds) = 30.5\nfinished = 1\n"
          "Total analysis time (seconds) = 450.25\n")
    # a simulation log of a command bench's block run is not the bench's own
    write(root, "tone", "tt", "step.log", "Total analysis time (seconds) = 9999\n")
    return root


def test_times_of_decks_and_commands(tmp_path):
    times = bench_times.collect(sample_folder(tmp_path))
    assert times == {("tone", "ss_hot"): 540.0, ("tone", "tt"): 480.0, ("zero", "tt"): 450.25}


def test_table_orders_benches_by_time_and_sums_minutes(tmp_path):
    text = bench_times.table(bench_times.collect(sample_folder(tmp_path)))
    lines = text.splitlines()
    assert lines[2].startswith("| tone | ss_hot 540, tt 480 | 17.0 |")
    assert lines[3] == "| zero | tt 450 | 7.5 |"
    assert lines[4] == "| all benches | | 24.5 |"


@pytest.mark.parametrize("name, text, message", [
    ("run.log", "finished = 1\n", "prints no CPU time"),
    ("command.log", "Total CPU time (seconds) = soon\n", "not a number"),
    ("command.log", "Total CPU time (seconds) = nan\n", "not a time"),
    ("command.log", "Total analysis time (seconds) = 12\n", "prints no CPU time"),
])
def test_a_run_without_its_time_fails(tmp_path, name, text, message):
    write(tmp_path, "zero", "tt", name, text)
    with pytest.raises(ValueError, match=message):
        bench_times.collect(tmp_path)


def test_an_empty_or_missing_folder_fails(tmp_path):
    with pytest.raises(ValueError, match="no spec folder"):
        bench_times.collect(tmp_path)
    (tmp_path / "spec").mkdir()
    with pytest.raises(ValueError, match="holds no run"):
        bench_times.collect(tmp_path)


def test_main_reports_failure(tmp_path, capsys):
    assert bench_times.main([str(tmp_path)]) == 1
    assert "no spec folder" in capsys.readouterr().err
