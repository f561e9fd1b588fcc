import math
import re

import pytest

from conftest import run_case

def settle_ns(log):
    match = re.search(r"^settle_ns = (\S+)$", log, re.MULTILINE)
    assert match, log[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("first,second", [("10n", "15n"), ("15n", "10n")])
def test_settle_picks_the_slower_step(tmp_path, first, second):
    log = run_case(tmp_path, "settle_exponential.sp", {"tau_first": first, "tau_second": second})
    assert settle_ns(log) == pytest.approx(15 * math.log(1000), abs=1.5)


def test_settle_known_single_constant(tmp_path):
    log = run_case(tmp_path, "settle_exponential.sp", {"tau_first": "5n", "tau_second": "5n"})
    assert settle_ns(log) == pytest.approx(5 * math.log(1000), abs=1.0)


def test_settle_without_phase_edge_fails(tmp_path):
    log = run_case(tmp_path, "settle_exponential.sp", {"tau_first": "10n", "tau_second": "10n"},
                   edit=(r"^vp2 .*$", "vp2 p2 0 0"))
    assert settle_ns(log) >= 1000


def test_settle_that_never_ends_fails(tmp_path):
    log = run_case(tmp_path, "settle_exponential.sp", {"tau_first": "10n", "tau_second": "1u"})
    assert settle_ns(log) > 200


def two_pole(c2):
    """Crossover and margin of 1000 / ((1 + jf/10 kHz)(1 + jf/f2)), f2 from 1 kohm on c2 + 2.5 pF."""
    f2 = 1.0 / (2 * math.pi * 1e3 * (c2 + 2.5e-12))
    low, high = 1e3, 1e10
    for _ in range(200):
        middle = math.sqrt(low * high)
        gain = 1000 / (abs(complex(1, middle / 1e4)) * abs(complex(1, middle / f2)))
        low, high = (middle, high) if gain > 1 else (low, middle)
    margin = 180 - math.degrees(math.atan(low / 1e4) + math.atan(low / f2))
    return low / 1e6, margin


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert match, log[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("slow_phase", [1, 2])
def test_loop_margins_and_the_worse_phase(tmp_path, slow_phase):
    slow, fast = 2.8e-12, 0.5e-12
    params = {f"phi{p}_c2": (slow if p == slow_phase else fast) for p in (1, 2)}
    params.update({f"phi{p}_c2cm": (fast if p == slow_phase else slow) for p in (1, 2)})
    log = run_case(tmp_path, "loop_two_pole.sp", params, measure="measure_loop.spice")
    crossover, margin = two_pole(slow)
    assert figure(log, "pm_diff_deg") == pytest.approx(margin, abs=0.5)
    assert figure(log, "pm_cm_deg") == pytest.approx(margin, abs=0.5)
    assert figure(log, "dc_gain_db") == pytest.approx(60.0, abs=0.1)
    fast_crossover, _ = two_pole(fast)
    assert figure(log, "crossover_mhz") == pytest.approx(min(crossover, fast_crossover), rel=0.02)
    assert margin < 75 < two_pole(fast)[1]


@pytest.mark.parametrize("tau,expected", [("1u", 8), ("2u", 10), ("0.2u", 7)])
def test_startup_known_settling(tmp_path, tau, expected):
    # 0.1 V decaying from 5 us is within 20 mV after tau ln 5, read at the next end of phi2
    log = run_case(tmp_path, "startup_exponential.sp", {"tau": tau, "bump": 0},
                   measure="measure_startup.spice")
    tclk = 1 / 1.152e6
    crossing = 5e-6 + float(tau.rstrip("u")) * 1e-6 * math.log(5)
    cycle = math.ceil((crossing + 2e-9) / tclk)
    assert cycle == expected
    assert figure(log, "settle_us") == pytest.approx((cycle * tclk - 2e-9) * 1e6, abs=1e-3)


def test_startup_leaving_the_band_again_counts(tmp_path):
    log = run_case(tmp_path, "startup_exponential.sp", {"tau": "1u", "bump": 0.05},
                   measure="measure_startup.spice")
    assert figure(log, "settle_us") >= 40


@pytest.mark.parametrize("error,drift", [(-0.002, 0.0), (-0.002, 0.004), (0.001, -0.003)])
def test_dac_step_known_error(tmp_path, error, drift):
    log = run_case(tmp_path, "dac_step_synthetic.sp",
                   {"error": error, "drift": drift, "ipos": 0, "ineg": 0},
                   measure="measure_dac_step.spice")
    assert figure(log, "step_error_pct") == pytest.approx(100 * error, abs=0.01)


@pytest.mark.parametrize("ipos,ineg", [(1e-6, 3e-7), (3e-7, 1e-6)])
def test_dac_step_reference_current_worse_side(tmp_path, ipos, ineg):
    log = run_case(tmp_path, "dac_step_synthetic.sp",
                   {"error": 0, "drift": 0, "ipos": ipos, "ineg": ineg},
                   measure="measure_dac_step.spice")
    tclk = 1 / 1.152e6
    share = (0.2 * tclk) / (0.5 * tclk - 50e-9)
    assert figure(log, "iref_phi1_ua") == pytest.approx(1.0 * share, rel=0.02)


def clockgen_params(**values):
    params = {"gap_fast": "3n", "gap_slow": "3n", "chop_fast": "4n", "chop_slow": "4n",
              "dac_fast": 0, "iload": 4e-6}
    params.update(values)
    return params


@pytest.mark.parametrize("fast,slow", [("3n", "5n"), ("5n", "3n")])
def test_clockgen_smallest_gap(tmp_path, fast, slow):
    log = run_case(tmp_path, "clockgen_pulses.sp", clockgen_params(gap_fast=fast, gap_slow=slow),
                   measure="measure_clockgen.spice")
    # mid-rail of the 0.1 ns edges takes 0.1 ns off each gap
    assert figure(log, "gap_ns") == pytest.approx(2.9, abs=0.02)


@pytest.mark.parametrize("fast,slow", [("4n", "2n"), ("2n", "4n")])
def test_clockgen_chop_after_delayed_phi1(tmp_path, fast, slow):
    log = run_case(tmp_path, "clockgen_pulses.sp", clockgen_params(chop_fast=fast, chop_slow=slow),
                   measure="measure_clockgen.spice")
    assert figure(log, "chop_after_p1d_ns") == pytest.approx(1.9, abs=0.02)
    assert figure(log, "dac_in_phi1") == 0
    assert figure(log, "iavg_ua") == pytest.approx(4.0, rel=0.01)


def test_clockgen_dac_drive_in_phi1_counted(tmp_path):
    log = run_case(tmp_path, "clockgen_pulses.sp", clockgen_params(dac_fast=1.8),
                   measure="measure_clockgen.spice")
    assert figure(log, "dac_in_phi1") == 1


def test_clockgen_missing_phase_prints_no_figure(tmp_path):
    log = run_case(tmp_path, "clockgen_pulses.sp", clockgen_params(),
                   edit=(r"^vp2 p2 0 pulse.*$", "vp2 p2 0 0"), measure="measure_clockgen.spice")
    assert not re.search(r"^gap_ns = ", log, re.MULTILINE)
    assert "cycle measures failed" in log


@pytest.mark.parametrize("slow_load", ["heavy", "light"])
def test_buffer_loop_margin_and_the_worse_load(tmp_path, slow_load):
    slow, fast = 2.8e-12, 0.5e-12
    params = {f"{load}_c2": (slow if load == slow_load else fast) for load in ("heavy", "light")}
    log = run_case(tmp_path, "buffer_loop_two_pole.sp", params, measure="measure_buffer_loop.spice")
    crossover, margin = two_pole(slow)
    fast_crossover, fast_margin = two_pole(fast)
    assert figure(log, "pm_deg") == pytest.approx(margin, abs=0.5)
    assert figure(log, f"pm_{slow_load}_deg") == pytest.approx(margin, abs=0.5)
    assert figure(log, "dc_gain_db") == pytest.approx(60.0, abs=0.1)
    assert figure(log, "ugf_mhz") == pytest.approx(min(crossover, fast_crossover), rel=0.02)
    assert margin < 75 < fast_margin


@pytest.mark.parametrize("rref,expected", [("1meg", 2.25), ("500k", 3.5)])
def test_tone_currents_drawn_and_averaged(tmp_path, rref, expected):
    log = run_case(tmp_path, "tone_currents.sp", {"rref": rref}, measure="measure_tone_currents.spice")
    assert figure(log, "i_on_ua") == pytest.approx(18.0, rel=1e-3)
    assert figure(log, "iref_on_ua") == pytest.approx(expected, rel=2e-3)


def test_tone_currents_without_the_supply_fail(tmp_path):
    log = run_case(tmp_path, "tone_currents.sp", {"rref": "1meg"}, measure="measure_tone_currents.spice",
                   edit=(r"^vtone .*$", "vother vddt 0 1.8"))
    assert not re.search(r"^i_on_ua = 18", log, re.MULTILINE)
