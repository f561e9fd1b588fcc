"""First-order modulator with square-wave input modulation, sample by sample.

The integrator state u is in DAC steps (Cdac Vref / Cf at the output). Sample n of a window adds

    u[n+1] = clip((1 - leak) u[n] + settled(g q(n) x(n) - d(n)) + offset + noise(n))
    d(n)   = +1 if u[n] >= threshold, else -1

and the counter adds h(n) d(n+1), the bit decided on the state that sample n left. The clip holds
the state within the integrator's swing.
"""

import dataclasses
import math
import random

from . import signatures


@dataclasses.dataclass
class Circuit:
    """What separates the modulator from an ideal one, in DAC steps of the state.

    leak is the fraction of the state that each charge transfer loses to the OTA's finite gain.
    A packet moves the output by packet x step_v volts in a phase of phase_ns, at slew_v_per_ns
    while the step exceeds slew x tau and with time constant tau_ns after; tau_ns of zero leaves
    every packet whole. noise is the rms in DAC steps added to each sample, drawn with seed.
    swing is the largest state the integrator's output can hold, either way.
    """

    leak: float = 0.0
    offset: float = 0.0
    threshold: float = 0.0
    noise: float = 0.0
    seed: int = 1
    tau_ns: float = 0.0
    slew_v_per_ns: float = math.inf
    phase_ns: float = math.inf
    step_v: float = 0.8 / 3.0
    swing: float = math.inf

    def __post_init__(self):
        values = (self.leak, self.offset, self.threshold, self.noise, self.tau_ns, self.step_v)
        if not all(math.isfinite(value) for value in values):
            raise ValueError(f"circuit parameters must be finite: {self}")
        if not 0.0 <= self.leak < 1.0 or self.noise < 0.0 or self.tau_ns < 0.0 or self.step_v <= 0.0:
            raise ValueError(f"circuit parameters out of range: {self}")
        if self.slew_v_per_ns <= 0.0 or self.phase_ns <= 0.0:
            raise ValueError(f"slew rate and phase length must be positive: {self}")
        if not self.swing > 0.0:
            raise ValueError(f"swing must be positive: {self}")
        self.random = random.Random(self.seed)

    def settled(self, packet):
        """The part of a packet that reaches the output by the end of the phase."""
        if self.tau_ns == 0.0:
            return packet
        volts = abs(packet) * self.step_v
        linear = self.slew_v_per_ns * self.tau_ns
        if volts <= linear:
            reached = volts * (1.0 - math.exp(-self.phase_ns / self.tau_ns))
        else:
            slewing = volts / self.slew_v_per_ns - self.tau_ns
            if slewing >= self.phase_ns:
                reached = self.slew_v_per_ns * self.phase_ns
            else:
                reached = volts - linear * math.exp(-(self.phase_ns - slewing) / self.tau_ns)
        return math.copysign(reached / self.step_v, packet)

    def step(self, state, packet):
        state = (1.0 - self.leak) * state + self.settled(packet) + self.offset
        if self.noise:
            state += self.random.gauss(0.0, self.noise)
        if abs(state) > self.swing:
            state = math.copysign(self.swing, state)
        return state

    def bit(self, state):
        return 1 if state >= self.threshold else -1


IDEAL = Circuit()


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


def segment(signal, harmonic, periods, quadrature, first, last, state, circuit=IDEAL,
            gain=signatures.GAIN, samples=signatures.SAMPLES, bit=None, trace=None):
    """Samples first to last - 1 of a window; returns their count and the state after them.

    bit, when given, is the bit already decided for sample first, as a transistor run left it.
    trace, when given, is a list that gets (d(n), p(n)) of each sample: the bit decided on the
    state that sample n left, and the polarity q(n) with which it was taken.
    """
    half = periods * samples // 2
    count = 0
    if bit is None:
        bit = circuit.bit(state)
    for n in range(first, last):
        flip = 1 if n < half else -1
        q = square_wave(n, harmonic, quadrature, samples) * flip
        state = circuit.step(state, gain * q * signal(n) - bit)
        bit = circuit.bit(state)
        count += flip * bit
        if trace is not None:
            trace.append((bit, q))
    return count, state


def window(signal, harmonic, periods, quadrature, state=0.0, gain=signatures.GAIN,
           samples=signatures.SAMPLES, offset=0.0, threshold=0.0, circuit=None, trace=None):
    """Run one window; returns the signature, the state after it and the residues.

    signal(n) gives x(n) in Vref for sample n of the window. Without a circuit, offset is the
    modulator's own input offset in counts a sample, which the half-window flip removes, and
    threshold the comparator's in DAC steps of the integrator state. The residues are the
    integrator state in DAC steps, less the bit it feeds back, at the window's start, middle
    and end. trace is passed to both halves, as in segment().
    """
    if circuit is None:
        circuit = Circuit(offset=offset, threshold=threshold)
    total = periods * samples
    half = total // 2
    residues = [residue(state, circuit.threshold)]
    first, state = segment(signal, harmonic, periods, quadrature, 0, half, state, circuit, gain, samples,
                           trace=trace)
    residues.append(residue(state, circuit.threshold))
    second, state = segment(signal, harmonic, periods, quadrature, half, total, state, circuit, gain, samples,
                            trace=trace)
    residues.append(residue(state, circuit.threshold))
    return first + second, state, residues


def residue(state, threshold=0.0):
    """The state less the bit it will feed back, in DAC steps."""
    return state - (1 if state >= threshold else -1)
