import math

import pytest

import tone_post
from model import modulator


def synthetic_log(gain=1.5, phase=math.pi / 6, amplitude=0.5):
    """Log of an ideal modulator run as the tone deck prints it, states before each boundary."""
    harmonics = {1: (amplitude, phase)}
    states = {}
    state = 0.3
    counts = []
    for window, quadrature in enumerate((False, True)):
        def signal(n, offset=window * 288):
            return modulator.tone(n + offset, 0.0, harmonics)
        states[window * 288] = state
        count, state_end, _ = modulator.window(signal, 1, 2, quadrature, state=state, gain=gain)
        counts.append(count)
        states[window * 288 + 144] = run_half(signal, quadrature, state, gain)
        state = state_end
    states[576] = state
    lines = ["finished = 1", f"i11 = {counts[0]}", f"i21 = {counts[1]}"]
    lines += [f"state_{index} = {value:.6f}" for index, value in sorted(states.items())]
    return "\n".join(lines) + "\n"


def run_half(signal, quadrature, state, gain):
    for n in range(144):
        q = modulator.square_wave(n, 1, quadrature)
        bit = 1 if state >= 0 else -1
        state += gain * q * signal(n) - bit
    return state


def test_exact_gain_reads_zero_error():
    result = tone_post.figures(synthetic_log())
    assert result["a1_gain_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert abs(result["a1_error_pct"]) < 4.2


def test_two_percent_low_gain_is_seen():
    result = tone_post.figures(synthetic_log(gain=1.47))
    assert result["a1_gain_error_pct"] == pytest.approx(-2.0, abs=0.05)


def test_known_counts():
    # 0.5 Vref at 30 degrees gives 119.1 and -68.8 counts at M = 2
    text = synthetic_log().splitlines()
    text[1], text[2] = "i11 = 119", "i21 = -69"
    result = tone_post.figures("\n".join(text))
    assert result["a1_error_pct"] == pytest.approx(0.03, abs=0.05)
    assert result["a1_phase_deg"] == pytest.approx(31.3, abs=0.2)
    # 0.5 Vref of 0.8 V is 400 mV differential
    assert result["a1_amplitude_vref"] == pytest.approx(0.5001, abs=0.0003)
    assert result["a1_amplitude_mv"] == pytest.approx(400.1, abs=0.3)
    text[1], text[2] = "i11 = 60", "i21 = -34"
    assert tone_post.figures("\n".join(text))["a1_error_pct"] == pytest.approx(-50.0, abs=0.5)
    text[1], text[2] = "i11 = 119", "i21 = 69"
    assert tone_post.figures("\n".join(text))["a1_phase_deg"] == pytest.approx(-28.8, abs=0.2)


def test_second_phase_reads_zero_error():
    result = tone_post.figures(synthetic_log(phase=5 * math.pi / 4))
    assert result["a1_gain_error_pct"] == pytest.approx(0.0, abs=0.05)
    assert result["a1_phase_deg"] == pytest.approx(-135.0, abs=1.5)


def test_known_counts_at_225_degrees():
    # 0.5 Vref at 225 degrees gives -99.3 and 95.1 counts at M = 2
    text = synthetic_log(phase=5 * math.pi / 4).splitlines()
    text[1], text[2] = "i11 = -99", "i21 = 95"
    result = tone_post.figures("\n".join(text))
    assert result["a1_error_pct"] == pytest.approx(-0.22, abs=0.05)
    assert result["a1_phase_deg"] == pytest.approx(-134.9, abs=0.2)


@pytest.mark.parametrize("edit", [
    ("finished = 1", "finished = 0"),
    ("i11 = ", "i11x = "),
    ("state_144 = ", "state_14 = "),
])
def test_bad_log_fails(edit):
    with pytest.raises(ValueError):
        tone_post.figures(synthetic_log().replace(*edit))


@pytest.mark.parametrize("text", ["", "i11 = 11.9\n", "state_0 = 40\n"])
def test_garbled_values_fail(text):
    log = synthetic_log()
    key = text.split(" =")[0]
    if key:
        log = "\n".join(line for line in log.splitlines() if not line.startswith(key + " "))
        log += "\n" + text
    else:
        log = text
    with pytest.raises(ValueError):
        tone_post.figures(log)


def test_printed_twice_fails():
    with pytest.raises(ValueError):
        tone_post.figures(synthetic_log() + "i11 = 3\n")
