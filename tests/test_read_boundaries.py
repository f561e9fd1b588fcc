import re

import pytest

from conftest import run_case

TCLK = 1 / 1.152e6
STEP = 0.8 / 3
BOUNDARIES = (0, 144, 288, 432, 576)


def run(tmp_path, va=0.1, ramp=0.2, dearly=0.0, dlate=1.8, edit=None):
    params = {"va": va, "ramp": ramp, "dearly": dearly, "dlate": dlate}
    return run_case(tmp_path, "boundaries_synthetic.sp", params, edit=edit, measure="read_boundaries.spice")


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert match, log[-2000:]
    return float(match.group(1))


def test_states_read_at_the_end_of_phi2(tmp_path):
    log = run(tmp_path)
    for boundary in BOUNDARIES:
        when = (11 + boundary) * TCLK - 2e-9
        expected = (0.1 + 0.2 * when / 512e-6) / STEP
        # read early in the clock, the state would be near -0.37 instead of +0.38 or more
        assert figure(log, f"state_{boundary}") == pytest.approx(expected, abs=2e-3)


@pytest.mark.parametrize("dearly,dlate,bit", [(0.0, 1.8, 1), (1.8, 0.0, -1)])
def test_bits_read_in_phi2(tmp_path, dearly, dlate, bit):
    log = run(tmp_path, dearly=dearly, dlate=dlate)
    for boundary in BOUNDARIES:
        assert figure(log, f"bit_{boundary}") == bit


def test_missing_bit_reads_zero(tmp_path):
    log = run(tmp_path, edit=(r"^vd d 0 .*$", ""))
    assert re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE)
    for boundary in BOUNDARIES:
        assert figure(log, f"bit_{boundary}") == 0
