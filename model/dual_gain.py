"""Gains of modulators I and Q from integrator steps of their two cores, and the cross-check in the model."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import blocks, dual, harmonics  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "model" / "decks" / "dual_gain.sp"
CORES = ("i", "q")

# steps of the deck: D high in even cycles, zero input in the first three, the input against
# the DAC in the last three
ZERO_STEPS = (2, 3, 4)
INPUT_STEPS = (5, 6, 7)
GAIN_RANGE = (1.2, 1.8)
STEP_RANGE = (0.2, 0.35)

TONE = 0.5
PERIODS = 512
PHASES = (15.0, 60.0, 110.0, 165.0, 230.0, 295.0)


def read_cycles(log, name, cycles):
    values = {cycle: blocks.read_figure(log, f"{name}_{cycle}") for cycle in cycles}
    if any(abs(value) > 10 for value in values.values()):
        raise ValueError(f"{name}: a measure of the deck failed: {values}")
    return values


def against_dac(steps, first):
    """DAC step of three successive steps, weighted 1, -2, 1 and signed by D.

    The weights take out a constant charge a cycle and its linear drift, which the core's
    start-up still leaves at a few parts in 1e4 of a step. With D high the output falls, so a
    healthy core gives a negative figure.
    """
    sign = 1 if first % 2 == 0 else -1
    return sign * (steps[first] - 2.0 * steps[first + 1] + steps[first + 2]) / 4.0


def core_gain(log, core):
    """Cs/Cdac of one core: (step without input - step with it) / (step without) x Vref / Vin."""
    cycles = range(ZERO_STEPS[0], INPUT_STEPS[-1] + 2)
    states = read_cycles(log, f"state_{core}", cycles)
    steps = {cycle: states[cycle + 1] - states[cycle] for cycle in cycles[:-1]}
    without = against_dac(steps, ZERO_STEPS[0])
    with_input = against_dac(steps, INPUT_STEPS[0])
    if not STEP_RANGE[0] < -without < STEP_RANGE[1]:
        raise ValueError(f"core {core}: DAC step {without} V is not a step of Cdac Vref / Cf against D")

    vin = read_cycles(log, "vin", cycles[:-1])
    vref = read_cycles(log, "vref", cycles[:-1])
    applied = (sum(vin[cycle] for cycle in INPUT_STEPS) - sum(vin[cycle] for cycle in ZERO_STEPS)) / 3.0
    reference = sum(vref.values()) / len(vref)
    if not applied > 0.05 or not reference > 0.5:
        raise ValueError(f"core {core}: input {applied} V or reference {reference} V not as the deck sets them")

    gain = (without - with_input) / without * reference / applied
    if not GAIN_RANGE[0] < gain < GAIN_RANGE[1]:
        raise ValueError(f"core {core}: gain {gain} is not a gain of this modulator")
    return gain


def mismatch_pct(gain_i, gain_q):
    return 100.0 * (gain_q / gain_i - 1.0)


def model_errors(gain_i, gain_q, phases=PHASES, periods=PERIODS):
    """Worst amplitude errors over the phases, in percent, of the cross-check mean and of parallel.

    Each is against a single modulator whose gain is the mean of the two. The modulators are
    ideal apart from their gains, because the gain is all that the two cores differ by here.
    """
    units = (dual.Modulator(gain=gain_i), dual.Modulator(gain=gain_q))
    single = dual.Modulator(gain=(gain_i + gain_q) / 2.0)
    crossed, together = [], []
    for degrees in phases:
        tone = dual.tone({1: (TONE, math.radians(degrees))})
        reference, _ = dual.time_shared(tone, 1, periods, single)
        expected = dual.read(reference, periods).amplitude
        windows, _ = dual.cross_check(tone, 1, periods, units)
        middle = dual.mean(*dual.by_modulator(*windows))
        # the cross-check's first window is the parallel mode
        crossed.append(100.0 * (dual.read(middle, periods).amplitude / expected - 1.0))
        together.append(100.0 * (dual.read(windows[0], periods).amplitude / expected - 1.0))
    return harmonics.worst(crossed), harmonics.worst(together)


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    text = blocks.deck(DECK.read_text(), os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"])
    log = blocks.simulate("dual_gain", text, folder)

    gain_i, gain_q = (core_gain(log, core) for core in CORES)
    crossed, together = model_errors(gain_i, gain_q)
    print(f"gain_i = {gain_i:.6f}")
    print(f"gain_q = {gain_q:.6f}")
    print(f"gain_mismatch_pct = {mismatch_pct(gain_i, gain_q):.5f}")
    print(f"crosscheck_mean_error_pct = {crossed:.5f}")
    print(f"parallel_error_pct = {together:.5f}")
    blocks.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
