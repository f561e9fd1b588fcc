"""The analyzer reading the generator's own staircase, on the model."""

import math

from . import harmonics, modulator, signatures

PERIODS = 512
READ = (1, 2, 3, 4)


def staircase(levels_vref):
    """x(n) of the window's sample n, from one period of levels in Vref starting at phase 0."""
    levels = list(levels_vref)
    if len(levels) != signatures.SAMPLES:
        raise ValueError(f"{len(levels)} levels, not one period of {signatures.SAMPLES}")
    if not all(math.isfinite(level) for level in levels):
        raise ValueError("a level is not a number")

    def signal(n):
        return levels[n % signatures.SAMPLES]

    return signal


def read(circuit, levels_vref, periods=PERIODS):
    """Amplitudes of harmonics 1 to 4 in Vref, each from an in-phase and a quadrature window."""
    signal = staircase(levels_vref)
    state = harmonics.run_in(circuit)
    amplitudes = {}
    for k in READ:
        in_phase, state, _ = modulator.window(signal, k, periods, False, state=state, circuit=circuit)
        quadrature, state, _ = modulator.window(signal, k, periods, True, state=state, circuit=circuit)
        amplitudes[k] = signatures.amplitude(in_phase, quadrature, periods)
    return amplitudes


def figures(circuit, levels_vref, periods=PERIODS):
    amplitudes = read(circuit, levels_vref, periods)
    fundamental = amplitudes[1]
    if not fundamental > 0:
        raise ValueError("the analyzer read no fundamental")
    result = {"loopback_a1_vref": fundamental}
    for k in READ[1:]:
        result[f"loopback_h{k}_dbc"] = 20.0 * math.log10(max(amplitudes[k], 1e-30) / fundamental)
    result["loopback_hmax_dbc"] = max(result[f"loopback_h{k}_dbc"] for k in READ[1:])
    return result
