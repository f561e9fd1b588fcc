import math
import re

import pytest

from conftest import ROOT, run_case
from model import blocks

KT = 1.380649e-23 * 300.15


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert match, log[-2000:]
    return float(match.group(1))


# figures

def test_figure_read_once():
    assert blocks.read_figure("x = 1\nota_offset_mv = -2.5\n", "ota_offset_mv") == -2.5


@pytest.mark.parametrize("text", ["", "ota_offset_mv = -2.5\nota_offset_mv = 1\n", "ota_offset_mv = nan\n",
                                  "ota_offset_mv = abc\n", "ota_offset_mv = inf\n"])
def test_missing_or_garbled_figure_refused(text):
    with pytest.raises(ValueError):
        blocks.read_figure(text, "ota_offset_mv")


# deck assembly

def test_deck_gets_header_and_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sieve_core a b\n.ends\n")
    text = blocks.deck("title line\n.include $ROOT/benches/include/cells.spice\nr1 a 0 1\n", "H.spice",
                       str(netlist))
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include H.spice"
    assert lines[2] == f".include {netlist}"
    assert "cells.spice\n" not in text.replace(str(netlist), "")
    assert "r1 a 0 1" in lines


def test_deck_writes_out_nested_includes(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sieve_core a b\n.ends\n")
    text = blocks.deck("step\n.include $ROOT/benches/include/core_bench.spice\n.include /abs/other.spice\n",
                       "H.spice", str(netlist))
    assert "xclockgen vdda 0 clk" in text
    assert "cells/sieve_ota.spice" not in text
    assert "$ROOT" not in text
    assert ".include /abs/other.spice" in text


def test_deck_adds_the_core_schematic_when_not_drawn(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sieve_ota a b\n.ends\n")
    text = blocks.deck("title\nr1 a 0 1\n", "H.spice", str(netlist))
    assert f".include {ROOT / 'cells' / 'sieve_core.spice'}" in text.splitlines()


def test_every_deck_expands_to_a_title_and_one_thread(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sieve_core a b\n.ends\n")
    for name in ["ota_gain.sp", "step.sp", "noise_phi2.sp", "ota_offset.sp", "swing.sp"]:
        text = blocks.deck((blocks.DECKS / name).read_text(), "H.spice", str(netlist))
        assert not text.startswith((".", "*")), name
        assert "set num_threads=1" in text, name
        assert not re.search(r"^\s*\.include\s+\$ROOT", text, re.MULTILINE), name


# temperature and sampled kT/C

def test_temperature_from_header(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text("* ff_cold\n.option seed=1\n.temp -40\n.param vdd=1.98\n")
    assert blocks.temperature(header) == pytest.approx(233.15)


@pytest.mark.parametrize("text", ["* nothing\n", ".temp 27\n.temp 125\n", ".temp hot\n", ".temp 900\n"])
def test_temperature_missing_or_garbled_refused(tmp_path, text):
    header = tmp_path / "header.spice"
    header.write_text(text)
    with pytest.raises(ValueError):
        blocks.temperature(header)


def test_sampled_ktc_known_answer():
    # 500 fF of sampled charge a side into 600 fF, two sides
    assert blocks.sampled_ktc(300.15) == pytest.approx(math.sqrt(2 * KT * 500e-15) / 600e-15, rel=1e-9)
    assert blocks.sampled_ktc(300.15) == pytest.approx(107.3e-6, rel=1e-3)
    assert blocks.sampled_ktc(4 * 300.15, unit=400e-15) == pytest.approx(blocks.sampled_ktc(300.15), rel=1e-9)


@pytest.mark.parametrize("kelvin,unit", [(0, 100e-15), (300, 0), (-5, 100e-15), (float("nan"), 100e-15)])
def test_sampled_ktc_refuses_nonsense(kelvin, unit):
    with pytest.raises(ValueError):
        blocks.sampled_ktc(kelvin, unit)


# parameters from the block logs

LOGS = {
    "ota_gain": "ota_gain = 1722.6\nota_gain_droop_pct = 0.0044\nfeedback_phi2 = 0.4766\n",
    "step": "step_failed = 0\ntau_ns = 9.68\nslew_v_per_us = 22.6\nphi2_ns = 423.5\n",
    "noise_phi2": "noise_phi2_vrms = 4.56e-4\n",
    "ota_offset": "ota_offset_mv = -1.5\n",
    "comparator": "offset_mv = 2.25\n",
}


def fake_runs(monkeypatch, logs):
    ran = []

    def simulate(name, text, folder):
        ran.append(name)
        return logs[name]

    monkeypatch.setattr(blocks, "simulate", simulate)
    return ran


@pytest.fixture
def corner(tmp_path):
    header = tmp_path / "header.spice"
    header.write_text(".temp 27\n")
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sieve_core a b\n.ends\n")
    return tmp_path, header, netlist


def test_parameters_from_logs(monkeypatch, corner):
    ran = fake_runs(monkeypatch, LOGS)
    figures = blocks.parameters(*corner)
    assert sorted(ran) == sorted(LOGS)
    assert figures == pytest.approx({
        "ota_gain": 1722.6, "feedback_phi2": 0.4766, "tau_ns": 9.68, "slew_v_per_us": 22.6,
        "phi2_ns": 423.5, "ota_offset_v": -1.5e-3, "comparator_offset_v": 2.25e-3,
        "noise_phi2_vrms": 4.56e-4, "ktc_phi1_vrms": blocks.sampled_ktc(300.15)})


@pytest.mark.parametrize("deck,old,new", [
    ("ota_gain", "ota_gain = 1722.6\n", ""),
    ("ota_gain", "0.0044", "3.5"),
    ("ota_gain", "ota_gain = 1722.6", "ota_gain = -1"),
    ("ota_gain", "0.4766", "1.2"),
    ("step", "step_failed = 0", "step_failed = 1"),
    ("step", "tau_ns = 9.68", "tau_ns = -1"),
    ("step", "slew_v_per_us = 22.6", "slew_v_per_us = -1e+24"),
    ("step", "phi2_ns = 423.5\n", "phi2_ns = 423.5\nphi2_ns = 1\n"),
    ("noise_phi2", "4.56e-4", "nan"),
    ("ota_offset", "-1.5", "garbled"),
    ("comparator", "offset_mv = 2.25\n", ""),
])
def test_parameters_refuse_a_bad_figure(monkeypatch, corner, deck, old, new):
    logs = dict(LOGS)
    assert old in logs[deck]
    logs[deck] = logs[deck].replace(old, new)
    fake_runs(monkeypatch, logs)
    with pytest.raises(ValueError):
        blocks.parameters(*corner)


SWING_LOG = ("swing_first_v = -1.66047\nswing_first_move_v = 2.5E-05\n"
             "swing_second_v = 1.70407\nswing_second_move_v = 6.5E-05\n")


def test_swing_only_from_its_own_bench(monkeypatch, corner):
    ran = fake_runs(monkeypatch, {**LOGS, "swing": SWING_LOG})
    figures = blocks.saturation_figures(*corner)
    assert ran == ["swing"]
    assert figures["swing_high_v"] == pytest.approx(1.70407)
    assert figures["swing_low_v"] == pytest.approx(-1.66047)
    ran = fake_runs(monkeypatch, LOGS)
    assert "swing_high_v" not in blocks.parameters(*corner)
    assert "swing" not in ran


@pytest.mark.parametrize("old,new", [
    ("swing_second_v = 1.70407\n", ""),
    ("swing_first_move_v = 2.5E-05\n", ""),
    ("1.70407", "-0.8"),
    ("6.5E-05", "-3.1E-03"),
    ("-1.66047", "-100"),
    ("1.70407", "nan"),
])
def test_swing_refuses_a_bad_figure(monkeypatch, corner, old, new):
    assert old in SWING_LOG
    fake_runs(monkeypatch, {**LOGS, "swing": SWING_LOG.replace(old, new)})
    with pytest.raises(ValueError):
        blocks.saturation_figures(*corner)


def test_failed_simulation_raises(tmp_path):
    with pytest.raises(RuntimeError):
        blocks.simulate("broken", "broken deck\nr1 a 0 nonsense_value\n.control\nop\nprint v(a)\n.endc\n.end\n",
                        tmp_path)


# measurement includes on synthetic decks

STEPS = {"kick": 0.5, "slew_first": "25e6", "slew_second": "25e6", "tau_first": "10n", "tau_second": "10n"}


def run_step(tmp_path, edit=None, **params):
    return run_case(tmp_path, "step_slew_exponential.sp", {**STEPS, **params}, edit=edit,
                    measure="measure_step.spice", folder="model/decks")


def test_step_known_tau_slew_and_window(tmp_path):
    log = run_step(tmp_path)
    assert figure(log, "step_failed") == 0
    assert figure(log, "tau_ns") == pytest.approx(10.0, rel=2e-3)
    assert figure(log, "slew_v_per_us") == pytest.approx(25.0, rel=2e-3)
    # P2D at half swing 0.5 tclk + 7.25 ns, P2 at half swing tclk - 0.25 ns
    assert figure(log, "phi2_ns") == pytest.approx(0.5e9 / 1.152e6 - 7.5, abs=0.05)


@pytest.mark.parametrize("first,second", [("10n", "14n"), ("14n", "10n")])
def test_step_keeps_the_longer_tau(tmp_path, first, second):
    log = run_step(tmp_path, tau_first=first, tau_second=second)
    assert figure(log, "tau_ns") == pytest.approx(14.0, rel=2e-3)


@pytest.mark.parametrize("first,second", [("25e6", "40e6"), ("40e6", "25e6")])
def test_step_keeps_the_lower_slew_rate(tmp_path, first, second):
    log = run_step(tmp_path, slew_first=first, slew_second=second)
    assert figure(log, "slew_v_per_us") == pytest.approx(25.0, rel=2e-3)


def test_step_ignores_the_jump_against_the_step(tmp_path):
    # the jump back runs at 400 V/us, sixteen times the slew rate
    log = run_step(tmp_path, kick=0.8)
    assert figure(log, "slew_v_per_us") == pytest.approx(25.0, rel=2e-3)


def test_step_without_p2d_fails(tmp_path):
    log = run_step(tmp_path, edit=(r"^vp2d .*$", "vp2d p2d 0 0"))
    assert figure(log, "step_failed") > 0


def test_noise_of_resistors_into_capacitors(tmp_path):
    log = run_case(tmp_path, "noise_rc.sp", {"rp": "10k", "cp": "1p", "rn": "10k", "cn": "2p"},
                   measure="measure_noise.spice", folder="model/decks")
    assert figure(log, "noise_vrms") == pytest.approx(math.sqrt(KT / 1e-12 + KT / 2e-12), rel=3e-3)


def test_gain_droop_and_feedback_of_known_circuit(tmp_path):
    log = run_case(tmp_path, "gain_one_pole.sp", {"gain": 1000, "fpole": "2k", "cf": "6p", "cp": "5p"},
                   measure="measure_gain.spice", folder="model/decks")

    def amplifier(f):
        return 1000 / math.hypot(1, f / 2e3)

    assert figure(log, "ota_gain") == pytest.approx(amplifier(100), rel=1e-4)
    assert figure(log, "ota_gain_droop_pct") == pytest.approx(100 * (1 - amplifier(200) / amplifier(100)), abs=2e-3)
    assert figure(log, "feedback_phi2") == pytest.approx(6 / 11, rel=1e-4)


def run_swing(tmp_path, edit=None, **params):
    levels = {"first_level": -1.6, "second_level": 1.7, "second_at": 30}
    return run_case(tmp_path, "swing_ramps.sp", {**levels, **params}, edit=edit,
                    measure="measure_swing.spice", folder="model/decks")


@pytest.mark.parametrize("first,second", [(-1.6, 1.7), (1.7, -1.6)])
def test_swing_known_levels_in_either_order(tmp_path, first, second):
    figures = blocks.swing(run_swing(tmp_path, first_level=first, second_level=second))
    assert figures == pytest.approx({"swing_high_v": 1.7, "swing_low_v": -1.6}, abs=1e-4)


def test_swing_still_moving_fails(tmp_path):
    # the second ramp ends at 40 cycles, so the last phi2 still moves by 0.12 V
    log = run_swing(tmp_path, second_at=40)
    assert abs(figure(log, "swing_second_move_v")) == pytest.approx(3.3 / 27.75, rel=1e-3)
    with pytest.raises(ValueError):
        blocks.swing(log)


def test_swing_on_one_side_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.swing(run_swing(tmp_path, second_level=-0.8))


def test_swing_missing_figure_fails(tmp_path):
    with pytest.raises(ValueError):
        blocks.swing(run_swing(tmp_path, edit=(r'^echo "swing_first_v.*$', "")))


def test_swing_run_too_short_fails(tmp_path):
    # the measures at 34 cycles find no time point and keep their starting values
    log = run_swing(tmp_path, edit=(r"^tran 5n 29.52u$", "tran 5n 20u"))
    with pytest.raises(ValueError):
        blocks.swing(log)
