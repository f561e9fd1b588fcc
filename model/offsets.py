"""Offsets of the modulator, referred to its integrator state in DAC steps.

With the summing nodes held at v_os (SN less SP, the orientation of OUTP less OUTN) in every phi2,
the sampling and DAC capacitors take (Cs + Cdac) v_os from Cf on top of their own packets:

    u[n+1] = u[n] + g q(n) x(n) - d(n) + (1 + g) v_os / Vref
    d(n)   = +1 if Vstep u[n] + v_os >= v_cmp, else -1,   Vstep = Cdac Vref / Cf

where v_cmp is the comparator's trip point on OUTP less OUTN. The half-window flip removes the
constant term, so only the residues of the state at the window boundaries remain.
"""

import math

from . import modulator, signatures

VREF = 0.8
STEP_OVER_VREF = 2.0 / 6.0
SAMPLES_BEFORE_WINDOW = 11


def offset_per_sample(ota_offset, vref=VREF, gain=signatures.GAIN):
    """(1 + g) v_os / Vref, in DAC steps a sample."""
    value = (1.0 + gain) * ota_offset / vref
    if not math.isfinite(value) or abs(value) >= 1.0:
        raise ValueError(f"an OTA offset of {ota_offset} V overloads the modulator")
    return value


def threshold(ota_offset, comparator_offset, vref=VREF):
    """The comparator's trip point on the state u, in DAC steps."""
    step = STEP_OVER_VREF * vref
    value = (comparator_offset - ota_offset) / step
    if not math.isfinite(value) or abs(value) >= 1.0:
        raise ValueError(f"a comparator offset of {comparator_offset} V is outside the state's range")
    return value


def zero_input(ota_offset, comparator_offset, harmonic=1, periods=2, vref=VREF):
    """I1k and I2k with zero input, the sequencer's windows run back to back after reset."""
    offset = offset_per_sample(ota_offset, vref)
    trip = threshold(ota_offset, comparator_offset, vref)

    def silent(n):
        return 0.0

    # the analog runs from reset while the sequencer waits for its first window
    state = 0.0
    for _ in range(SAMPLES_BEFORE_WINDOW):
        state += offset - (1 if state >= trip else -1)

    in_phase, state, _ = modulator.window(silent, harmonic, periods, False, state=state,
                                          offset=offset, threshold=trip)
    quadrature, _, _ = modulator.window(silent, harmonic, periods, True, state=state,
                                        offset=offset, threshold=trip)
    return in_phase, quadrature
