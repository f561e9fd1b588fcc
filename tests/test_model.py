import math

import pytest

from model import agreement, harmonics, modulator, parameters, signatures


def test_linear_settling_known_answer():
    circuit = modulator.Circuit(tau_ns=20.0, phase_ns=100.0, slew_v_per_ns=1.0, step_v=0.25)
    # 0.1 step is 25 mV, under slew x tau = 20 V... of linear range, so exp(-5) is left
    assert circuit.settled(0.1) == pytest.approx(0.1 * (1 - math.exp(-5.0)))
    assert circuit.settled(-0.1) == pytest.approx(-0.1 * (1 - math.exp(-5.0)))


def test_slewing_known_answer():
    # 1 V at 0.01 V/ns with tau 10 ns: linear below 0.1 V, slewing 90 ns, then 10 ns of tail
    circuit = modulator.Circuit(tau_ns=10.0, phase_ns=100.0, slew_v_per_ns=0.01, step_v=1.0)
    assert circuit.settled(1.0) == pytest.approx(1.0 - 0.1 * math.exp(-1.0))
    # a step that slews through the whole phase moves only slew x phase
    assert circuit.settled(-3.0) == pytest.approx(-1.0)


def test_leak_known_answer():
    # beta 0.5 and A = 1000 lose (1 - 0.5) / (0.5 x 1000) of the state each transfer
    assert parameters.leak(1000.0, 0.5) == pytest.approx(1e-3)
    circuit = modulator.Circuit(leak=1e-3)
    assert circuit.step(2.0, 0.0) == pytest.approx(1.998)
    with pytest.raises(ValueError):
        parameters.leak(0.5, 0.5)


def block_figures(**changes):
    figures = {"ota_gain": 1500.0, "feedback_phi2": 0.55, "tau_ns": 18.0, "slew_v_per_us": 60.0,
               "phi2_ns": 420.0, "ota_offset_v": 0.0, "comparator_offset_v": 0.0,
               "noise_phi2_vrms": 2e-4, "ktc_phi1_vrms": 1e-4}
    figures.update(changes)
    return figures


def test_circuit_from_block_figures():
    circuit = parameters.circuit(block_figures(ota_offset_v=0.02))
    assert circuit.leak == pytest.approx(0.45 / (0.55 * 1500.0))
    assert circuit.offset == pytest.approx(0.0625)
    assert circuit.noise == pytest.approx(math.hypot(2e-4, 1e-4) / (0.8 / 3))
    assert circuit.slew_v_per_ns == pytest.approx(0.06)
    assert parameters.circuit(block_figures(), noise=False).noise == 0.0


@pytest.mark.parametrize("figures", [
    {k: v for k, v in block_figures().items() if k != "tau_ns"},
    block_figures(ota_gain=float("nan")),
    block_figures(noise_phi2_vrms=-1.0),
])
def test_missing_or_garbled_block_figures_refused(figures):
    with pytest.raises(ValueError):
        parameters.circuit(figures)


def test_noise_is_seeded():
    first = modulator.Circuit(noise=0.1, seed=3)
    second = modulator.Circuit(noise=0.1, seed=3)
    assert [first.step(0.0, 0.0) for _ in range(5)] == [second.step(0.0, 0.0) for _ in range(5)]
    assert modulator.Circuit(noise=0.1, seed=4).step(0.0, 0.0) != modulator.Circuit(noise=0.1, seed=3).step(0.0, 0.0)


@pytest.mark.parametrize("values,expected", [([1.0, -3.0, 2.0], -3.0), ([-3.0, 1.0, 4.0], 4.0),
                                             ([4.0, -3.0], 4.0)])
def test_worst_keeps_sign_in_either_order(values, expected):
    assert harmonics.worst(values) == expected
    assert harmonics.worst(reversed(values)) == expected


@pytest.mark.parametrize("values", [[], [1.0, float("nan")]])
def test_worst_refuses_nothing_or_nan(values):
    with pytest.raises(ValueError):
        harmonics.worst(values)


