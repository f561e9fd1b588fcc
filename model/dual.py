"""Modes of the dual configuration: modulators I and Q on one clock, one bias network and one tone.

Each modulator reads I1k = c A_k cos phi_k or I2k = -c A_k sin phi_k, c = g M N (2/pi) / Vref,
with its own gain g, and the second window of a mode begins on the sample after the first ends.
"""

import collections
import dataclasses
import math

from . import modulator, signatures

HARMONICS = 4
MAX_PERIODS = 512
MAX_FREQUENCY_ERROR = 0.01

# quantization leaves each signature within 4 counts of c A_k cos phi_k (or -c A_k sin phi_k)
QUANTIZATION_COUNTS = 4
GAIN_BUDGET = 0.01

Pair = collections.namedtuple("Pair", "in_phase quadrature")
Counts = collections.namedtuple("Counts", "modulator_i modulator_q")
Reading = collections.namedtuple("Reading", "amplitude phase_deg")


@dataclasses.dataclass(frozen=True)
class Modulator:
    """One modulator: what separates it from an ideal one, and its input gain Cs/Cdac."""

    circuit: modulator.Circuit = dataclasses.field(default_factory=modulator.Circuit)
    gain: float = signatures.GAIN

    def __post_init__(self):
        if not isinstance(self.circuit, modulator.Circuit):
            raise ValueError(f"{self.circuit!r} is not a modulator circuit")
        if not real(self.gain) or not self.gain > 0.0:
            raise ValueError(f"a modulator's gain must be a positive number, not {self.gain!r}")


def real(value):
    return isinstance(value, (int, float)) and not isinstance(value, bool) and math.isfinite(value)


def check_window(harmonic, periods):
    if isinstance(harmonic, bool) or not isinstance(harmonic, int) or not 0 <= harmonic <= HARMONICS:
        raise ValueError(f"no harmonic {harmonic!r}")
    if (isinstance(periods, bool) or not isinstance(periods, int) or periods % 2
            or not 2 <= periods <= MAX_PERIODS):
        raise ValueError(f"M must be even, 2 to {MAX_PERIODS}, not {periods!r}")


def check_units(units):
    if len(units) != 2 or not all(isinstance(unit, Modulator) for unit in units):
        raise ValueError(f"the dual configuration has two modulators, not {units!r}")


def tone(harmonics, offset=0.0, error=0.0):
    """x(n) in Vref, n counted from the first sample of the first window.

    harmonics maps k to (A_k, phi_k in radians). The tone runs at (1 + error) times the clock's
    144th, so over a window of M periods it turns by 360 M error degrees against the square wave.
    """
    if not real(error) or abs(error) > MAX_FREQUENCY_ERROR:
        raise ValueError(f"a relative frequency error of {error!r} is not a number within 1%")
    if not real(offset):
        raise ValueError(f"offset {offset!r} is not a number")
    for k, (amplitude, phase) in harmonics.items():
        if not (real(amplitude) and real(phase)):
            raise ValueError(f"harmonic {k} is not a finite amplitude and phase")
    period = signatures.SAMPLES / (1.0 + error)

    def signal(n):
        return modulator.tone(n, offset, harmonics, period)

    return signal


def window(signal, start, harmonic, periods, quadrature, unit, state):
    """One window of one modulator, begun at sample start; its count and the state after it."""
    def shifted(n):
        return signal(start + n)

    count, state, _ = modulator.window(shifted, harmonic, periods, quadrature, state=state,
                                       gain=unit.gain, circuit=unit.circuit)
    return count, state


def time_shared(signal, harmonic, periods, unit, state=0.0):
    """In-phase then quadrature window on one modulator, back to back."""
    check_window(harmonic, periods)
    length = periods * signatures.SAMPLES
    in_phase, state = window(signal, 0, harmonic, periods, False, unit, state)
    quadrature, state = window(signal, length, harmonic, periods, True, unit, state)
    return Pair(in_phase, quadrature), state


def parallel(signal, harmonic, periods, units, states=(0.0, 0.0)):
    """One window: modulator I on the in-phase wave, modulator Q on the quadrature wave."""
    check_window(harmonic, periods)
    check_units(units)
    in_phase, state_i = window(signal, 0, harmonic, periods, False, units[0], states[0])
    quadrature, state_q = window(signal, 0, harmonic, periods, True, units[1], states[1])
    return Pair(in_phase, quadrature), (state_i, state_q)


def cross_check(signal, harmonic, periods, units, states=(0.0, 0.0)):
    """The parallel window, then one with the roles swapped; the counts of each window."""
    check_window(harmonic, periods)
    check_units(units)
    length = periods * signatures.SAMPLES
    first_i, state_i = window(signal, 0, harmonic, periods, False, units[0], states[0])
    first_q, state_q = window(signal, 0, harmonic, periods, True, units[1], states[1])
    second_i, state_i = window(signal, length, harmonic, periods, True, units[0], state_i)
    second_q, state_q = window(signal, length, harmonic, periods, False, units[1], state_q)
    return (Counts(first_i, first_q), Counts(second_i, second_q)), (state_i, state_q)


def check_signatures(*groups):
    for group in groups:
        if len(group) != 2 or not all(real(value) for value in group):
            raise ValueError(f"signatures missing or not numbers: {group!r}")


def by_modulator(first, second):
    """Each modulator's in-phase and quadrature signatures from the two cross-check windows."""
    check_signatures(first, second)
    first, second = Counts(*first), Counts(*second)
    return (Pair(first.modulator_i, second.modulator_i),
            Pair(second.modulator_q, first.modulator_q))


def mean(pair_i, pair_q):
    """The mean of each signature over the two modulators, which has the mean of their gains."""
    check_signatures(pair_i, pair_q)
    return Pair(*((value_i + value_q) / 2.0 for value_i, value_q in zip(pair_i, pair_q)))


def difference(pair_i, pair_q):
    """Modulator I less modulator Q, signature by signature."""
    check_signatures(pair_i, pair_q)
    return Pair(*(value_i - value_q for value_i, value_q in zip(pair_i, pair_q)))


def failed(pair_i, pair_q, budget=GAIN_BUDGET):
    """True when the modulators disagree by more than quantization and the gain budget allow.

    Both windows see the same tone only when it is exactly the 144th of the clock, as the
    on-chip tone is, so only then does a difference mean a failed modulator.
    """
    middle = mean(pair_i, pair_q)
    return any(abs(step) > 2 * QUANTIZATION_COUNTS + budget * abs(level)
               for step, level in zip(difference(pair_i, pair_q), middle))


def gain_ratio(pair_i, pair_q):
    """Gain of modulator Q over that of modulator I, from the amplitudes each one read."""
    check_signatures(pair_i, pair_q)
    reference = math.hypot(*pair_i)
    if reference == 0.0:
        raise ValueError("modulator I read no tone")
    return math.hypot(*pair_q) / reference


def read(pair, periods, harmonic=1, gain=signatures.GAIN):
    """Amplitude in Vref and phase in degrees, with the design gain, as the analyzer reports them."""
    check_signatures(pair)
    check_window(harmonic, periods)
    pair = Pair(*pair)
    return Reading(signatures.amplitude(pair.in_phase, pair.quadrature, periods, gain),
                   math.degrees(signatures.phase(pair.in_phase, pair.quadrature, harmonic)))
