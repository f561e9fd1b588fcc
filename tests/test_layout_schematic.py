import pathlib
import sys

import pytest

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "layout"))

from transistors import channel_nets, read_schematic  # noqa: E402


def test_bias_devices_read_with_their_nets_and_sizes():
    devices = read_schematic(ROOT / "cells" / "sieve_bias.spice")
    assert len(devices) == 22
    assert devices["XM6A"] == ("pfet_01v8_lvt", ["VCP", "VCP", "CPSRC", "VDDA"], 2.0, 1.0)
    assert devices["XM6B"] == ("pfet_01v8_lvt", ["CPSRC", "VCP", "VDDA", "VDDA"], 0.42, 1.0)
    # w and l apart: a swap would give 2 and 8
    assert devices["XM4A"][2:] == (8.0, 2.0)


def test_a_device_without_a_kit_model_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt garbled A B\nXM1 A B A A nfet w=1 l=1\n.ends\n")
    with pytest.raises(StopIteration):
        read_schematic(path)


def test_a_device_without_its_width_fails(tmp_path):
    path = tmp_path / "garbled.spice"
    path.write_text(".subckt garbled A B\nXM1 A B A A sky130_fd_pr__nfet_01v8 l=1\n.ends\n")
    with pytest.raises(KeyError):
        read_schematic(path)


def test_a_missing_schematic_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_schematic(tmp_path / "nothing.spice")


def test_channel_nets_need_a_track_for_each_pin_and_a_pin_for_each_port():
    pins = [("A", 0.0), ("B", 1.0), ("A", 2.0)]
    assert channel_nets(pins, ("A", "shield", "B"), ("A",)) == {"A", "B"}
    with pytest.raises(ValueError, match=r"no track for \['B'\]"):
        channel_nets(pins, ("A", "shield"), ("A",))
    with pytest.raises(ValueError, match=r"ports with no pin: \['C'\]"):
        channel_nets(pins, ("A", "B", "C"), ("A", "C"))
