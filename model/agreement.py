"""Signatures of the model restarted from a transistor run at each half window."""

import collections
import math

from . import modulator, signatures

# counts of the two halves of a window (the second already negated by the flip) and the
# residues, state less the bit it feeds back, at the start and end of each half
Halves = collections.namedtuple("Halves", "first second first_start first_end second_start second_end")


def continuous(signature, start, middle, end):
    """Halves of a run that carries its state across the middle; only their sum is known."""
    return Halves(signature, 0, start, middle, middle, end)


def corrected(halves):
    """Signature less the quantizer residues at the ends of each half.

    Each half sums d = y + r(start) - r(end), and the second half enters negated.
    """
    values = tuple(halves)
    if not all(math.isfinite(value) for value in values):
        raise ValueError(f"a count or residue is not a number: {values}")
    return (halves.first + halves.second - halves.first_start + halves.first_end
            + halves.second_start - halves.second_end)


def differences(model, transistor):
    """Model minus transistors, raw and residue-corrected."""
    raw = model.first + model.second - (transistor.first + transistor.second)
    return raw, corrected(model) - corrected(transistor)


def restarted(signal, harmonic, periods, quadrature, start, middle, circuit):
    """Model halves of one window, each begun at a transistor (state, bit)."""
    total = periods * signatures.SAMPLES
    half = total // 2
    first, first_end = modulator.segment(signal, harmonic, periods, quadrature, 0, half,
                                         start[0], circuit, bit=start[1])
    second, second_end = modulator.segment(signal, harmonic, periods, quadrature, half, total,
                                           middle[0], circuit, bit=middle[1])

    def residue(state):
        return state - circuit.bit(state)

    return Halves(first, second, start[0] - start[1], residue(first_end), middle[0] - middle[1],
                  residue(second_end))
