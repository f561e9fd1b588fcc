import math

import pytest

import zero_post
from model import modulator

WINDOW = 288
HALF = 144
GAIN = 1.5


def run_window(signal, quadrature, state):
    """Signature and the states at the window's start, middle and end."""
    states = [state]
    first, state = modulator.segment(signal, 1, 2, quadrature, 0, HALF, state, gain=GAIN)
    states.append(state)
    second, state = modulator.segment(signal, 1, 2, quadrature, HALF, WINDOW, state, gain=GAIN)
    states.append(state)
    return first + second, states


def exact(signal, quadrature):
    """The signature that an unquantized loop would count: sum of h q g x."""
    return sum((1 if n < HALF else -1) ** 2 * modulator.square_wave(n, 1, quadrature) * GAIN * signal(n)
               for n in range(WINDOW))


def tone(amplitude, phase_deg, offset=0):
    return lambda n: modulator.tone(n + offset, 0.0, {1: (amplitude, math.radians(phase_deg))})


def time_shared_log(signal_i, signal_q, state=0.7):
    i11, first = run_window(signal_i, False, state)
    i21, second = run_window(signal_q, True, first[-1])
    states = first + second[1:]
    lines = ["finished = 1", f"i11 = {i11}", f"i21 = {i21}"]
    lines += [f"state_{index} = {value:.9f}" for index, value in zip((0, 144, 288, 432, 576), states)]
    return "\n".join(lines) + "\n", i11, i21


def parallel_log(signal, state_i=0.7, state_q=-0.45):
    i11, states_i = run_window(signal, False, state_i)
    i21, states_q = run_window(signal, True, state_q)
    lines = ["finished = 1", f"i11 = {i11}", f"i21 = {i21}"]
    for side, states in (("i", states_i), ("q", states_q)):
        lines += [f"state_{side}_{index} = {value:.9f}" for index, value in zip((0, 144, 288), states)]
    return "\n".join(lines) + "\n", i11, i21


def test_zero_input_corrects_to_zero_from_any_start():
    flat = tone(0.0, 0.0)
    for state in (0.7, -0.3, 1.6, -1.9):
        text, _, _ = time_shared_log(flat, flat, state)
        result = zero_post.figures(text, "time_shared")
        assert result["i11_corrected"] == pytest.approx(0.0, abs=1e-6)
        assert result["i21_corrected"] == pytest.approx(0.0, abs=1e-6)


def test_time_shared_reads_the_exact_signatures_of_a_small_tone():
    signal_i, signal_q = tone(0.03, 30.0), tone(0.03, 30.0, offset=WINDOW)
    text, i11, i21 = time_shared_log(signal_i, signal_q)
    result = zero_post.figures(text, "time_shared")
    expected_i11, expected_i21 = exact(signal_i, False), exact(signal_q, True)
    assert abs(expected_i11) > 5 and abs(expected_i21) > 2 and expected_i21 < 0
    assert result["i11_corrected"] == pytest.approx(expected_i11, abs=1e-6)
    assert result["i21_corrected"] == pytest.approx(expected_i21, abs=1e-6)
    assert max(abs(i11 - expected_i11), abs(i21 - expected_i21)) > 0.1


def test_parallel_takes_each_signature_from_its_own_modulator():
    signal = tone(0.03, 30.0)
    text, _, _ = parallel_log(signal)
    result = zero_post.figures(text, "parallel")
    assert result["i11_corrected"] == pytest.approx(exact(signal, False), abs=1e-6)
    assert result["i21_corrected"] == pytest.approx(exact(signal, True), abs=1e-6)

    # the states of the other modulator give another answer
    swapped = text.replace("state_i_", "state_x_").replace("state_q_", "state_i_").replace("state_x_", "state_q_")
    other = zero_post.figures(swapped, "parallel")
    assert other["i11_corrected"] != pytest.approx(result["i11_corrected"], abs=0.1)


@pytest.mark.parametrize("change, message", [
    (("finished = 1", "finished = 0"), "did not finish"),
    (("state_288 =", "state_289 ="), "not printed"),
    (("i21 =", "i21 = -131072\nignored ="), "not a written count"),
    (("state_432 =", "state_432 = 4.5\nstale ="), "range"),
    (("i11 =", "i11 = nan\nstale ="), "not a written count"),
])
def test_missing_or_garbled_runs_are_refused(change, message):
    flat = tone(0.0, 0.0)
    text, _, _ = time_shared_log(flat, flat)
    with pytest.raises(ValueError, match=message):
        zero_post.figures(text.replace(*change), "time_shared")


def test_unknown_mode_is_refused():
    with pytest.raises(ValueError):
        zero_post.figures("finished = 1\n", "crosscheck")