def test_third_harmonic_recovered_and_lost_to_leak():
    ideal = harmonics.third_harmonic_error(modulator.IDEAL, 0.5, -40.0, 0.5, 1.9, 256)
    # 176 counts with at most 4 counts of quantization in each signature
    assert abs(ideal) < 3.3
    # an OTA of about 30 dB loses the harmonic's amplitude to the leak
    leaky = modulator.Circuit(leak=0.05)
    assert abs(harmonics.third_harmonic_error(leaky, 0.5, -40.0, 0.5, 1.9, 256)) > 10.0


def test_model_restarted_at_its_own_states_agrees():
    def signal(n):
        return modulator.tone(n, 0.0, {1: (0.5, 0.6)})
    circuit = modulator.Circuit(leak=1e-3)
    half = 144
    first, middle_state = modulator.segment(signal, 1, 2, False, 0, half, 0.3, circuit)
    second, end_state = modulator.segment(signal, 1, 2, False, half, 2 * half, middle_state, circuit)

    def residue(state):
        return state - circuit.bit(state)

    transistor = agreement.continuous(first + second, residue(0.3), residue(middle_state), residue(end_state))
    model = agreement.restarted(signal, 1, 2, False, (0.3, circuit.bit(0.3)),
                                (middle_state, circuit.bit(middle_state)), circuit)
    assert agreement.differences(model, transistor) == (0, pytest.approx(0.0, abs=1e-9))


def slipped_pair():
    """An ideal run whose state at the middle lies near the threshold, and the same run kicked
    across it there, as noise of a few hundredths of a step would do."""
    def signal(n):
        return modulator.tone(n, 0.0, {1: (0.5, 0.6)})
    half = 144
    ideal = modulator.IDEAL
    for tenth in range(-9, 10):
        start = tenth / 10.0
        before, state = modulator.segment(signal, 1, 2, False, 0, half - 1, start, ideal)
        last, middle = modulator.segment(signal, 1, 2, False, half - 1, half, state, ideal)
        if abs(middle) < 0.05:
            break
    else:
        raise AssertionError("no run passes the middle near the threshold")
    runs = []
    for middle_state in (middle, -middle - math.copysign(0.01, middle)):
        bit = ideal.bit(middle_state)
        second, end = modulator.segment(signal, 1, 2, False, half, 2 * half, middle_state, ideal)
        runs.append(agreement.continuous(before + bit + second, modulator.residue(start),
                                         modulator.residue(middle_state), modulator.residue(end)))
    return runs


def test_one_slip_across_the_middle():
    steady, slipped = slipped_pair()
    raw, exact = agreement.differences(slipped, steady)
    assert abs(raw) == 4
    assert abs(exact) < 0.5


def test_garbled_residue_refused():
    steady, _ = slipped_pair()
    with pytest.raises(ValueError):
        agreement.differences(steady._replace(first_end=float("nan")), steady)


def fundamental_error(degrees, start, level_dbc=None, phase_3=0.0, periods_3=16):
    """A1 error at M = 2 from the ideal modulator begun at a given state."""
    harmonics_in = {1: (0.5, math.radians(degrees))}
    if level_dbc is not None:
        harmonics_in[3] = (0.5 * harmonics.dbc(level_dbc), math.radians(phase_3))

    def signal(n):
        return modulator.tone(n, 0.0, harmonics_in)
    i11, state, _ = modulator.window(signal, 1, 2, False, state=start)
    i21, state, _ = modulator.window(signal, 1, 2, True, state=state)
    if level_dbc is not None:
        i13, state, _ = modulator.window(signal, 3, periods_3, False, state=state)
        i23, state, _ = modulator.window(signal, 3, periods_3, True, state=state)
        i11, i21 = signatures.fundamental_without_leak(i11, i21, i13, i23, 2, periods_3)
    return signatures.error_pct(signatures.amplitude(i11, i21, 2), 0.5)


