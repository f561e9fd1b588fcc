import re

import pytest

from conftest import run_case

TCLK = 1 / 1.152e6
CASE = "signatures_synthetic.sp"


def run_bus(tmp_path, in_phase, quadrature, share=0.5, done_clock=589, edit=None):
    params = {"share": share, "done_at": done_clock * TCLK}
    for bit in range(18):
        params[f"i{bit}"] = (in_phase >> bit) & 1
        params[f"q{bit}"] = (quadrature >> bit) & 1
    return run_case(tmp_path, CASE, params, edit=edit, measure="read_signatures.spice")


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert match, log[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("in_phase,quadrature", [(-68, 120), (120, -68), (0, 131071)])
def test_signatures_in_window_order(tmp_path, in_phase, quadrature):
    log = run_bus(tmp_path, in_phase, quadrature)
    assert figure(log, "finished") == 1
    assert figure(log, "i11") == in_phase
    assert figure(log, "i21") == quadrature


@pytest.mark.parametrize("share", [0.5, 0.3, 0.6])
def test_known_share_of_ones(tmp_path, share):
    log = run_bus(tmp_path, 3, -2, share=share)
    assert figure(log, "ones_pct") == pytest.approx(100 * share, abs=0.3)


@pytest.mark.parametrize("done_clock", [430, 600])
def test_unfinished_windows_read_zero(tmp_path, done_clock):
    # done before the I readout at clock 440, or never within the run
    log = run_bus(tmp_path, 3, -2, done_clock=done_clock)
    assert figure(log, "finished") == 0
    assert figure(log, "ones_pct") == 0


def test_stuck_bit_reads_out_of_range(tmp_path):
    log = run_bus(tmp_path, 3, -2, edit=(r"^vd d 0 .*$", "vd d 0 1.8"))
    assert figure(log, "ones_pct") == pytest.approx(100, abs=0.01)


def test_missing_bit_stream_fails(tmp_path):
    log = run_bus(tmp_path, 3, -2, edit=(r"^vd d 0 .*$", ""))
    assert re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE)
    assert not 40 <= figure(log, "ones_pct") <= 60
