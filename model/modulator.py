"""Ideal first-order modulator with square-wave input modulation, sample by sample."""

import math

from . import signatures


def square_wave(n, harmonic, quadrature, samples=signatures.SAMPLES):
    if harmonic == 0:
        return 1
    length = samples // harmonic
    shift = length // 4 if quadrature else 0
    return 1 if (n - shift) % length < length // 2 else -1


def tone(n, offset, harmonics, samples=signatures.SAMPLES):
    """x(n) in Vref: offset plus sum A_k sin(2 pi k n / N + phi_k); harmonics maps k to (A_k, phi_k)."""
    value = offset
    for k, (amp, phi) in harmonics.items():
        value += amp * math.sin(2.0 * math.pi * k * n / samples + phi)
    return value


def window(signal, harmonic, periods, quadrature, state=0.0, gain=signatures.GAIN,
           samples=signatures.SAMPLES, offset=0.0, threshold=0.0):
    """Run one window; returns the signature, the state after it and the residues.

    signal(n) gives x(n) in Vref for sample n of the window. offset is the modulator's own input
    offset in counts a sample, which the half-window flip removes, and threshold the comparator's
    in DAC steps of the integrator state. The residues are the integrator state in DAC steps at
    the window's start, middle and end.
    """
    total = periods * samples
    half = total // 2
    count = 0
    residues = [residue(state)]
    for n in range(total):
        flip = 1 if n < half else -1
        q = square_wave(n, harmonic, quadrature, samples) * flip
        bit = 1 if state >= threshold else -1
        # the bit decided before sample n is integrated with sample n
        state += gain * q * signal(n) + offset - bit
        next_bit = 1 if state >= threshold else -1
        count += flip * next_bit
        if n == half - 1:
            residues.append(residue(state))
    residues.append(residue(state))
    return count, state, residues


def residue(state):
    """The state less the bit it will feed back, in DAC steps."""
    return state - (1 if state >= 0 else -1)
