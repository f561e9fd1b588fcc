"""Overload flag of one modulator's window, read from its bits and chopping polarities, and its
study on the model with the corner's block parameters and the integrator's swing."""

import dataclasses
import math
import pathlib
import random
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import modulator, parameters, signatures  # noqa: E402

RUN_LIMIT = 30
EDGE_RUN = 6
EDGE_CARRY = 1

# longest carry that the statistics keep
CARRIES = 6


def check_window(bits, polarities):
    if len(bits) != len(polarities) or not bits:
        raise ValueError(f"a window needs as many polarities as bits, not {len(bits)} and {len(polarities)}")
    if any(value not in (-1, 1) for value in bits) or any(value not in (-1, 1) for value in polarities):
        raise ValueError("bits and polarities must each be +1 or -1")


def check_thresholds(run_limit, edge_run, edge_carry):
    for limit in (run_limit, edge_run, edge_carry):
        if isinstance(limit, bool) or not isinstance(limit, int) or limit < 1:
            raise ValueError(f"thresholds must be whole numbers of bits, not {limit!r}")


def counters(bits, polarities):
    """(run(n), after(n)) of every sample of one window."""
    check_window(bits, polarities)
    values = []
    run = after = 0
    for n in range(len(bits)):
        run = 1 if n == 0 or bits[n] != bits[n - 1] else run + 1
        if n > 0 and polarities[n] != polarities[n - 1]:
            after = 1
        elif after:
            after += 1
        values.append((run, after))
    return values


def flagged(bits, polarities, run_limit=RUN_LIMIT, edge_run=EDGE_RUN, edge_carry=EDGE_CARRY):
    """The window's overload flag."""
    check_thresholds(run_limit, edge_run, edge_carry)
    return any(run >= run_limit or (run >= edge_run and after >= edge_carry and run > after)
               for run, after in counters(bits, polarities))


@dataclasses.dataclass(frozen=True)
class Statistics:
    """The longest run of a window and, for each carry c = 1 to CARRIES, the longest run(n) with
    after(n) >= c and run(n) > after(n), or zero where there is none."""

    run: int
    edge: tuple

    def edge_run(self, carry):
        if not 1 <= carry <= len(self.edge):
            raise ValueError(f"carry {carry} is outside 1 to {len(self.edge)}")
        return self.edge[carry - 1]

    def carry(self, edge_run):
        """The longest carry with which a run of at least edge_run bits crossed an edge."""
        return max((c for c in range(1, len(self.edge) + 1) if self.edge[c - 1] >= edge_run), default=0)

    def flagged(self, run_limit=RUN_LIMIT, edge_run=EDGE_RUN, edge_carry=EDGE_CARRY):
        check_thresholds(run_limit, edge_run, edge_carry)
        return self.run >= run_limit or self.edge_run(edge_carry) >= edge_run


def statistics(bits, polarities):
    longest = 0
    edge = [0] * CARRIES
    for run, after in counters(bits, polarities):
        longest = max(longest, run)
        if run > after:
            for c in range(min(after, CARRIES)):
                edge[c] = max(edge[c], run)
    return Statistics(longest, tuple(edge))


@dataclasses.dataclass(frozen=True)
class Case:
    """One window of x(n) = offset + sum A_j sin(2 pi j n / N + phi_j) in Vref, with harmonics
    holding (j, A_j, phi_j in degrees), started from the integrator state start in DAC steps."""

    offset: float
    harmonics: tuple
    harmonic: int
    quadrature: bool
    periods: int
    start: float
    seed: int

    def signal(self):
        # x(n) repeats every N samples, so one period is computed and indexed
        tones = {j: (amplitude, math.radians(phase)) for j, amplitude, phase in self.harmonics}
        table = [modulator.tone(n, self.offset, tones) for n in range(signatures.SAMPLES)]
        return lambda n: table[n % signatures.SAMPLES]

    def span(self):
        return abs(self.offset) + sum(abs(amplitude) for _, amplitude, _ in self.harmonics)

    def label(self):
        parts = [f"B {self.offset:+.3f}"] if self.offset else []
        parts += [f"A{j} {amplitude:.3f} at {phase:.0f} deg" for j, amplitude, phase in self.harmonics]
        window = "quadrature" if self.quadrature else "in phase"
        return (f"{', '.join(parts)} Vref, k {self.harmonic} {window}, M {self.periods}, "
                f"start {self.start:+.2f} steps, seed {self.seed}")


class Watched:
    """A circuit that keeps the largest state it has left."""

    def __init__(self, circuit):
        self.circuit = circuit
        self.threshold = circuit.threshold
        self.peak = 0.0

    def step(self, state, packet):
        state = self.circuit.step(state, packet)
        self.peak = max(self.peak, abs(state))
        return state

    def bit(self, state):
        return self.circuit.bit(state)


@dataclasses.dataclass(frozen=True)
class Window:
    case: Case
    statistics: Statistics
    peak: float


