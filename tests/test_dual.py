import math

import pytest

from model import dual, modulator

TONE = 0.5


def signal(degrees, error=0.0):
    return dual.tone({1: (TONE, math.radians(degrees))}, error=error)


def pair_of(gain_i, gain_q, degrees, periods=512):
    units = (dual.Modulator(gain=gain_i), dual.Modulator(gain=gain_q))
    windows, _ = dual.cross_check(signal(degrees), 1, periods, units)
    return windows


def single(gain, degrees, periods):
    pair, _ = dual.time_shared(signal(degrees), 1, periods, dual.Modulator(gain=gain))
    return dual.read(pair, periods)


# the modes

def test_modes_agree_on_a_matched_pair():
    # 0.5 Vref at M = 64 is about 4400 counts, so 4 counts of quantization are under 0.1%
    windows = pair_of(1.5, 1.5, 50.0, periods=64)
    shared = single(1.5, 50.0, 64)
    for pair in (windows[0], dual.mean(*dual.by_modulator(*windows))):
        reading = dual.read(pair, 64)
        assert reading.amplitude == pytest.approx(TONE, rel=2e-3)
        assert reading.phase_deg == pytest.approx(50.0, abs=0.2)
    assert shared.amplitude == pytest.approx(TONE, rel=2e-3)


def test_cross_check_swaps_the_waves():
    # modulator Q reads the in-phase wave in the second window, so its pair matches I's
    windows = pair_of(1.5, 1.5, 30.0, periods=16)
    pair_i, pair_q = dual.by_modulator(*windows)
    assert pair_i.in_phase == windows[0].modulator_i
    assert pair_i.quadrature == windows[1].modulator_i
    assert pair_q.in_phase == windows[1].modulator_q
    assert pair_q.quadrature == windows[0].modulator_q
    # c A cos 30 is about 950 counts at M = 16 and -c A sin 30 about -550
    assert pair_i.in_phase > 900 and pair_q.in_phase > 900
    assert pair_i.quadrature < -500 and pair_q.quadrature < -500


# gain mismatch

@pytest.mark.parametrize("gain_i,gain_q,ratio", [(1.5, 1.506, 1.004), (1.506, 1.5, 1 / 1.004)])
def test_gain_ratio_from_the_cross_check(gain_i, gain_q, ratio):
    # about 35,000 counts a signature at M = 512, so the ratio holds to about 1e-4
    for degrees in (20.0, 135.0):
        assert dual.gain_ratio(*dual.by_modulator(*pair_of(gain_i, gain_q, degrees))) == pytest.approx(
            ratio, abs=3e-4)


def test_cross_check_mean_cancels_the_mismatch():
    middle = (1.5 + 1.506) / 2
    for degrees in (0.0, 45.0, 90.0, 160.0, 250.0):
        windows = pair_of(1.5, 1.506, degrees)
        reference = single(middle, degrees, 512)
        crossed = dual.read(dual.mean(*dual.by_modulator(*windows)), 512)
        assert 100 * (crossed.amplitude / reference.amplitude - 1) == pytest.approx(0.0, abs=0.02)
        assert crossed.phase_deg == pytest.approx(reference.phase_deg, abs=0.01)

        # parallel reads cos with gain 1.5 and sin with 1.506
        phase = math.radians(degrees)
        moved = math.hypot(1.5 * math.cos(phase), 1.506 * math.sin(phase)) / middle
        parallel = dual.read(windows[0], 512)
        assert 100 * (parallel.amplitude / reference.amplitude - 1) == pytest.approx(100 * (moved - 1), abs=0.03)


def test_parallel_phase_moves_with_the_mismatch():
    # atan(1.004 tan 45 degrees) is 45.115 degrees
    windows = pair_of(1.5, 1.506, 45.0)
    reference = single(1.503, 45.0, 512)
    assert dual.read(windows[0], 512).phase_deg - reference.phase_deg == pytest.approx(0.1146, abs=0.01)
    windows = pair_of(1.506, 1.5, 45.0)
    assert dual.read(windows[0], 512).phase_deg - reference.phase_deg == pytest.approx(-0.1146, abs=0.01)


