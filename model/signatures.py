"""Signature arithmetic of the square-wave sigma-delta analyzer.

I1k = c [A_k cos phi_k + leak], I2k = c [-A_k sin phi_k + leak], c = g M N (2/pi) / Vref,
the leak of the third harmonic into k = 1 being (A3/3) cos phi3 and +(A3/3) sin phi3.
"""

import math

SAMPLES = 144
GAIN = 1.5


def scale(periods, gain=GAIN, samples=SAMPLES):
    """Counts per Vref of a harmonic's amplitude: c = g M N (2/pi)."""
    if periods <= 0 or periods % 2:
        raise ValueError(f"M must be even and positive, not {periods}")
    return gain * periods * samples * 2.0 / math.pi


def amplitude(in_phase, quadrature, periods, gain=GAIN, samples=SAMPLES):
    """A_k in units of Vref."""
    return math.hypot(in_phase, quadrature) / scale(periods, gain, samples)


def phase(in_phase, quadrature, harmonic=1, samples=SAMPLES):
    """phi_k in radians at the instant of the window's first sample.

    The delayed wave carries -sin phi_k. A half wave of N/(2k) samples is centred half a sample
    before its continuous counterpart, hence the k pi / N.
    """
    return math.atan2(-quadrature, in_phase) + harmonic * math.pi / samples


def dc_level(signature, periods, gain=GAIN, samples=SAMPLES):
    """B in units of Vref from I10."""
    if periods <= 0 or periods % 2:
        raise ValueError(f"M must be even and positive, not {periods}")
    return signature / (gain * periods * samples)


def fundamental_without_leak(i11, i21, i13, i23, periods_1, periods_3):
    """Remove the A3/3 leak from the k = 1 pair, with k = 3 over periods_3 scaled to periods_1."""
    ratio = periods_1 / periods_3
    return i11 - ratio * i13 / 3.0, i21 + ratio * i23 / 3.0


def without_residues(signature, start, middle, end):
    """Signature less the quantizer residues at the window's start, middle and end.

    Each half sums d = y + u(start) - u(end) over its samples, in counts of one DAC step,
    and the second half is subtracted.
    """
    return signature - start + 2.0 * middle - end


def error_pct(measured, expected):
    if expected == 0:
        raise ValueError("expected amplitude is zero")
    return 100.0 * (measured / expected - 1.0)
