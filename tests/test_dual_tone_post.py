import math

import pytest

import dual_tone_post
from model import modulator

WINDOW = 288


def run_window(signal, quadrature, state, gain):
    """Signature and the states at the window's start, middle and end."""
    states = [state]
    first, state = modulator.segment(signal, 1, 2, quadrature, 0, WINDOW // 2, state, gain=gain)
    states.append(state)
    second, state = modulator.segment(signal, 1, 2, quadrature, WINDOW // 2, WINDOW, state, gain=gain)
    states.append(state)
    return first + second, states


def synthetic_log(gain_i=1.5, gain_q=1.5, phase=math.pi / 6, amplitude=0.5, mode="crosscheck"):
    harmonics = {1: (amplitude, phase)}
    lines = ["finished = 1"]
    states = {"i": {}, "q": {}}
    state = {"i": 0.3, "q": -0.4}
    windows = 2 if mode == "crosscheck" else 1
    names = (("i11", "i21"), ("i11_swapped", "i21_swapped"))
    for window in range(windows):
        def signal(n, offset=window * WINDOW):
            return modulator.tone(n + offset, 0.0, harmonics)
        # first window: I in phase, Q in quadrature; second window swapped
        roles = (("i", False), ("q", True)) if window == 0 else (("q", False), ("i", True))
        for name, (side, quadrature) in zip(names[window], roles):
            gain = gain_i if side == "i" else gain_q
            count, side_states = run_window(signal, quadrature, state[side], gain)
            lines.append(f"{name} = {count}")
            for offset, value in zip((0, 144, 288), side_states):
                states[side][window * WINDOW + offset] = value
            state[side] = side_states[-1]
    for side in "iq":
        lines += [f"state_{side}_{index} = {value:.6f}" for index, value in sorted(states[side].items())]
    return "\n".join(lines) + "\n"


@pytest.mark.parametrize("mode", ["parallel", "crosscheck"])
def test_matched_modulators_read_the_tone(mode):
    result = dual_tone_post.figures(synthetic_log(mode=mode), mode)
    assert result["a1_gain_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert abs(result["a1_error_pct"]) < 4.2
    assert result["a1_phase_deg"] == pytest.approx(30.0, abs=2.0)
    assert result["a1_amplitude_mv"] == pytest.approx(400.0, abs=17.0)


def test_cross_check_difference_of_matched_modulators_is_quantization():
    result = dual_tone_post.figures(synthetic_log(), "crosscheck")
    assert abs(result["di11"]) <= 8 and abs(result["di21"]) <= 8
    assert result["di11_corrected"] == pytest.approx(0.0, abs=0.01)
    assert result["di21_corrected"] == pytest.approx(0.0, abs=0.01)


@pytest.mark.parametrize("gain_i,gain_q", [(1.5, 1.5 * 1.02), (1.5 * 1.02, 1.5)])
def test_gain_mismatch_shows_in_the_difference_and_the_mean_removes_it(gain_i, gain_q):
    result = dual_tone_post.figures(synthetic_log(gain_i=gain_i, gain_q=gain_q), "crosscheck")
    # 2% of the exact 120.5 and -66.1 counts (the sampled waves sit half a sample early), I11
    # from modulator I first and I21 from modulator Q first
    sign = 1 if gain_i > gain_q else -1
    assert result["di11_corrected"] == pytest.approx(sign * 0.02 * 120.5, abs=0.03)
    assert result["di21_corrected"] == pytest.approx(-sign * 0.02 * -66.1, abs=0.03)
    assert result["mean_gain_error_pct"] == pytest.approx(1.0, abs=0.02)


def test_dead_modulator_is_flagged():
    result = dual_tone_post.figures(synthetic_log(gain_q=0.0), "crosscheck")
    assert abs(result["di11"]) > 100


@pytest.mark.parametrize("edit", [("finished = 1", "finished = 0"), ("i21 = ", "i21 = 0.5 + "),
                                  ("i11_swapped = ", "i11_swapped = -131072\nx = "),
                                  ("state_q_144 = ", "state_q_144 = 7 + ")])
def test_garbled_or_unwritten_input_fails(edit):
    log = synthetic_log().replace(*edit, 1)
    with pytest.raises(ValueError):
        dual_tone_post.figures(log, "crosscheck")


def test_missing_figure_and_unknown_mode_fail():
    log = "\n".join(line for line in synthetic_log().splitlines() if not line.startswith("state_i_432"))
    with pytest.raises(ValueError):
        dual_tone_post.figures(log, "crosscheck")
    with pytest.raises(ValueError):
        dual_tone_post.figures(synthetic_log(mode="parallel"), "timeshared")
