import math

import pytest

from model import agree, modulator


def ideal_run(phase_deg=30.0, amplitude=0.5, start=0.4):
    """Figures as the tone deck prints them, from the ideal modulator."""
    def signal(n):
        return modulator.tone(n, 0.0, {1: (amplitude, math.radians(phase_deg))})
    values = {"finished": 1.0}
    state = start
    for name, quadrature, first in (("i11", False, 0), ("i21", True, 288)):
        count = 0
        for index, (low, high) in ((first, (0, 144)), (first + 144, (144, 288))):
            values[f"state_{index}"] = state
            values[f"bit_{index}"] = float(modulator.IDEAL.bit(state))
            half, state = modulator.segment(signal, 1, 2, quadrature, low, high, state, modulator.IDEAL)
            count += half
        values[name] = float(count)
    values["state_576"] = state
    values["bit_576"] = float(modulator.IDEAL.bit(state))
    return values


def log_of(values):
    return "\n".join(f"{name} = {value}" for name, value in values.items())


def test_ideal_run_agrees_exactly():
    values = agree.transistor_run(log_of(ideal_run()))
    result = agree.compare(values, modulator.IDEAL, 30.0)
    assert (result["di11"], result["di21"]) == (0, 0)
    assert result["di11_corrected"] == pytest.approx(0.0, abs=1e-9)
    assert result["di21_corrected"] == pytest.approx(0.0, abs=1e-9)


def test_transistor_count_off_by_two_reads_model_minus_transistors():
    values = ideal_run()
    values["i11"] += 2
    values["i21"] -= 3
    result = agree.compare(agree.transistor_run(log_of(values)), modulator.IDEAL, 30.0)
    assert (result["di11"], result["di21"]) == (-2, 3)
    assert result["di11_corrected"] == pytest.approx(-2.0, abs=1e-9)


def test_wrong_tone_phase_disagrees():
    values = agree.transistor_run(log_of(ideal_run(phase_deg=30.0)))
    result = agree.compare(values, modulator.IDEAL, 210.0)
    assert abs(result["di11"]) > 100


@pytest.mark.parametrize("change", [{"bit_144": 0.0}, {"finished": 0.0}, {"state_288": 7.0},
                                    {"i21": float("nan")}])
def test_garbled_transistor_run_refused(change):
    values = ideal_run()
    values.update(change)
    with pytest.raises(ValueError):
        agree.transistor_run(log_of(values))


def test_missing_figure_refused():
    values = ideal_run()
    del values["state_432"]
    with pytest.raises(ValueError):
        agree.transistor_run(log_of(values))


def test_tone_deck_parameters():
    assert agree.tone_deck_parameters("t\n.param tone_amp=0.4 tone_phase=225\n") == (0.4, 225.0)
    with pytest.raises(ValueError):
        agree.tone_deck_parameters("t\n.param tone_amp=0.4\n")
