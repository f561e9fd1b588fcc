import math
import re
import struct
import subprocess
import tomllib

import pytest

from conftest import ROOT
from model import sequencer_table, signatures

CASES = ROOT / "tests" / "cases" / "sequencer_cases.toml"
BENCH = ROOT / "build" / "rtl" / "tb_sieve_sequencer.vvp"

SMALL = """
[[case]]
name = "small_k1_m2"
harmonic = 1
periods = 2
level = 0.03
tone = [[1, 0.5, 30.0]]
"""

DUAL = """
[[case]]
name = "small_parallel_k2_m2"
mode = 1
harmonic = 2
periods = 2
offset_q = 0.02
tone = [[2, 0.4, 60.0]]

[[case]]
name = "small_cross_k1_m4"
mode = 2
harmonic = 1
periods = 4
offset = -0.01
tone = [[1, 0.5, 120.0]]
"""


def case(**settings):
    return sequencer_table.check_case({"name": "probe", **settings})


def near(value, expected, counts=4):
    # the quantization bound of one signature
    return abs(value - expected) <= counts


def pair(c, amplitude, degrees, k):
    """c A cos and -c A sin of the phase seen by the sampled half waves, k pi / N behind phi."""
    shifted = math.radians(degrees) - k * math.pi / signatures.SAMPLES
    return c * amplitude * math.cos(shifted), -c * amplitude * math.sin(shifted)


# known answers

def test_dc_level():
    i10, i20 = sequencer_table.expected(case(harmonic=0, periods=2, level=0.1))
    assert near(i10, 1.5 * 288 * 0.1) and near(i20, 1.5 * 288 * 0.1)


def test_fundamental_in_phase_and_quadrature():
    i11, i21 = sequencer_table.expected(case(harmonic=1, periods=2, tone=[[1, 0.5, 30.0]]))
    expected_i, expected_q = pair(signatures.scale(2), 0.5, 30.0, 1)
    assert near(i11, expected_i) and near(i21, expected_q)


def test_third_harmonic_off_the_period_case():
    cases = {entry["name"]: entry for entry in sequencer_table.read_cases(CASES)}
    third = cases["third_k3_m2_off_period"]
    assert third["start_at"] == 24
    i13, i23 = sequencer_table.expected(third)
    expected_i, expected_q = pair(signatures.scale(2), 0.15, 0.0, 3)
    assert near(i13, expected_i) and near(i23, expected_q)


def test_sweep_order_and_leak():
    tone = [[1, 0.25, 170.0], [2, 0.1, 10.0], [3, 0.06, -80.0], [4, 0.08, 200.0]]
    results = sequencer_table.expected(case(sweep=True, harmonic=7, periods=16, level=-0.05, tone=tone))
    assert len(results) == 10
    c = signatures.scale(16)
    assert near(results[0], 1.5 * 16 * 144 * -0.05) and near(results[1], 1.5 * 16 * 144 * -0.05)
    expected = {k: pair(c, amplitude, degrees, k) for k, amplitude, degrees in tone}
    leak_i, leak_q = expected[3]
    assert near(results[2], expected[1][0] + leak_i / 3)
    assert near(results[3], expected[1][1] - leak_q / 3)
    for k in (2, 3, 4):
        assert near(results[2 * k], expected[k][0]) and near(results[2 * k + 1], expected[k][1])


def test_parallel_mode_takes_each_signature_from_its_modulator():
    i12, i22 = sequencer_table.expected(case(mode=1, harmonic=2, periods=16, offset_q=0.02,
                                             tone=[[2, 0.4, 60.0]]))
    expected_i, _ = pair(signatures.scale(16), 0.4, 60.0, 2)
    _, expected_q = pair(signatures.scale(16, gain=sequencer_table.GAIN_Q), 0.4, 60.0, 2)
    assert near(i12, expected_i) and near(i22, expected_q)


