import itertools
import random

import pytest

from model import modulator, overload


def alternating(count, first=1):
    return [first if n % 2 == 0 else -first for n in range(count)]


def edge_pattern(run, carry, edge=40, length=80):
    """A run of run bits that ends carry samples past a chopping edge at sample edge, among
    alternating bits, with the polarity constant on either side of the edge."""
    polarities = [1] * edge + [-1] * (length - edge)
    end = edge + carry
    bits = alternating(end - run)
    bits += [-bits[-1]] * run
    bits += alternating(length - len(bits), -bits[-1])
    return bits, polarities


# counters

def test_counters_known_pattern():
    bits = [1, 1, 1, -1, -1, 1, 1]
    polarities = [1, 1, -1, -1, -1, 1, 1]
    assert overload.counters(bits, polarities) == [(1, 0), (2, 0), (3, 1), (1, 2), (2, 3), (1, 1), (2, 2)]


def test_edge_pattern_has_the_run_and_carry_it_claims():
    bits, polarities = edge_pattern(run=7, carry=2)
    values = overload.counters(bits, polarities)
    assert max(run for run, _ in values) == 7
    assert values[41] == (7, 2)
    assert values[42] == (1, 3)


# the run clause

@pytest.mark.parametrize("limit", [overload.RUN_LIMIT, 5])
def test_run_at_the_limit_flags_and_one_below_does_not(limit):
    polarities = [1] * 100
    for length, expected in ((limit, True), (limit - 1, False)):
        bits = alternating(20, first=-1) + [-1] * length + alternating(100 - 20 - length)
        assert overload.flagged(bits, polarities, run_limit=limit, edge_run=1000) is expected
        assert overload.statistics(bits, polarities).run == length


def test_run_at_the_window_start_counts():
    polarities = [1] * 60
    bits = [1] * overload.RUN_LIMIT + alternating(60 - overload.RUN_LIMIT, -1)
    assert overload.flagged(bits, polarities)
    assert not overload.flagged(bits[1:], polarities[1:])


# the edge clause

def test_edge_run_at_the_thresholds_flags_and_below_does_not():
    run, carry = overload.EDGE_RUN, overload.EDGE_CARRY
    assert overload.flagged(*edge_pattern(run, carry))
    assert not overload.flagged(*edge_pattern(run - 1, carry))
    assert not overload.flagged(*edge_pattern(run, carry - 1))


@pytest.mark.parametrize("run,carry", [(6, 2), (9, 3)])
def test_edge_clause_with_a_longer_carry(run, carry):
    assert overload.flagged(*edge_pattern(run, carry), edge_run=run, edge_carry=carry)
    assert not overload.flagged(*edge_pattern(run - 1, carry), edge_run=run, edge_carry=carry)
    assert not overload.flagged(*edge_pattern(run, carry - 1), edge_run=run, edge_carry=carry)


def test_run_that_starts_at_the_edge_is_not_a_carry():
    # run(n) = after(n) all the way: a long run inside one chopping half
    polarities = [1] * 40 + [-1] * 40
    bits = alternating(40, first=-1) + [1] * 20 + alternating(20, first=-1)
    assert bits[39] == 1 and bits[38] == -1
    bits[39] = -1
    assert max(run for run, _ in overload.counters(bits, polarities)) == 20
    assert not overload.flagged(bits, polarities)


def test_no_edge_before_the_first_polarity_change():
    polarities = [-1] * 30 + [1] * 30
    bits = [1] * 25 + alternating(35, -1)
    values = overload.counters(bits, polarities)
    assert all(after == 0 for _, after in values[:30])
    assert values[30][1] == 1
    assert not overload.flagged(bits, polarities)


def test_runs_restart_with_each_window():
    polarities = [1] * 60
    first = alternating(40, first=-1) + [1] * 20
    second = [1] * 15 + alternating(45, first=-1)
    assert not overload.flagged(first, polarities)
    assert not overload.flagged(second, polarities)
    assert overload.flagged(first + second, polarities + polarities)


# either order

def test_saturated_and_in_range_parts_flag_in_either_order():
    saturated = [1] * 40
    in_range = alternating(60)
    polarities = [1] * 100
    assert overload.flagged(saturated + in_range, polarities)
    assert overload.flagged(in_range + saturated, polarities)
    assert not overload.flagged(in_range + in_range[:40], polarities)


def test_statistics_keep_the_longest_in_either_order():
    short, long_ = edge_pattern(run=8, carry=1), edge_pattern(run=12, carry=3)
    for first, second in ((short, long_), (long_, short)):
        stats = overload.statistics(first[0] + second[0], first[1] + second[1])
        assert stats.edge_run(1) == 12
        assert stats.edge_run(3) == 12
        assert stats.edge_run(4) == 0
        assert stats.carry(10) == 3
        assert stats.carry(13) == 0


def test_statistics_agree_with_the_rule():
    draw = random.Random(5)
    for _ in range(200):
        length = draw.randrange(30, 120)
        bits, polarities = [draw.choice((-1, 1))], [draw.choice((-1, 1))]
        for _ in range(length - 1):
            bits.append(bits[-1] if draw.random() < 0.85 else -bits[-1])
            polarities.append(polarities[-1] if draw.random() < 0.9 else -polarities[-1])
        stats = overload.statistics(bits, polarities)
        for run_limit, edge_run, edge_carry in itertools.product((12, 30), (3, 6), (1, 2, 4)):
            assert stats.flagged(run_limit, edge_run, edge_carry) == overload.flagged(
                bits, polarities, run_limit, edge_run, edge_carry)