def run_window(circuit, case):
    """The case on a copy of the circuit that draws its noise with the case's own seed."""
    trace = []
    watched = Watched(dataclasses.replace(circuit, seed=case.seed))
    modulator.window(case.signal(), case.harmonic, case.periods, case.quadrature, state=case.start,
                     circuit=watched, trace=trace)
    bits = [bit for bit, _ in trace]
    polarities = [polarity for _, polarity in trace]
    return Window(case, statistics(bits, polarities), watched.peak)


def run_cases(circuit, cases):
    return [run_window(circuit, case) for case in cases]


HARMONICS = range(5)
WINDOWS = (False, True)
RANGE = 0.6
OVERLOAD = 0.9
# states that an in-range window can start from, inside +/- (1 + g 0.6) = 1.9 DAC steps
STARTS = (-1.85, -0.9, 0.0, 0.9, 1.85)
LONG_PERIODS = (4, 16, 64)
TONE_PHASES = tuple(range(0, 360, 30))
OVERLOAD_PHASES = tuple(range(0, 360, 15))
RANDOM_MIXES = 100
SEED = 1

# (B, ((j, A_j, phi_j), ...)) with |B| + sum A_j = 0.6 Vref
FIXED_MIXES = (
    (0.2, ((1, 0.4, 30.0),)),
    (-0.3, ((1, 0.3, 200.0),)),
    (0.0, ((1, 0.4, 60.0), (3, 0.2, 250.0))),
    (0.0, ((1, 0.45, 10.0), (2, 0.15, 100.0))),
    (0.0, ((1, 0.3, 45.0), (2, 0.1, 135.0), (3, 0.1, 225.0), (4, 0.1, 315.0))),
    (0.15, ((2, 0.15, 0.0), (3, 0.15, 90.0), (4, 0.15, 180.0))),
)


def each_window(offset, harmonics, periods, starts, seeds):
    for k in HARMONICS:
        for quadrature in WINDOWS:
            for start in starts:
                yield Case(offset, harmonics, k, quadrature, periods, start, next(seeds))


def seeds_of(group, seed=SEED):
    """Noise seeds of one group of cases, apart from those of every other group."""
    first = (10 * seed + group) * 1_000_000
    return iter(range(first, first + 1_000_000))


def mixes(count, seed=SEED):
    """The fixed mixes, then seeded random ones of B and A1 to A4 with |B| + sum A_j = 0.6 Vref."""
    drawn = list(FIXED_MIXES)
    draw = random.Random(seed)
    for _ in range(count):
        weights = [draw.random() for _ in range(5)]
        scale = RANGE / sum(weights)
        offset = draw.choice((-1, 1)) * weights[0] * scale
        tones = tuple((j, weights[j] * scale, draw.uniform(0.0, 360.0)) for j in range(1, 5))
        drawn.append((offset, tones))
    return drawn


def in_range_cases(seed=SEED):
    seeds = seeds_of(0, seed)
    draw = random.Random(seed)

    # dc at the edge of the range
    for offset in (RANGE, -RANGE):
        yield from each_window(offset, (), 2, STARTS, seeds)

    # single harmonics at full range
    for j in range(1, 5):
        for phase in TONE_PHASES:
            yield from each_window(0.0, ((j, RANGE, float(phase)),), 2, STARTS[::2], seeds)

    # mixes
    for offset, tones in mixes(RANDOM_MIXES, seed):
        yield from each_window(offset, tones, 2, (draw.uniform(STARTS[0], STARTS[-1]),), seeds)

    # longer windows
    for offset, tones in ((RANGE, ()), (0.0, ((1, RANGE, 45.0),)), (0.0, ((4, RANGE, 20.0),)),
                          FIXED_MIXES[4]):
        for periods in LONG_PERIODS:
            yield from each_window(offset, tones, periods, (STARTS[3],), seeds)
    for offset, tones in ((-RANGE, ()), FIXED_MIXES[4]):
        yield from each_window(offset, tones, 512, (STARTS[1],), seeds)


def overload_cases(swing, seed=SEED):
    """A 0.9 Vref fundamental at every k and window, from rest and from either rail."""
    seeds = seeds_of(1, seed)
    if not 0.0 < swing < math.inf:
        raise ValueError(f"overload cases need a finite swing, not {swing}")
    for phase in OVERLOAD_PHASES:
        yield from each_window(0.0, ((1, OVERLOAD, float(phase)),), 2, (-swing, 0.0, swing), seeds)
    for phase in OVERLOAD_PHASES[::4]:
        yield from each_window(0.0, ((1, OVERLOAD, float(phase)),), 4, (-swing, 0.0, swing), seeds)
    for phase in OVERLOAD_PHASES[::6][:2]:
        yield from each_window(0.0, ((1, OVERLOAD, float(phase)),), 512, (0.0,), seeds)


def worst(windows, key, largest=True):
    """The window with the largest (or smallest) key of its statistics."""
    if not windows:
        raise ValueError("no windows to judge")
    pick = max if largest else min
    return pick(windows, key=lambda window: key(window.statistics))