def test_cross_check_mode_swaps_the_modulators():
    results = sequencer_table.expected(case(mode=2, harmonic=1, periods=16, tone=[[1, 0.5, 225.0]]))
    assert len(results) == 4
    scale_i = signatures.scale(16)
    scale_q = signatures.scale(16, gain=sequencer_table.GAIN_Q)
    assert near(results[0], pair(scale_i, 0.5, 225.0, 1)[0])
    assert near(results[1], pair(scale_q, 0.5, 225.0, 1)[1])
    assert near(results[2], pair(scale_q, 0.5, 225.0, 1)[0])
    assert near(results[3], pair(scale_i, 0.5, 225.0, 1)[1])
    # 0.4% of about 800 counts, more than the quantization of both
    assert abs(results[2]) - abs(results[0]) >= 2


def test_both_waves_are_flat_for_k0():
    dc = case(mode=1, harmonic=0, periods=16, level=0.5)
    i10, i20 = sequencer_table.expected(dc)
    assert near(i10, 1.5 * 16 * 144 * 0.5) and near(i20, sequencer_table.GAIN_Q * 16 * 144 * 0.5)


def test_time_shared_mode_ignores_modulator_q():
    base = dict(harmonic=3, periods=4, offset=0.01, tone=[[1, 0.3, 10.0], [3, 0.2, 40.0]])
    results = sequencer_table.expected(case(**base, offset_q=0.05))
    assert results == sequencer_table.expected(case(**base, offset_q=-0.03))
    assert results == sequencer_table.expected(case(**base), gains=(sequencer_table.GAIN_I, 2.0))


def test_swapped_modulators_change_every_dual_case():
    # the bench must tell the two modulators apart in either order of gains and offsets
    for entry in sequencer_table.read_cases(CASES):
        if entry["mode"] == sequencer_table.TIME_SHARED:
            continue
        swapped = dict(entry, offset=entry["offset_q"], offset_q=entry["offset"])
        gains = (sequencer_table.GAIN_Q, sequencer_table.GAIN_I)
        assert sequencer_table.expected(swapped, gains=gains) != sequencer_table.expected(entry), entry["name"]


def test_case_file_has_every_mode():
    entries = sequencer_table.read_cases(CASES)
    for mode in (0, 1, 2):
        kinds = {(entry["sweep"], entry["start_at"] != 0, entry["busy_start"] != 0)
                 for entry in entries if entry["mode"] == mode}
        assert {sweep for sweep, _, _ in kinds} == {False, True}, mode
        assert any(off for _, off, _ in kinds) and any(busy for _, _, busy in kinds), mode


def test_addresses_follow_the_readout_map():
    assert sequencer_table.addresses(case(harmonic=3, periods=2)) == [6, 7]
    assert sequencer_table.addresses(case(mode=1, harmonic=4, periods=2)) == [8, 9]
    assert sequencer_table.addresses(case(mode=2, harmonic=2, periods=2)) == [4, 5, 20, 21]
    assert sequencer_table.addresses(case(mode=1, sweep=True, periods=2)) == list(range(10))
    crossed = sequencer_table.addresses(case(mode=2, sweep=True, periods=2))
    assert sorted(crossed) == list(range(10)) + list(range(16, 26))
    assert crossed[:4] == [0, 1, 16, 17]


def test_modulator_offset_cancels():
    # 0.05 a sample left in would add 28.8 counts to each signature
    i12, i22 = sequencer_table.expected(case(harmonic=2, periods=4, offset=0.05, tone=[[2, 0.2, 45.0]]))
    expected_i, expected_q = pair(signatures.scale(4), 0.2, 45.0, 2)
    assert near(i12, expected_i) and near(i22, expected_q)


def test_table_line_carries_exact_doubles():
    probe = case(mode=2, sweep=False, harmonic=4, periods=512, start_at=5, busy_start=9, level=-0.3,
                 offset=0.02, offset_q=-0.04, tone=[[4, 0.1, -135.0]])
    fields = sequencer_table.table_line(probe, [11, -12, 13, -14]).split()
    assert fields[:7] == ["probe", "2", "0", "4", "512", "5", "9"]
    reals = [struct.unpack(">d", bytes.fromhex(field))[0] for field in fields[7:20]]
    assert reals[:5] == [1.5, 0.02, 1.5 * 1.004, -0.04, -0.3]
    assert reals[11:] == [0.1, math.radians(-135.0)]
    assert reals[5:11] == [0.0] * 6
    assert fields[20:] == ["11", "-12", "13", "-14"]


