"""Third harmonic and leak-corrected fundamental recovered by the model over long windows."""

import math

from . import modulator, signatures

RUN_IN = 11


def dbc(level):
    return 10.0 ** (level / 20.0)


def worst(values):
    """The value farthest from zero, keeping its sign."""
    values = list(values)
    if not values or not all(math.isfinite(value) for value in values):
        raise ValueError(f"no finite values to judge: {values}")
    return max(values, key=abs)


def pair(circuit, harmonics, harmonic, periods, state):
    """In-phase then quadrature window, back to back as the sequencer runs them."""
    def signal(n):
        return modulator.tone(n, 0.0, harmonics)
    in_phase, state, _ = modulator.window(signal, harmonic, periods, False, state=state, circuit=circuit)
    quadrature, state, _ = modulator.window(signal, harmonic, periods, True, state=state, circuit=circuit)
    return in_phase, quadrature, state


def run_in(circuit):
    state = 0.0
    for _ in range(RUN_IN):
        state = circuit.step(state, -circuit.bit(state))
    return state


def third_harmonic_error(circuit, fundamental, level_dbc, phase_1, phase_3, periods):
    """Error of A3 over M periods in percent, for A1 at phase_1 and A3 at phase_3 (radians)."""
    third = fundamental * dbc(level_dbc)
    harmonics = {1: (fundamental, phase_1), 3: (third, phase_3)}
    i13, i23, _ = pair(circuit, harmonics, 3, periods, run_in(circuit))
    return signatures.error_pct(signatures.amplitude(i13, i23, periods), third)


def fundamental_error(circuit, fundamental, level_dbc, phase_1, phase_3, periods, periods_3):
    """Error of A1 over M periods after the A3/3 leak is removed, k = 3 over periods_3."""
    harmonics = {1: (fundamental, phase_1), 3: (fundamental * dbc(level_dbc), phase_3)}
    i11, i21, state = pair(circuit, harmonics, 1, periods, run_in(circuit))
    i13, i23, _ = pair(circuit, harmonics, 3, periods_3, state)
    c11, c21 = signatures.fundamental_without_leak(i11, i21, i13, i23, periods, periods_3)
    return signatures.error_pct(signatures.amplitude(c11, c21, periods), fundamental)