# a failed modulator or a role not swapped

def test_matched_pair_passes_and_half_gain_fails():
    assert not dual.failed(*dual.by_modulator(*pair_of(1.5, 1.506, 30.0, periods=64)))
    assert dual.failed(*dual.by_modulator(*pair_of(1.5, 0.75, 30.0, periods=64)))
    assert dual.failed(*dual.by_modulator(*pair_of(0.75, 1.5, 30.0, periods=64)))


def test_roles_not_swapped_are_caught():
    units = (dual.Modulator(), dual.Modulator())
    tone = signal(30.0)
    first, states = dual.parallel(tone, 1, 64, units)
    # the second window run again as parallel, I still on the in-phase wave
    length = 64 * 144
    again_i, _ = dual.window(tone, length, 1, 64, False, units[0], states[0])
    again_q, _ = dual.window(tone, length, 1, 64, True, units[1], states[1])
    pair_i, pair_q = dual.by_modulator(dual.Counts(*first), dual.Counts(again_i, again_q))
    # each difference is I11 - I21, c A (cos 30 + sin 30), about 6000 counts
    assert all(abs(step) > 5000 for step in dual.difference(pair_i, pair_q))
    assert dual.failed(pair_i, pair_q)


# a tone off the clock's 144th

def sinc(x):
    return math.sin(x) / x


@pytest.mark.parametrize("error", [1e-3, -1e-3])
def test_off_frequency_tone_parallel_and_time_shared(error):
    # the tone turns by 2 pi M error over a window; parallel loses only the average of that turn,
    # while time-shared reads cos and sin at two angles apart by the whole turn
    turn = 2 * math.pi * 64 * error
    loss = 100 * (sinc(turn / 2) - 1)
    units = (dual.Modulator(), dual.Modulator())
    shared_errors = []
    for degrees in (0.0, 40.0, 70.0, 100.0, 160.0, 200.0, 300.0):
        tone = signal(degrees, error)
        together, _ = dual.parallel(tone, 1, 64, units)
        shared, _ = dual.time_shared(tone, 1, 64, units[0])
        parallel_error = 100 * (dual.read(together, 64).amplitude / TONE - 1)
        shared_error = 100 * (dual.read(shared, 64).amplitude / TONE - 1)
        assert abs(parallel_error) < 5
        assert parallel_error == pytest.approx(loss, abs=0.2)

        # the half-sample centring of the square wave, pi/N, and the turn to the window's middle
        angle = math.radians(degrees) - math.pi / 144 + turn / 2
        expected = 100 * (sinc(turn / 2) * math.hypot(math.cos(angle), math.sin(angle + turn)) - 1)
        assert shared_error == pytest.approx(expected, abs=0.3)
        shared_errors.append(shared_error)
    assert max(abs(value) for value in shared_errors) > 15


def test_tone_at_the_144th_reads_alike_in_both_modes():
    units = (dual.Modulator(), dual.Modulator())
    for degrees in (0.0, 100.0):
        together, _ = dual.parallel(signal(degrees), 1, 64, units)
        shared, _ = dual.time_shared(signal(degrees), 1, 64, units[0])
        assert dual.read(together, 64).amplitude == pytest.approx(TONE, rel=2e-3)
        assert dual.read(shared, 64).amplitude == pytest.approx(TONE, rel=2e-3)


def test_windows_run_back_to_back():
    # the quadrature window of time-shared begins where the in-phase one ends
    tone = signal(10.0, 1e-3)
    unit = dual.Modulator()
    shared, _ = dual.time_shared(tone, 1, 4, unit)
    first, state = dual.window(tone, 0, 1, 4, False, unit, 0.0)
    second, _ = dual.window(tone, 4 * 144, 1, 4, True, unit, state)
    assert shared == (first, second)