def test_table_file(tmp_path):
    table = tmp_path / "table.txt"
    cases = sequencer_table.write_table(CASES, table)
    lines = table.read_text().splitlines()
    assert lines[0].startswith("# generated by model/sequencer_table.py")
    assert lines[-1] == f"end {len(cases)}"
    rows = [line.split() for line in lines if not line.startswith("#")][:-1]
    assert len(rows) == len(cases)
    for row, entry in zip(rows, cases):
        per_k = 4 if entry["mode"] == sequencer_table.CROSS_CHECK else 2
        assert len(row) == 20 + (5 if entry["sweep"] else 1) * per_k
        assert len(sequencer_table.addresses(entry)) == len(row) - 20


# cases the generator must refuse

@pytest.mark.parametrize("settings", [
    {"harmonic": 5, "periods": 2},
    {"harmonic": 1, "periods": 3},
    {"harmonic": 1, "periods": 0},
    {"harmonic": 1, "periods": 514},
    {"harmonic": 1},
    {"harmonic": 1, "periods": 2.0},
    {"harmonic": 1, "periods": 2, "start_at": 144},
    {"harmonic": 1, "periods": 2, "busy_start": -1},
    {"harmonic": 1, "periods": 2, "tone": [[5, 0.1, 0.0]]},
    {"harmonic": 1, "periods": 2, "tone": [[1, 0.1, 0.0], [1, 0.1, 0.0]]},
    {"harmonic": 1, "periods": 2, "tone": [[1, 0.5]]},
    {"harmonic": 1, "periods": 2, "tone": [[1, "half", 0.0]]},
    {"harmonic": 1, "periods": 2, "level": 0.2, "tone": [[1, 0.5, 0.0]]},
    {"harmonic": 1, "periods": 2, "level": float("nan")},
    {"harmonic": 1, "periods": 2, "sweep": 1},
    {"harmonic": 1, "periods": 2, "phase": 10.0},
    {"harmonic": 1, "periods": 2, "mode": 3},
    {"harmonic": 1, "periods": 2, "mode": -1},
    {"harmonic": 1, "periods": 2, "mode": "1"},
    {"harmonic": 1, "periods": 2, "mode": True},
    {"harmonic": 1, "periods": 2, "mode": 1.0},
    {"harmonic": 1, "periods": 2, "offset_q": float("inf")},
    {"harmonic": 1, "periods": 2, "offset_q": "small"},
    {"harmonic": 1, "periods": 2, "gain_q": 1.5},
])
def test_bad_case_refused(settings):
    with pytest.raises(ValueError):
        case(**settings)


def test_bad_name_refused():
    with pytest.raises(ValueError):
        sequencer_table.check_case({"name": "two words", "harmonic": 1, "periods": 2})


def test_missing_or_garbled_case_file(tmp_path):
    with pytest.raises(FileNotFoundError):
        sequencer_table.read_cases(tmp_path / "absent.toml")
    garbled = tmp_path / "garbled.toml"
    garbled.write_text(SMALL.replace('harmonic = 1', 'harmonic = '))
    with pytest.raises(tomllib.TOMLDecodeError):
        sequencer_table.read_cases(garbled)
    empty = tmp_path / "empty.toml"
    empty.write_text("# nothing\n")
    with pytest.raises(ValueError):
        sequencer_table.read_cases(empty)
    twice = tmp_path / "twice.toml"
    twice.write_text(SMALL + SMALL)
    with pytest.raises(ValueError):
        sequencer_table.read_cases(twice)


def test_command_fails_on_missing_cases(tmp_path):
    done = subprocess.run(["python3", str(ROOT / "model" / "sequencer_table.py"),
                           str(tmp_path / "absent.toml"), str(tmp_path / "table.txt")],
                          capture_output=True, text=True, timeout=60)
    assert done.returncode != 0
    assert not (tmp_path / "table.txt").exists()


