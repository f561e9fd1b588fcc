import math

import numpy
import pytest

from model import loopback, modulator, tone_levels

N = tone_levels.SAMPLES


def period(amplitude=0.4, parts=(), start=0):
    """One period of A sin plus harmonics given as (k, dBc, phase in degrees), from phase start."""
    n = numpy.arange(start, start + N)
    values = amplitude * numpy.sin(2 * numpy.pi * n / N)
    for k, dbc, phase in parts:
        values += amplitude * 10 ** (dbc / 20) * numpy.sin(2 * numpy.pi * k * n / N + math.radians(phase))
    return values


def test_third_harmonic_read_back():
    figures = tone_levels.level_figures(period(parts=((3, -60.0, 40.0),)))
    assert figures["h3_dbc"] == pytest.approx(-60.0, abs=0.5)
    assert figures["hmax_dbc"] == pytest.approx(-60.0, abs=0.5)
    assert abs(figures["amplitude_error_pct"]) < 1e-6


def test_amplitude_factor_of_two():
    assert tone_levels.level_figures(period(0.2))["amplitude_error_pct"] == pytest.approx(-50.0)
    assert tone_levels.level_figures(period(0.8))["amplitude_error_pct"] == pytest.approx(100.0)


def test_worst_harmonic_in_both_orders():
    first = tone_levels.level_figures(period(parts=((2, -55.0, 0.0), (5, -65.0, 0.0))))
    second = tone_levels.level_figures(period(parts=((2, -65.0, 0.0), (5, -55.0, 0.0))))
    assert first["hmax_dbc"] == pytest.approx(-55.0, abs=0.1)
    assert second["hmax_dbc"] == pytest.approx(-55.0, abs=0.1)
    assert first["h2_dbc"] == pytest.approx(second["h5_dbc"], abs=0.1)


def test_levels_of_the_period():
    levels = [tone_levels.level_of_phase(p) for p in range(N)]
    assert levels[0] == 0 and levels[36] == 36 and levels[72] == 0 and levels[108] == -36
    assert levels[37] == 35 and levels[143] == -1
    with pytest.raises(ValueError):
        tone_levels.level_of_phase(N)


def test_taps_make_a_sine_and_a_swapped_pair_turns_it():
    taps = {n: 0.85 + 0.1 * math.sin(math.radians(2.5 * n)) for n in range(-36, 37)}
    samples = tone_levels.taps_samples(taps)
    assert numpy.allclose(samples, period(0.2))
    swapped = dict(taps)
    swapped[3], swapped[-3] = taps[-3], taps[3]
    figures = tone_levels.level_figures(tone_levels.taps_samples(swapped))
    assert figures["hmax_dbc"] > -50
    del taps[5]
    with pytest.raises(ValueError):
        tone_levels.taps_samples(taps)


def test_alignment_and_pair_error():
    values = period(start=17)
    assert numpy.allclose(tone_levels.aligned(values), period())
    assert tone_levels.pair_error_pct(values) < 1e-9
    # a step that lags leaves each level short of where it heads
    lagging = period()
    lagging = lagging - 0.05 * (lagging - numpy.roll(lagging, 1))
    assert tone_levels.pair_error_pct(lagging) > 0.1


def test_garbled_samples_refused():
    with pytest.raises(ValueError):
        tone_levels.level_figures(period()[:-1])
    bad = period()
    bad[7] = float("nan")
    with pytest.raises(ValueError):
        tone_levels.level_figures(bad)
    with pytest.raises(ValueError):
        tone_levels.level_figures(numpy.zeros(N))


def wave(tau_ns=20.0, kick_v=0.01, clocks=150, vdd=1.8, swap_edges=False):
    """A staircase with an exponential kick at each phase 1 start, on a 1 ns grid."""
    period_ns = 1e9 / 1.152e6
    time = numpy.arange(0.0, clocks * period_ns, 1.0)
    clock = (time % period_ns) / period_ns
    p1 = numpy.where(clock < 0.5, vdd, 0.0)
    p2 = numpy.where((clock > 0.51) & (clock < 0.99), vdd, 0.0)
    if swap_edges:
        p1, p2 = p2, p1
    index = numpy.floor(time / period_ns)
    level = 0.4 * numpy.sin(2 * numpy.pi * index / N)
    since = (clock * period_ns)
    vdiff = level - kick_v * numpy.exp(-since / tau_ns)
    return {"time": time * 1e-9, "vdiff": vdiff, "p1": p1, "p2": p2}