# garbled input

@pytest.mark.parametrize("bits,polarities", [
    ([], []),
    ([1, -1, 1], [1, 1]),
    ([1, 0, 1], [1, 1, 1]),
    ([1, 2, 1], [1, 1, 1]),
    ([1, -1, 1], [1, 0, -1]),
    ([True, -1, 1], [1, 1, 1.5]),
])
def test_garbled_window_refused(bits, polarities):
    with pytest.raises(ValueError):
        overload.flagged(bits, polarities)
    with pytest.raises(ValueError):
        overload.statistics(bits, polarities)


@pytest.mark.parametrize("thresholds", [(0, 6, 1), (30, 6.0, 1), (30, 6, 0), (30, True, 1), (30, 6, None)])
def test_garbled_thresholds_refused(thresholds):
    with pytest.raises(ValueError):
        overload.flagged([1, 1], [1, 1], *thresholds)
    with pytest.raises(ValueError):
        overload.Statistics(5, (5,) * overload.CARRIES).flagged(*thresholds)


def test_carry_beyond_the_statistics_refused():
    with pytest.raises(ValueError):
        overload.Statistics(5, (5,) * overload.CARRIES).edge_run(overload.CARRIES + 1)


# the study's parts

def test_case_signal_is_the_model_tone():
    case = overload.Case(0.1, ((1, 0.3, 30.0), (4, 0.2, 200.0)), 3, True, 4, 0.0, 1)
    tones = {1: (0.3, 0.5235987755982988), 4: (0.2, 3.490658503988659)}
    signal = case.signal()
    for n in (0, 17, 143, 144, 401):
        assert signal(n) == pytest.approx(modulator.tone(n, 0.1, tones), abs=1e-12)
    assert case.span() == pytest.approx(0.6)


def test_overload_flag_on_the_model():
    # an ideal modulator that clips at 3 DAC steps
    circuit = modulator.Circuit(swing=3.0)
    for amplitude, expected in ((0.9, True), (0.5, False)):
        cases = overload.each_window(0.0, ((1, amplitude, 30.0),), 2, (0.0,), iter(range(100)))
        verdicts = {window.statistics.flagged() for window in overload.run_cases(circuit, cases)}
        assert verdicts == {expected}


def window(run, edge_run, edge=(), harmonics=((1, 0.6, 0.0),), peak=1.0):
    case = overload.Case(0.0, harmonics, 1, False, 2, 0.0, 1)
    edge = tuple(edge) or (edge_run,) + (0,) * (overload.CARRIES - 1)
    return overload.Window(case, overload.Statistics(run, edge), peak)


def test_summary_margins_and_worst_cases_in_either_order():
    loud = ((1, 0.9, 0.0),)
    in_range = [window(20, 2, peak=1.9), window(12, 4, peak=1.5)]
    overloaded = [window(56, 0, harmonics=loud), window(19, 0, edge=(24, 19, 0, 0, 0, 0), harmonics=loud),
                  window(25, 0, edge=(19, 19, 0, 0, 0, 0), harmonics=loud)]
    for first, second in ((in_range, overloaded), (in_range[::-1], overloaded[::-1])):
        figures, cases = overload.summary(first, second)
        assert figures["inrange_flagged"] == 0
        assert figures["overload_missed"] == 0
        assert figures["inrange_state_max"] == 1.9
        assert figures["inrange_run_max"] == 20
        assert figures["run_margin_in_range"] == overload.RUN_LIMIT - 21
        assert figures["overload_run_min"] == 56
        assert figures["run_margin_overload"] == 56 - overload.RUN_LIMIT
        assert figures["inrange_edge_run_max"] == 4
        assert figures["overload_edge_run_min"] == 19
        assert figures["edge_run_margin_overload"] == 19 - overload.EDGE_RUN
        assert figures["overload_carry_min"] == 2


def test_summary_counts_wrong_verdicts():
    figures, _ = overload.summary([window(30, 2)], [window(29, 5, harmonics=((1, 0.9, 0.0),))])
    assert figures["inrange_flagged"] == 1
    assert figures["overload_missed"] == 1
    assert figures["run_margin_in_range"] == -1
    assert figures["edge_run_margin_overload"] == -1


def test_summary_refuses_misfiled_cases():
    with pytest.raises(ValueError):
        overload.summary([window(5, 1, harmonics=((1, 0.7, 0.0),))], [window(56, 0, harmonics=((1, 0.9, 0.0),))])
    with pytest.raises(ValueError):
        overload.summary([window(5, 1)], [window(56, 0, harmonics=((1, 0.8, 0.0),))])
    with pytest.raises(ValueError):
        overload.summary([], [window(56, 0, harmonics=((1, 0.9, 0.0),))])


def test_mixes_stay_at_the_range():
    for offset, tones in overload.mixes(50):
        assert abs(offset) + sum(amplitude for _, amplitude, _ in tones) == pytest.approx(overload.RANGE)
    assert all(case.span() <= overload.RANGE + 1e-9 for case in overload.in_range_cases())


def test_overload_cases_start_from_rest_and_either_rail():
    cases = list(overload.overload_cases(4.0))
    assert {case.start for case in cases} == {-4.0, 0.0, 4.0}
    assert {case.periods for case in cases} == {2, 4, 512}
    assert {(case.harmonic, case.quadrature) for case in cases} == set(itertools.product(range(5), (False, True)))
    assert len({case.seed for case in cases}) == len(cases)
    with pytest.raises(ValueError):
        list(overload.overload_cases(float("inf")))