# the testbench against a garbled or missing table

@pytest.fixture(scope="module")
def bench():
    done = subprocess.run(["make", "-s", "-C", str(ROOT / "rtl"), "../build/rtl/tb_sieve_sequencer.vvp"],
                          capture_output=True, text=True, timeout=300)
    assert done.returncode == 0, done.stderr
    return BENCH


def run_bench(bench, table):
    done = subprocess.run(["vvp", "-n", str(bench), f"+table={table}", "+table_only"], capture_output=True, text=True,
                          timeout=300)
    figures = re.findall(r"^failures = (\d+)$", done.stdout, re.MULTILINE)
    assert len(figures) == 1, done.stdout + done.stderr
    return int(figures[0]), done.stdout


@pytest.fixture
def small_table(tmp_path):
    cases = tmp_path / "small.toml"
    cases.write_text(SMALL)
    table = tmp_path / "small.txt"
    sequencer_table.write_table(cases, table)
    return table


def test_small_table_passes(bench, small_table):
    failures, output = run_bench(bench, small_table)
    assert failures == 0, output
    assert "ok   small_k1_m2 I11" in output


def test_dual_table_passes(bench, tmp_path):
    cases = tmp_path / "dual.toml"
    cases.write_text(DUAL)
    table = tmp_path / "dual.txt"
    sequencer_table.write_table(cases, table)
    failures, output = run_bench(bench, table)
    assert failures == 0, output
    for name in ("small_parallel_k2_m2 I12", "small_parallel_k2_m2 I22", "small_cross_k1_m4 I11 swapped",
                 "small_cross_k1_m4 I21 swapped", "small_cross_k1_m4 unwritten words"):
        assert f"ok   {name}" in output


def test_equal_gains_in_the_table_fail(bench, tmp_path):
    # modulator Q given modulator I's gain, over a window long enough for 0.4% to show
    cases = tmp_path / "dual.toml"
    cases.write_text(DUAL.replace("periods = 4", "periods = 16"))
    table = tmp_path / "dual.txt"
    sequencer_table.write_table(cases, table)
    lines = []
    for line in table.read_text().splitlines():
        row = line.split()
        if row and row[0].startswith("small_"):
            row[9] = row[7]
        lines.append(" ".join(row))
    table.write_text("\n".join(lines) + "\n")
    failures, output = run_bench(bench, table)
    assert failures >= 1, output


def test_missing_table_fails(bench, tmp_path):
    failures, output = run_bench(bench, tmp_path / "absent.txt")
    assert failures >= 1 and "cannot open" in output


@pytest.mark.parametrize("edit", [
    lambda row: row[:-1] + [str(int(row[-1]) + 1)],
    lambda row: row[:-1],
    lambda row: row[:-1] + ["x"],
    lambda row: row[:-1] + ["1.5"],
    lambda row: row[:7] + [row[7][:-1]] + row[8:],
    lambda row: row + ["0"],
    lambda row: row[:1] + ["2"] + row[2:],
    lambda row: row[:1] + ["3"] + row[2:],
    lambda row: row[:2] + ["2"] + row[3:],
    lambda row: row[:-1] + ["-131072"],
])
def test_garbled_row_fails(bench, small_table, edit):
    lines = small_table.read_text().splitlines()
    row = next(index for index, line in enumerate(lines) if line.startswith("small_k1_m2"))
    lines[row] = " ".join(edit(lines[row].split()))
    small_table.write_text("\n".join(lines) + "\n")
    failures, output = run_bench(bench, small_table)
    assert failures >= 1, output


@pytest.mark.parametrize("edit", [
    lambda lines: [line for line in lines if not line.startswith("end")],
    lambda lines: [line.replace("end 1", "end 2") for line in lines],
    lambda lines: [line for line in lines if line.startswith("#")],
    lambda lines: [],
])
def test_truncated_table_fails(bench, small_table, edit):
    lines = edit(small_table.read_text().splitlines())
    small_table.write_text("".join(line + "\n" for line in lines))
    failures, output = run_bench(bench, small_table)
    assert failures >= 1, output
