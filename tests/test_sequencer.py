import re
import subprocess

import pytest

from conftest import ROOT


def test_sequencer_bench_in_icarus():
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "bench"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    match = re.search(r"sequencer bench: (\d+) checks, (\d+) failures", done.stdout)
    assert match, done.stdout
    assert int(match.group(1)) > 0 and int(match.group(2)) == 0, done.stdout
    assert re.findall(r"^failures = (\d+)$", done.stdout, re.MULTILINE) == ["0"], done.stdout

    # the tone in every mode with loopback on and off, and on every edge
    windows = re.findall(r"^ok   \S+ window \d+ tone: mode (\d), loopback (\d), 0 of \d+ samples", done.stdout,
                         re.MULTILINE)
    assert set(windows) == {(mode, loopback) for mode in "012" for loopback in "01"}, done.stdout
    assert re.search(r"^ok   tone on every edge: 0 of [1-9]\d* edges", done.stdout, re.MULTILINE), done.stdout


def test_reset_test_in_icarus():
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "reset"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    assert re.findall(r"^unknown_outputs = (\d+)$", done.stdout, re.MULTILINE) == ["0"], done.stdout
    assert re.findall(r"^wrong_reset_values = (\d+)$", done.stdout, re.MULTILINE) == ["0"], done.stdout
    assert re.findall(r"^unset_flags = (\d+)$", done.stdout, re.MULTILINE) == ["0"], done.stdout


def test_cosim_wrapper_in_icarus():
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "cosim"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stdout + done.stderr
    runs = re.findall(r"^cosim wrapper, mode (\d), k = (\d), M = (\d+), loopback (\d): (\d+) checks, (\d+) failures$",
                      done.stdout, re.MULTILINE)
    assert {(run[0], run[3]) for run in runs} == {(mode, loopback) for mode in "012" for loopback in "01"}, \
        done.stdout
    assert all(int(run[4]) > 0 and run[5] == "0" for run in runs), done.stdout


@pytest.mark.parametrize("plusargs", [
    [],
    ["+harmonic=1", "+periods=2", "+loopback=0"],
    ["+mode=1", "+periods=2", "+loopback=0"],
    ["+mode=1", "+harmonic=1", "+loopback=0"],
    ["+mode=1", "+harmonic=1", "+periods=2"],
    ["+mode=4", "+harmonic=1", "+periods=2", "+loopback=0"],
    ["+mode=1", "+harmonic=8", "+periods=2", "+loopback=0"],
    ["+mode=1", "+harmonic=1", "+periods=1026", "+loopback=0"],
    ["+mode=-1", "+harmonic=1", "+periods=2", "+loopback=0"],
    ["+mode=1", "+harmonic=1", "+periods=2", "+loopback=2"],
    ["+mode=1", "+harmonic=1", "+periods=2", "+loopback=-1"],
])
def test_cosim_wrapper_needs_its_plusargs(plusargs):
    built = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "all"], capture_output=True, text=True,
                           timeout=300)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(ROOT / "build" / "rtl" / "sieve_cosim.vvp"), *plusargs],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0 and "sieve_cosim" in done.stdout + done.stderr


@pytest.mark.parametrize("loopback", ["0", "1"])
def test_cosim_wrapper_takes_every_plusarg_in_range(loopback):
    built = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "all"], capture_output=True, text=True,
                           timeout=300)
    assert built.returncode == 0, built.stderr
    done = subprocess.run(["vvp", "-n", str(ROOT / "build" / "rtl" / "sieve_cosim.vvp"), "+mode=2", "+harmonic=4",
                           "+periods=512", f"+loopback={loopback}"], capture_output=True, text=True, timeout=60)
    assert done.returncode == 0 and "sieve_cosim" not in done.stdout + done.stderr, done.stdout + done.stderr