# garbled input

@pytest.mark.parametrize("error", [float("nan"), float("inf"), 0.02, None])
def test_bad_frequency_error_refused(error):
    with pytest.raises(ValueError):
        dual.tone({1: (TONE, 0.0)}, error=error)


def test_bad_tone_refused():
    with pytest.raises(ValueError):
        dual.tone({1: (float("nan"), 0.0)})
    with pytest.raises(ValueError):
        dual.tone({1: (TONE, float("inf"))})


@pytest.mark.parametrize("periods", [63, 0, -2, 514, 2.0, True])
def test_bad_window_length_refused(periods):
    units = (dual.Modulator(), dual.Modulator())
    with pytest.raises(ValueError):
        dual.parallel(signal(0.0), 1, periods, units)
    with pytest.raises(ValueError):
        dual.cross_check(signal(0.0), 1, periods, units)
    with pytest.raises(ValueError):
        dual.time_shared(signal(0.0), 1, periods, units[0])


@pytest.mark.parametrize("harmonic", [5, -1, 1.0])
def test_bad_harmonic_refused(harmonic):
    with pytest.raises(ValueError):
        dual.time_shared(signal(0.0), harmonic, 2, dual.Modulator())


@pytest.mark.parametrize("gain", [float("nan"), 0.0, -1.5, None])
def test_bad_gain_refused(gain):
    with pytest.raises(ValueError):
        dual.Modulator(gain=gain)


def test_one_modulator_refused_where_two_are_needed():
    with pytest.raises(ValueError):
        dual.parallel(signal(0.0), 1, 2, (dual.Modulator(),))
    with pytest.raises(ValueError):
        dual.cross_check(signal(0.0), 1, 2, (dual.Modulator(), modulator.IDEAL))


@pytest.mark.parametrize("first,second", [
    ((100, None), (-50, 100)),
    ((100, float("nan")), (-50, 100)),
    ((100,), (-50, 100)),
    ((100, -50), (-50, float("inf"))),
    ((100, -50), ()),
])
def test_missing_or_garbled_signatures_refused(first, second):
    with pytest.raises(ValueError):
        dual.by_modulator(first, second)


def test_garbled_pairs_refused():
    with pytest.raises(ValueError):
        dual.mean(dual.Pair(1.0, None), dual.Pair(1.0, 2.0))
    with pytest.raises(ValueError):
        dual.difference(dual.Pair(1.0, 2.0), dual.Pair(float("nan"), 2.0))
    with pytest.raises(ValueError):
        dual.read(dual.Pair(1.0, None), 2)
    with pytest.raises(ValueError):
        dual.read(dual.Pair(100, 50), 3)
    with pytest.raises(ValueError):
        dual.gain_ratio(dual.Pair(0, 0), dual.Pair(10, 10))


# the off-frequency rows of hd3

def test_hd3_off_tone_figures_of_the_ideal_modulator():
    from model import harmonics, hd3
    turn = 2 * math.pi * 64 * 1e-3
    expected = []
    for degrees, _ in hd3.PHASES:
        angle = math.radians(degrees) - math.pi / 144 + turn / 2
        expected.append(100 * (sinc(turn / 2) * math.hypot(math.cos(angle), math.sin(angle + turn)) - 1))
    figures = hd3.off_tone_errors(modulator.IDEAL)
    assert figures["offtone_parallel_error_pct"] == pytest.approx(100 * (sinc(turn / 2) - 1), abs=0.2)
    # 305 degrees reads about -20%, 30 degrees about +17%
    assert figures["offtone_timeshared_error_pct"] == pytest.approx(harmonics.worst(expected), abs=0.3)
    assert figures["offtone_timeshared_error_pct"] < -15

    at_the_144th = hd3.off_tone_errors(modulator.IDEAL, error=0.0)
    assert abs(at_the_144th["offtone_parallel_error_pct"]) < 0.2
    assert abs(at_the_144th["offtone_timeshared_error_pct"]) < 0.2
