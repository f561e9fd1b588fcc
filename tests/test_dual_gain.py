import math

import pytest

from model import dual_gain

STEP = 0.265
VREF = 0.8
VIN = 0.24


def synthetic_log(gains=(1.5, 1.506), offset=1.2e-3, drift=-1.5e-4, leak=0.0, sign=1, dac=1, printed_vin=VIN):
    """Printout of the deck for cores of known gain, with a charge a cycle that drifts linearly."""
    cycles = range(dual_gain.ZERO_STEPS[0], dual_gain.INPUT_STEPS[-1] + 2)
    lines = []
    for core, gain in zip(dual_gain.CORES, gains):
        state = 3e-3
        for cycle in cycles:
            lines.append(f"state_{core}_{cycle} = {state:.10e}")
            high = 1 if cycle % 2 == 0 else -1
            packet = -dac * STEP * high + offset + drift * cycle
            if cycle in dual_gain.INPUT_STEPS:
                packet += sign * gain * STEP * VIN / VREF * high
            state = (1.0 - leak) * state + packet
    for cycle in list(cycles)[:-1]:
        lines.append(f"vin_{cycle} = {(printed_vin if cycle in dual_gain.INPUT_STEPS else 1e-10):.10e}")
        lines.append(f"vref_{cycle} = {VREF:.10e}")
    return "\n".join(lines) + "\n"


def gains_of(log):
    return tuple(dual_gain.core_gain(log, core) for core in dual_gain.CORES)


# the measurement

def test_known_gains_recovered():
    gain_i, gain_q = gains_of(synthetic_log())
    assert gain_i == pytest.approx(1.5, rel=1e-7)
    assert gain_q == pytest.approx(1.506, rel=1e-7)
    assert dual_gain.mismatch_pct(gain_i, gain_q) == pytest.approx(0.4, abs=1e-5)


def test_known_gains_in_the_other_order():
    gain_i, gain_q = gains_of(synthetic_log(gains=(1.506, 1.5)))
    assert dual_gain.mismatch_pct(gain_i, gain_q) == pytest.approx(100 * (1.5 / 1.506 - 1), abs=1e-5)


def test_drifting_charge_is_removed():
    # ten times the start-up drift of the extracted core
    assert gains_of(synthetic_log(offset=-5e-3, drift=2e-3))[0] == pytest.approx(1.5, rel=1e-7)


def test_leak_cancels_to_first_order():
    # the OTA's loaded gain at tt leaks about 6e-4 of the state a transfer
    assert gains_of(synthetic_log(leak=6e-4))[0] == pytest.approx(1.5, rel=1e-4)
    assert gains_of(synthetic_log(leak=6e-3))[0] == pytest.approx(1.5, rel=1e-3)


def test_input_with_the_dac_refused():
    # a swapped CHOP or input sign steps with the DAC and reads a gain of -1.5
    with pytest.raises(ValueError):
        gains_of(synthetic_log(sign=-1))


def test_dac_stepping_the_wrong_way_refused():
    with pytest.raises(ValueError):
        gains_of(synthetic_log(dac=-1))


def test_input_read_at_half_its_value_refused():
    # the cores then read twice their gain, 3.0, outside any gain of this modulator
    with pytest.raises(ValueError):
        gains_of(synthetic_log(printed_vin=VIN / 2))
    assert gains_of(synthetic_log(printed_vin=VIN * 1.1))[0] == pytest.approx(1.5 / 1.1, rel=1e-7)


@pytest.mark.parametrize("old,new", [
    ("state_q_8 = ", "lost_q_8 = "),
    ("vin_6 = ", "vin_x = "),
    ("vref_2 = ", "vref_2x = "),
])
def test_missing_figure_refused(old, new):
    log = synthetic_log()
    assert old in log
    with pytest.raises(ValueError):
        gains_of(log.replace(old, new))


def test_failed_measure_refused():
    # each measure starts at 100 V, which a failed find leaves in place
    log = synthetic_log()
    line = next(line for line in log.splitlines() if line.startswith("state_i_4 = "))
    with pytest.raises(ValueError):
        gains_of(log.replace(line, "state_i_4 = 1.0000000000e+02"))


@pytest.mark.parametrize("value", ["nan", "inf", "garbled"])
def test_garbled_figure_refused(value):
    log = synthetic_log()
    line = next(line for line in log.splitlines() if line.startswith("vref_3 = "))
    with pytest.raises(ValueError):
        gains_of(log.replace(line, f"vref_3 = {value}"))


def test_figure_printed_twice_refused():
    log = synthetic_log()
    line = next(line for line in log.splitlines() if line.startswith("state_q_5 = "))
    with pytest.raises(ValueError):
        gains_of(log + line + "\n")


# the model figures

def test_model_errors_known_answer():
    # parallel at 15 degrees reads 1.5 cos and 1.506 sin against the mean 1.503: -0.173%
    crossed, together = dual_gain.model_errors(1.5, 1.506, phases=(15.0, 60.0))
    assert abs(crossed) < 0.02
    moved = 100 * (math.hypot(1.5 * math.cos(math.radians(15)), 1.506 * math.sin(math.radians(15))) / 1.503 - 1)
    assert together == pytest.approx(moved, abs=0.03)
    assert together < -0.14

    _, swapped = dual_gain.model_errors(1.506, 1.5, phases=(15.0, 60.0))
    assert swapped == pytest.approx(-moved, abs=0.03)


def test_model_errors_worst_in_either_order():
    # 15 degrees moves parallel by -0.173% and 60 degrees by +0.100%
    forward = dual_gain.model_errors(1.5, 1.506, phases=(15.0, 60.0), periods=128)
    backward = dual_gain.model_errors(1.5, 1.506, phases=(60.0, 15.0), periods=128)
    assert forward == backward
    alone = [dual_gain.model_errors(1.5, 1.506, phases=(degrees,), periods=128)[1] for degrees in (15.0, 60.0)]
    assert alone[0] < -0.1 and alone[1] > 0.05
    assert forward[1] == alone[0]


def test_model_errors_refuse_a_bad_gain():
    with pytest.raises(ValueError):
        dual_gain.model_errors(1.5, float("nan"), phases=(15.0,), periods=2)
