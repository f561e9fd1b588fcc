import pytest

from model import offset_mc


def test_figure_read_once():
    assert offset_mc.read_figure("x = 1\nota_offset_mv = -2.5\n", "ota_offset_mv") == -2.5


@pytest.mark.parametrize("text", ["", "ota_offset_mv = -2.5\nota_offset_mv = 1\n", "ota_offset_mv = nan\n",
                                  "ota_offset_mv = abc\n"])
def test_missing_or_garbled_figure_refused(text):
    with pytest.raises(ValueError):
        offset_mc.read_figure(text, "ota_offset_mv")


def test_deck_gets_header_and_cells(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(".subckt sieve_core a b\n.ends\n")
    text = offset_mc.deck("title line\n.include $ROOT/benches/include/cells.spice\nr1 a 0 1\n", "H.spice",
                          str(netlist))
    lines = text.splitlines()
    assert lines[0] == "title line"
    assert lines[1] == ".include H.spice"
    assert lines[2] == f".include {netlist}"
    assert "cells.spice\n" not in text.replace(str(netlist), "")
    assert "r1 a 0 1" in lines
