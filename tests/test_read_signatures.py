import re
import shutil

import pytest

from conftest import ROOT, run_case

TCLK = 1 / 1.152e6
CASE = "signatures_synthetic.sp"
UNWRITTEN = -131072
BITS = 18


def bus(words, done_clock, before=0, flags=(0, 0, 0, 0)):
    """Sources of the readout bus: word w and its flag show from edge E + w and every fourth edge on."""
    done_at = done_clock * TCLK
    edges = [done_at + j * TCLK for j in range(16)]

    def levels(value_of):
        points = [(0.0, value_of(0, before))]
        for j, edge in enumerate(edges):
            points.append((edge, points[-1][1]))
            points.append((edge + 1e-9, value_of(j % 4, words[j % 4])))
        return " ".join(f"{time:.12g} {level}" for time, level in points)

    lines = [f"vdone done 0 pwl(0 0 {done_at:.12g} 0 {done_at + 1e-9:.12g} 1)"]
    lines.append(f"vword1 word1 0 pwl({levels(lambda w, value: (w >> 1) & 1)})")
    lines.append(f"vword0 word0 0 pwl({levels(lambda w, value: w & 1)})")
    lines.append(f"vovl ovl 0 pwl({levels(lambda w, value: flags[w])})")
    for bit in range(BITS):
        lines.append(f"vb{bit} v{bit} 0 pwl({levels(lambda w, value, bit=bit: (value >> bit) & 1)})")
    return "\n".join(lines) + "\n"


def run_bus(tmp_path, words, share=0.5, done_clock=589, bus_edit=None, edit=None, flags=(0, 0, 0, 0)):
    text = bus(words, done_clock, flags=flags)
    if bus_edit:
        text = re.sub(bus_edit[0], bus_edit[1], text, flags=re.MULTILINE)
    (tmp_path / "bus.spice").write_text(text)
    shutil.copy(ROOT / "benches" / "include" / "read_ones.spice", tmp_path / "ones.spice")
    return run_case(tmp_path, CASE, {"share": share}, edit=edit, measure="read_signatures.spice")


def figure(log, name):
    match = re.search(rf"^{name} = (\S+)$", log, re.MULTILINE)
    assert match, log[-2000:]
    return float(match.group(1))


@pytest.mark.parametrize("words", [(-68, 120, UNWRITTEN, UNWRITTEN), (120, -68, 7, -131071),
                                   (0, 131071, -1, 1)])
def test_each_word_by_its_index(tmp_path, words):
    log = run_bus(tmp_path, words)
    assert figure(log, "finished") == 1
    for index, value in enumerate(words):
        assert figure(log, f"word_{index}") == value
        assert figure(log, f"overload_{index}") == 0


@pytest.mark.parametrize("share", [0.5, 0.3, 0.6])
def test_known_share_of_ones(tmp_path, share):
    log = run_bus(tmp_path, (3, -2, UNWRITTEN, UNWRITTEN), share=share)
    assert figure(log, "ones_pct") == pytest.approx(100 * share, abs=0.3)


@pytest.mark.parametrize("done_clock", [430, 640])
def test_unfinished_windows_read_zero(tmp_path, done_clock):
    # done before the last bit can be counted, or never within the run
    log = run_bus(tmp_path, (3, -2, UNWRITTEN, UNWRITTEN), done_clock=done_clock)
    assert figure(log, "finished") == 0
    assert figure(log, "ones_pct") == 0


def test_unwritten_word_fails_a_zero_row(tmp_path):
    # a deck that reads its words before they are written sees -131072, far outside 4 counts
    log = run_bus(tmp_path, (UNWRITTEN, UNWRITTEN, UNWRITTEN, UNWRITTEN))
    assert figure(log, "word_0") == UNWRITTEN
    assert figure(log, "word_1") == UNWRITTEN


def test_word_bus_stuck_at_one_index_is_not_finished(tmp_path):
    log = run_bus(tmp_path, (3, -2, UNWRITTEN, UNWRITTEN), bus_edit=(r"^vword1 .*$", "vword1 word1 0 0"))
    assert figure(log, "finished") == 0


def test_missing_bit_stream_fails(tmp_path):
    log = run_bus(tmp_path, (3, -2, UNWRITTEN, UNWRITTEN), edit=(r"^vd d 0 .*$", ""))
    assert re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE)
    assert not 40 <= figure(log, "ones_pct") <= 60


def test_missing_bus_fails(tmp_path):
    log = run_bus(tmp_path, (3, -2, UNWRITTEN, UNWRITTEN), bus_edit=(r"^vb17 .*$", ""))
    assert re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE)


@pytest.mark.parametrize("flags", [(1, 0, 0, 0), (0, 0, 0, 1), (0, 1, 1, 0)])
def test_set_flag_is_not_finished(tmp_path, flags):
    # each flag is read with its own word, so a flag read a clock early or late lands on a neighbour
    log = run_bus(tmp_path, (-68, 120, 7, -1), flags=flags)
    assert figure(log, "finished") == 0
    for index, flag in enumerate(flags):
        assert figure(log, f"overload_{index}") == flag
        assert figure(log, f"word_{index}") == (-68, 120, 7, -1)[index]
    assert figure(log, "ones_pct") == 0


def test_missing_flag_fails(tmp_path):
    log = run_bus(tmp_path, (3, -2, UNWRITTEN, UNWRITTEN), bus_edit=(r"^vovl .*$", ""))
    assert re.search(r"^Error", log, re.MULTILINE | re.IGNORECASE)
    assert figure(log, "finished") == 0
