import pathlib
import re
import subprocess
import sys

TIMED = pathlib.Path(__file__).resolve().parent.parent / "numerics" / "timed.py"


def run(*argv):
    return subprocess.run([sys.executable, str(TIMED), *argv], capture_output=True, text=True)


def test_prints_the_cpu_time_of_the_command():
    done = run(sys.executable, "-c", "sum(range(30_000_000)); print('failures = 0')")
    assert done.returncode == 0
    lines = done.stdout.splitlines()
    assert lines[0] == "failures = 0"
    seconds = float(re.fullmatch(r"Total CPU time \(seconds\) = (\S+)", lines[1]).group(1))
    assert 0.0 < seconds < 30.0


def test_keeps_the_exit_code():
    assert run(sys.executable, "-c", "raise SystemExit(3)").returncode == 3


def test_needs_a_command():
    assert run().returncode == 2
