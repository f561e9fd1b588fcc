"""Amplitude, harmonics and settling of the tone generator's staircase at the analyzer's sampling instants."""

import math
import pathlib

import numpy

SAMPLES = 144
LEVELS = 36
HARMONICS = tuple(range(2, 8))
AMPLITUDE_VREF = 0.5
VREF_V = 0.8
SETTLE_BAND = 1e-3
WAVE_COLUMNS = ("time", "vdiff", "p1", "p2")


def level_of_phase(phase):
    """Level n of the sample at phase p, so that the sample is sin(2.5 n degrees) of the period."""
    if not 0 <= phase < SAMPLES:
        raise ValueError(f"phase {phase} is outside 0 to {SAMPLES - 1}")
    if phase <= LEVELS:
        return phase
    if phase <= 3 * LEVELS:
        return 2 * LEVELS - phase
    return phase - SAMPLES


def check_samples(samples):
    values = numpy.asarray(samples, dtype=float)
    if values.shape != (SAMPLES,):
        raise ValueError(f"{values.size} samples, not one period of {SAMPLES}")
    if not numpy.all(numpy.isfinite(values)):
        raise ValueError("a sample is not a number")
    return values


def harmonic_amplitudes(samples, highest=HARMONICS[-1]):
    """Peak amplitude of harmonics 1 to highest of one period of samples, in the samples' unit."""
    values = check_samples(samples)
    spectrum = numpy.fft.rfft(values)
    return {k: 2.0 * abs(spectrum[k]) / SAMPLES for k in range(1, highest + 1)}


def level_figures(samples, vref=VREF_V):
    """Amplitude against 0.5 Vref and harmonics 2 to 7 in dBc of one period of differential samples."""
    if not vref > 0:
        raise ValueError(f"Vref of {vref} V")
    amplitudes = harmonic_amplitudes(samples)
    fundamental = amplitudes[1]
    if not fundamental > 0:
        raise ValueError("the samples carry no fundamental")
    figures = {
        "amplitude_mv": 1e3 * fundamental,
        "amplitude_error_pct": 100.0 * (fundamental / (AMPLITUDE_VREF * vref) - 1.0),
    }
    for k in HARMONICS:
        figures[f"h{k}_dbc"] = 20.0 * math.log10(max(amplitudes[k], 1e-30) / fundamental)
    figures["hmax_dbc"] = max(figures[f"h{k}_dbc"] for k in HARMONICS)
    return figures


def aligned(samples):
    """The period turned so that sample p sits at phase p of sin(2 pi p / N)."""
    values = check_samples(samples)
    reference = numpy.sin(2.0 * numpy.pi * numpy.arange(SAMPLES) / SAMPLES)
    scores = [float(numpy.dot(numpy.roll(values, -shift), reference)) for shift in range(SAMPLES)]
    return numpy.roll(values, -int(numpy.argmax(scores)))


def pair_error_pct(samples, vref=VREF_V):
    """Half the largest difference between the two samples of one level, in percent of A.

    Each level is reached once from below and once from above in a period, so a step that has
    not settled shows as a difference between the two.
    """
    values = aligned(samples)
    mirror = numpy.roll(values[::-1], 2 * LEVELS + 1)
    return 100.0 * float(numpy.max(numpy.abs(values - mirror))) / 2.0 / (AMPLITUDE_VREF * vref)


def taps_samples(taps):
    """One period of differential samples from tap voltages, taps mapping level n to volts."""
    missing = [n for n in range(-LEVELS, LEVELS + 1) if n not in taps]
    if missing:
        raise ValueError(f"no tap for levels {missing}")
    levels = [level_of_phase(phase) for phase in range(SAMPLES)]
    return check_samples([taps[n] - taps[-n] for n in levels])


def read_wave(path):
    """Columns time, vdiff, p1 and p2 of the deck's wrdata file."""
    path = pathlib.Path(path)
    lines = path.read_text().split("\n")
    names = lines[0].split()
    missing = [name for name in WAVE_COLUMNS if name not in names]
    if missing:
        raise ValueError(f"{path} has no column {', '.join(missing)}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != len(names):
            raise ValueError(f"{path}:{number} has {len(fields)} fields, not {len(names)}")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise ValueError(f"{path}:{number}: {error}") from None
    table = numpy.array(rows)
    if table.shape[0] < 2 or not numpy.all(numpy.isfinite(table)):
        raise ValueError(f"{path} holds no waveform")
    wave = {name: table[:, names.index(name)] for name in WAVE_COLUMNS}
    if not numpy.all(numpy.diff(wave["time"]) > 0):
        raise ValueError(f"{path}: time does not increase")
    return wave


def crossings(time, values, level, rising):
    """Times at which values cross level upwards (rising) or downwards, linearly interpolated."""
    above = values >= level
    if rising:
        index = numpy.nonzero(~above[:-1] & above[1:])[0]
    else:
        index = numpy.nonzero(above[:-1] & ~above[1:])[0]
    share = (level - values[index]) / (values[index + 1] - values[index])
    return time[index] + share * (time[index + 1] - time[index])


def clocks(wave, vdd):
    """(phase 2 rise, phase 1 rise, phase 1 fall) of the last whole clocks, one period of them."""
    if not vdd > 0:
        raise ValueError(f"supply of {vdd} V")
    time = wave["time"]
    p1_rise = crossings(time, wave["p1"], vdd / 2, True)
    p1_fall = crossings(time, wave["p1"], vdd / 2, False)
    p2_rise = crossings(time, wave["p2"], vdd / 2, True)
    found = []
    for fall in p1_fall:
        rises = p1_rise[p1_rise < fall]
        if rises.size == 0:
            continue
        steps = p2_rise[p2_rise < rises[-1]]
        if steps.size == 0:
            continue
        found.append((steps[-1], rises[-1], fall))
    if len(found) < SAMPLES:
        raise ValueError(f"{len(found)} whole clocks in the waveform, not {SAMPLES}")
    return found[-SAMPLES:]


def sampled(wave, vdd):
    """The differential output at the last 144 falling edges of phase 1."""
    falls = [fall for _, _, fall in clocks(wave, vdd)]
    return check_samples(numpy.interp(falls, wave["time"], wave["vdiff"]))


def settling(wave, vdd, vref=VREF_V):
    """Margins of the output against 0.1% of A of its value at the end of phase 1.

    For each clock, the last instant after the code's step (phase 2 rise) at which the output
    differs from its value at the end of phase 1 by more than the band; the margin is the time
    from that instant to the end of phase 1, and the kick's settling the time from the start
    of phase 1 to it. The worst clock gives both figures.
    """
    band = SETTLE_BAND * AMPLITUDE_VREF * vref
    time, vdiff = wave["time"], wave["vdiff"]
    margins, kicks = [], []
    for step, start, end in clocks(wave, vdd):
        final = float(numpy.interp(end, time, vdiff))
        inside = (time >= step) & (time <= end)
        outside = time[inside][numpy.abs(vdiff[inside] - final) > band]
        last = float(outside[-1]) if outside.size else step
        margins.append(end - last)
        kicks.append(max(0.0, last - start))
    return {"settle_margin_ns": 1e9 * min(margins), "kick_settle_ns": 1e9 * max(kicks)}
