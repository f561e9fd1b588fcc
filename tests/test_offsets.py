import pytest

from model import modulator, offsets


def half_window_sum(ota_offset, comparator_offset=0.0, samples=144):
    """Bits of the first half of a window alone, without the flip."""
    offset = offsets.offset_per_sample(ota_offset)
    trip = offsets.threshold(ota_offset, comparator_offset)
    state, total = 0.0, 0
    for _ in range(samples):
        state += offset - (1 if state >= trip else -1)
        total += 1 if state >= trip else -1
    return total


def test_offset_per_sample_known_answer():
    # 20 mV at the summing node, (1 + 1.5) x 20 mV / 0.8 V
    assert offsets.offset_per_sample(0.02) == pytest.approx(0.0625)
    assert offsets.threshold(0.0, 0.08) == pytest.approx(0.3)


def test_half_window_carries_the_offset():
    # 0.0625 steps a sample over 144 samples is 9 counts, within a residue at each end; a factor
    # of 2 in (1 + g) or a swapped sign lands outside
    assert abs(half_window_sum(0.02) - 9) <= 2
    assert abs(half_window_sum(-0.02) + 9) <= 2


@pytest.mark.parametrize("ota_offset,comparator_offset", [(0.02, 0.0), (-0.03, 0.05), (0.01, -0.06),
                                                          (0.0, 0.0)])
def test_flip_cancels_offsets(ota_offset, comparator_offset):
    i11, i21 = offsets.zero_input(ota_offset, comparator_offset)
    assert abs(i11) <= 4 and abs(i21) <= 4


def test_offset_that_overloads_is_refused():
    with pytest.raises(ValueError):
        offsets.offset_per_sample(0.4)
    with pytest.raises(ValueError):
        offsets.offset_per_sample(float("nan"))
    with pytest.raises(ValueError):
        offsets.threshold(0.0, 0.5)


def test_threshold_leaves_ideal_counts_of_a_tone():
    def signal(n):
        return modulator.tone(n, 0.0, {1: (0.5, 0.3)})
    plain, _, _ = modulator.window(signal, 1, 8, False)
    shifted, _, _ = modulator.window(signal, 1, 8, False, threshold=0.4)
    assert abs(plain - shifted) <= 4