def summary(in_range, overload, run_limit=RUN_LIMIT, edge_run=EDGE_RUN, edge_carry=EDGE_CARRY):
    """Counts of both sets and, for each threshold, its figure's largest value in range and its
    smallest over the overload windows that the other clause leaves to it, with their cases.

    A margin is the number of bits by which a figure can move before its verdict changes, so a
    negative margin is a wrong verdict.
    """
    check_thresholds(run_limit, edge_run, edge_carry)
    for window in in_range:
        if window.case.span() > RANGE + 1e-9:
            raise ValueError(f"in-range case outside the range: {window.case.label()}")
    for window in overload:
        if window.case.span() < OVERLOAD - 1e-9:
            raise ValueError(f"overload case inside {OVERLOAD} Vref: {window.case.label()}")

    def flags(window):
        return window.statistics.flagged(run_limit, edge_run, edge_carry)

    figures = {
        "inrange_windows": len(in_range),
        "inrange_flagged": sum(flags(window) for window in in_range),
        "overload_windows": len(overload),
        "overload_missed": sum(not flags(window) for window in overload),
        "inrange_state_max": round(max(window.peak for window in in_range), 4),
    }
    cases = {}

    def extremes(name, statistic, left, threshold):
        window = worst(in_range, statistic)
        figures[f"inrange_{name}_max"] = statistic(window.statistics)
        cases[f"inrange_{name}_max"] = window.case
        figures[f"{name}_margin_in_range"] = threshold - 1 - statistic(window.statistics)
        if left:
            window = worst(left, statistic, largest=False)
            figures[f"overload_{name}_min"] = statistic(window.statistics)
            cases[f"overload_{name}_min"] = window.case
            figures[f"{name}_margin_overload"] = statistic(window.statistics) - threshold

    # runs, over the overload windows that no edge run flags
    extremes("run", lambda stats: stats.run,
             [window for window in overload if window.statistics.edge_run(edge_carry) < edge_run], run_limit)

    # edge runs and carries, over the overload windows whose runs stay short
    short = [window for window in overload if window.statistics.run < run_limit]
    extremes("edge_run", lambda stats: stats.edge_run(edge_carry), short, edge_run)
    extremes("carry", lambda stats: stats.carry(edge_run), short, edge_carry)
    return figures, cases


def onset(circuit, amplitudes, phases=TONE_PHASES[::3], seed=SEED):
    """Over rising fundamentals (k = 0 to 4, both windows, M = 2, a few phases, from rest): the
    last amplitude at which no window flags, and the first from which every window does."""
    seeds = seeds_of(2, seed)
    quiet, flagged_from, any_yet = None, None, False
    for amplitude in sorted(amplitudes):
        verdicts = [window.statistics.flagged() for window in run_cases(circuit, (
            case for phase in phases
            for case in each_window(0.0, ((1, amplitude, float(phase)),), 2, (0.0,), seeds)))]
        any_yet = any_yet or any(verdicts)
        if not any_yet:
            quiet = amplitude
        if not all(verdicts):
            flagged_from = None
        elif flagged_from is None:
            flagged_from = amplitude
    return quiet, flagged_from


def smallest_clip(circuit, clips, phases=OVERLOAD_PHASES[::2], seed=SEED):
    """The smallest of the clips, taken from the largest down, at which every 0.9 Vref window at
    M = 2 from rest is still flagged, or None if the largest already misses one."""
    seeds = seeds_of(3, seed)
    held = None
    for clip in sorted(clips, reverse=True):
        clipped = dataclasses.replace(circuit, swing=clip)
        cases = [case for phase in phases
                 for case in each_window(0.0, ((1, OVERLOAD, float(phase)),), 2, (0.0,), seeds)]
        if not all(window.statistics.flagged() for window in run_cases(clipped, cases)):
            break
        held = clip
    return held


def report(figures):
    """Print the study of the corner whose block figures, swing included, are given."""
    circuit = parameters.circuit(figures, noise=True, seed=SEED, clip=True)
    for name in parameters.SWING:
        print(f"{name} = {figures[name]:.6g}")
    print(f"swing_steps = {circuit.swing:.4f}")
    print(f"run_limit = {RUN_LIMIT}")
    print(f"edge_run = {EDGE_RUN}")
    print(f"edge_carry = {EDGE_CARRY}")

    in_range = run_cases(circuit, in_range_cases())
    overload = run_cases(circuit, overload_cases(circuit.swing))
    results, cases = summary(in_range, overload)
    for name, value in results.items():
        print(f"{name} = {value}")
    for name, case in cases.items():
        print(f"case of {name}: {case.label()}")

    quiet, flagged_from = onset(circuit, [round(RANGE + 0.01 * step, 2) for step in range(31)])
    if quiet is None or flagged_from is None:
        raise RuntimeError(f"the sweep from {RANGE} to {OVERLOAD} Vref flags at its start or never everywhere")
    print(f"onset_quiet_up_to_vref = {quiet:.2f}")
    print(f"onset_every_window_from_vref = {flagged_from:.2f}")

    clip = smallest_clip(circuit, [circuit.swing] + [0.25 * step for step in range(8, 25)
                                                     if 0.25 * step < circuit.swing])
    if clip is None:
        raise RuntimeError("the 0.9 Vref windows are not all flagged at the corner's own swing")
    print(f"overload_clip_min_steps = {clip:.2f}")
