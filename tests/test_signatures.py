import math

import pytest

from model import modulator, signatures


def run_pair(harmonics, harmonic, periods, offset=0.0, dc=0.0):
    def signal(n):
        return modulator.tone(n, dc, harmonics)
    i1, state, r1 = modulator.window(signal, harmonic, periods, False, offset=offset)
    i2, _, r2 = modulator.window(signal, harmonic, periods, True, state=state, offset=offset)
    return i1, i2, r1, r2


def test_scale_known_answer():
    assert signatures.scale(2) == pytest.approx(275.02, abs=0.01)
    assert signatures.amplitude(137.51, 0.0, 2) == pytest.approx(0.5, rel=1e-4)


@pytest.mark.parametrize("periods", [0, 3, -2])
def test_bad_periods_refused(periods):
    with pytest.raises(ValueError):
        signatures.scale(periods)


def test_phase_sign():
    # the quadrature signature carries -sin phi, so a positive I2 means a negative phase
    half_sample = math.pi / 144
    assert signatures.phase(0.0, -10.0) == pytest.approx(math.pi / 2 + half_sample)
    assert signatures.phase(0.0, 10.0) == pytest.approx(-math.pi / 2 + half_sample)
    assert signatures.phase(10.0, 0.0, harmonic=3) == pytest.approx(3 * half_sample)


@pytest.mark.parametrize("phi1,phi3", [(math.pi / 2, -math.pi / 2), (-math.pi / 2, math.pi / 4),
                                       (math.pi / 4, math.pi / 2)])
def test_leak_removed_from_fundamental(phi1, phi3):
    harmonics = {1: (0.5, phi1), 3: (0.05, phi3)}
    i11, i21, _, _ = run_pair(harmonics, 1, 256)
    i13, i23, _, _ = run_pair(harmonics, 3, 256)
    c11, c21 = signatures.fundamental_without_leak(i11, i21, i13, i23, 256, 256)
    assert signatures.amplitude(c11, c21, 256) == pytest.approx(0.5, rel=1e-3)
    assert math.degrees(signatures.phase(c11, c21)) == pytest.approx(math.degrees(phi1), abs=0.5)
    assert signatures.amplitude(i13, i23, 256) == pytest.approx(0.05, rel=5e-3)


def test_leak_with_wrong_sign_is_caught():
    harmonics = {1: (0.5, math.pi / 2), 3: (0.05, math.pi / 2)}
    i11, i21, _, _ = run_pair(harmonics, 1, 256)
    i13, i23, _, _ = run_pair(harmonics, 3, 256)
    wrong = signatures.amplitude(i11 - i13 / 3.0, i21 - i23 / 3.0, 256)
    assert abs(wrong / 0.5 - 1.0) > 0.05


def test_offset_cancels_and_dc_reads():
    i1, i2, _, _ = run_pair({1: (0.3, 0.4)}, 1, 2, offset=0.05)
    expected = signatures.scale(2) * 0.3
    assert i1 == pytest.approx(expected * math.cos(0.4), abs=4)
    assert i2 == pytest.approx(-expected * math.sin(0.4), abs=4)
    i0, _, _, _ = run_pair({}, 0, 2, dc=0.1)
    assert signatures.dc_level(i0, 2) == pytest.approx(0.1, abs=4 / (1.5 * 288))


def test_residues_make_signature_exact():
    harmonics = {1: (0.5, 0.7)}
    i1, i2, r1, r2 = run_pair(harmonics, 1, 2)
    # the sampled half waves see the tone half a sample early
    ideal = signatures.scale(2) * 0.5
    seen = 0.7 - math.pi / 144
    exact_1 = signatures.without_residues(i1, *r1)
    exact_2 = signatures.without_residues(i2, *r2)
    assert exact_1 == pytest.approx(ideal * math.cos(seen), abs=0.05)
    assert exact_2 == pytest.approx(-ideal * math.sin(seen), abs=0.05)
    assert abs(i1 - ideal * math.cos(seen)) > 0.2


def test_error_pct():
    assert signatures.error_pct(0.525, 0.5) == pytest.approx(5.0)
    assert signatures.error_pct(0.475, 0.5) == pytest.approx(-5.0)
    with pytest.raises(ValueError):
        signatures.error_pct(0.5, 0.0)
