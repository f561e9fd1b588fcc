import re
import shutil
import subprocess

import pytest

from conftest import ROOT

MEASURE = ROOT / "benches" / "include" / "bias_disturbance_measure.spice"
LINES = {"vbn": 0.66, "vcn": 0.91, "vbp": 0.67, "vcp": 0.90, "vbcm": 0.66}

CASE = ROOT / "tests" / "cases" / "bias_disturbance_lines.sp"


def run(tmp_path, shapes=None, start="2u", end="9u", drop=None):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        raise RuntimeError("ngspice is not on PATH")
    shapes = shapes or {}
    sources = "".join(f"v{line} {line} 0 {shapes.get(line, level)}\n" for line, level in LINES.items())
    text = CASE.read_text().replace("SOURCES", sources).replace("MEASURE", str(MEASURE))
    text = text.replace("START", start).replace("END", end)
    if drop:
        text = re.sub(drop, "", text, flags=re.MULTILINE)
    (tmp_path / "case.sp").write_text(text)
    done = subprocess.run([ngspice, "-b", "case.sp"], cwd=tmp_path, capture_output=True, text=True,
                          timeout=120)
    output = done.stdout + done.stderr
    return {name: float(value) for name, value in re.findall(r"^(disturbance\w*) = (\S+)$", output, re.M)}


def test_sine_reads_its_amplitude(tmp_path):
    figures = run(tmp_path, {"vcp": "sin(0.9 0.008 1meg)"})
    assert figures["disturbance_mv"] == pytest.approx(8.0, abs=0.05)
    assert figures["disturbance_vcp_mv"] == figures["disturbance_mv"]
    assert figures["disturbance_vbn_mv"] == pytest.approx(0.0, abs=1e-6)


# 20 ns kicks of 30 mV once a microsecond move the average by 0.6 mV
@pytest.mark.parametrize("sign", [1, -1])
def test_kicks_either_way_read_alike(tmp_path, sign):
    kick = f"pulse(0.66 {0.66 + sign * 0.03} 0.5u 1n 1n 19n 1u)"
    figures = run(tmp_path, {"vbcm": kick})
    assert figures["disturbance_vbcm_mv"] == pytest.approx(30.0 - 0.6, abs=0.1)


@pytest.mark.parametrize("line", ["vbn", "vbcm"])
def test_worst_line_wins_in_either_place(tmp_path, line):
    shapes = {name: f"sin({level} 0.002 1meg)" for name, level in LINES.items()}
    shapes[line] = f"sin({LINES[line]} 0.005 1meg)"
    figures = run(tmp_path, shapes)
    assert figures["disturbance_mv"] == pytest.approx(5.0, abs=0.05)
    assert figures[f"disturbance_{line}_mv"] == figures["disturbance_mv"]


def test_only_the_window_counts(tmp_path):
    figures = run(tmp_path, {"vbp": "pwl(0 0.8 1u 0.67)"})
    assert figures["disturbance_mv"] == pytest.approx(0.0, abs=1e-6)


def test_missing_line_gives_no_figure(tmp_path):
    assert "disturbance_mv" not in run(tmp_path, drop=r"^vvcn .*$")


@pytest.mark.parametrize("window", [("2u", "12u"), ("20u", "30u")])
def test_window_outside_the_run_gives_no_figure(tmp_path, window):
    assert "disturbance_mv" not in run(tmp_path, start=window[0], end=window[1])


def test_missing_window_gives_no_figure(tmp_path):
    assert "disturbance_mv" not in run(tmp_path, drop=r"^let window_end = .*$")