def test_fundamental_at_worst_alignment_without_third_harmonic():
    # 4 counts in each of two signatures of 137.5 is 4.1% at 45 degrees; this grid finds 3.7%
    worst = harmonics.worst(fundamental_error(degrees, start / 10.0)
                            for degrees in range(0, 360, 3) for start in range(-10, 11))
    assert 3.0 < abs(worst) < 4.2


def test_fundamental_at_worst_alignment_with_third_harmonic():
    # -20 dBc, k = 3 over 8M periods adds at most 4/3 count / 8 to each corrected signature
    worst = harmonics.worst(fundamental_error(degrees, start / 10.0, -20.0, phase_3)
                            for degrees in range(0, 360, 9) for start in (-9, -3, 3, 9)
                            for phase_3 in (0, 90, 180, 270))
    assert 1.0 < abs(worst) < 5.0


def test_hd3_figures_of_the_ideal_modulator():
    from model import hd3
    figures = hd3.figures(modulator.IDEAL)
    assert abs(figures["a3_error_pct"]) < 3.3
    assert abs(figures["a3_deep_error_pct"]) < 5.0
    assert abs(figures["a1_corrected_error_pct"]) < 5.0


# integrator swing

def test_swing_in_steps_from_the_side_that_clips_first():
    for high, low in ((1.7, -1.6), (1.6, -1.7)):
        figures = block_figures(swing_high_v=high, swing_low_v=low)
        assert parameters.swing_steps(figures) == pytest.approx(6.0)
        assert parameters.circuit(figures, clip=True).swing == pytest.approx(6.0)
    assert parameters.circuit(block_figures(swing_high_v=1.7, swing_low_v=-1.6)).swing == math.inf


@pytest.mark.parametrize("figures", [
    block_figures(swing_high_v=1.7),
    block_figures(swing_high_v=1.7, swing_low_v=0.4),
    block_figures(swing_high_v=-1.7, swing_low_v=1.6),
    block_figures(swing_high_v=float("nan"), swing_low_v=-1.6),
])
def test_missing_or_garbled_swing_refused(figures):
    with pytest.raises(ValueError):
        parameters.swing_steps(figures)
    with pytest.raises(ValueError):
        parameters.circuit(figures, clip=True)


def test_clip_holds_the_state_either_way():
    circuit = modulator.Circuit(swing=2.0)
    assert circuit.step(1.5, 1.0) == 2.0
    assert circuit.step(-1.5, -1.0) == -2.0
    assert circuit.step(1.5, 0.25) == 1.75
    for swing in (0.0, -1.0, float("nan")):
        with pytest.raises(ValueError):
            modulator.Circuit(swing=swing)


def test_clip_changes_an_overloaded_window_only():
    def signal(amplitude):
        return lambda n: modulator.tone(n, 0.0, {1: (amplitude, 0.5)})

    clipped = modulator.Circuit(swing=3.0)
    inside = [modulator.window(signal(0.6), k, 2, True, circuit=circuit)
              for circuit in (modulator.IDEAL, clipped) for k in (1, 3)]
    assert inside[:2] == inside[2:]
    overloaded = [modulator.window(signal(0.9), 1, 2, False, circuit=circuit)[0]
                  for circuit in (modulator.IDEAL, clipped)]
    assert overloaded[0] != overloaded[1]


def test_trace_pairs_each_counted_bit_with_its_polarity():
    def signal(n):
        return modulator.tone(n, 0.1, {2: (0.4, 1.0)})

    trace = []
    count, _, _ = modulator.window(signal, 3, 2, True, state=0.4, trace=trace)
    assert len(trace) == 288
    flips = [1] * 144 + [-1] * 144
    polarities = [modulator.square_wave(n, 3, True) * flips[n] for n in range(288)]
    assert [polarity for _, polarity in trace] == polarities
    assert sum(flip * bit for flip, (bit, _) in zip(flips, trace)) == count