def test_settling_of_the_kick():
    fast = tone_levels.settling(wave(tau_ns=20.0), 1.8)
    slow = tone_levels.settling(wave(tau_ns=80.0), 1.8)
    # 10 mV into a 0.4 mV band about the value at the end of phase 1, 434.5 ns on
    for figures, tau in ((fast, 20.0), (slow, 80.0)):
        left = 10.0 * math.exp(-434.5 / tau)
        assert figures["kick_settle_ns"] == pytest.approx(tau * math.log(10.0 / (0.4 + left)), abs=1.5)
    assert slow["settle_margin_ns"] < fast["settle_margin_ns"]


def test_sampling_on_the_falling_edge_of_phase_1():
    samples = tone_levels.sampled(wave(kick_v=0.0), 1.8)
    assert tone_levels.level_figures(samples)["amplitude_error_pct"] == pytest.approx(0.0, abs=0.01)
    swapped = tone_levels.settling(wave(swap_edges=True), 1.8)
    assert swapped != tone_levels.settling(wave(), 1.8)


def test_wave_file_refused_when_short_or_garbled(tmp_path):
    path = tmp_path / "tone_wave.txt"
    path.write_text("time vdiff p1\n0 0 0\n1e-9 0 0\n")
    with pytest.raises(ValueError):
        tone_levels.read_wave(path)
    path.write_text("time vdiff p1 p2\n0 0 0 0\n1e-9 x 0 0\n")
    with pytest.raises(ValueError):
        tone_levels.read_wave(path)
    path.write_text("time vdiff p1 p2\n0 0 0 0\n1e-9 0 0 0\n")
    with pytest.raises(ValueError):
        tone_levels.sampled(tone_levels.read_wave(path), 1.8)
    with pytest.raises(FileNotFoundError):
        tone_levels.read_wave(tmp_path / "missing.txt")


def test_loopback_reads_its_own_harmonic():
    clean = period(0.5) / 1.0
    distorted = period(0.5, parts=((2, -40.0, 30.0),))
    ideal = modulator.Circuit()
    assert loopback.figures(ideal, clean, periods=64)["loopback_hmax_dbc"] < -60
    figures = loopback.figures(ideal, distorted, periods=64)
    assert figures["loopback_h2_dbc"] == pytest.approx(-40.0, abs=1.0)
    assert figures["loopback_a1_vref"] == pytest.approx(0.5, rel=0.01)
    with pytest.raises(ValueError):
        loopback.figures(ideal, clean[:100], periods=64)


def test_taps_post_reads_every_tap():
    import tone_taps_post

    taps = {n: 0.2 * math.sin(math.radians(2.5 * n)) for n in range(-36, 37)}
    log = "".join(f"{tone_taps_post.name_of(n)} = {value:.6e}\n" for n, value in taps.items())
    figures = tone_taps_post.figures(log)
    assert figures["amplitude_error_pct"] == pytest.approx(0.0, abs=1e-3)
    assert figures["hmax_dbc"] < -100
    with pytest.raises(ValueError):
        tone_taps_post.figures(log.replace("tap_p7 =", "tap_q7 ="))


def test_loopback_against_the_designed_amplitude(tmp_path):
    import loopback_post
    from test_tone_post import synthetic_log

    designed = loopback_post.designed_amplitude()
    assert designed == pytest.approx(0.5, rel=2e-3)
    log = synthetic_log(amplitude=designed, phase=0.0)
    assert abs(loopback_post.figures(log, designed)["a1_error_pct"]) < 4.5
    assert loopback_post.figures(synthetic_log(amplitude=designed / 2, phase=0.0), designed)["a1_error_pct"] < -40
    with pytest.raises(ValueError):
        loopback_post.figures(log.replace("finished = 1", "finished = 0"), designed)
    empty = tmp_path / "string.spice"
    empty.write_text(".subckt sieve_tone_string TOP BOTTOM\n.ends\n")
    with pytest.raises(ValueError):
        loopback_post.designed_amplitude(empty)
