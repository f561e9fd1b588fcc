"""The cascode bias network: nmos and pmos mirror arrays with their cascodes in one row over a channel."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from capacitors import box  # noqa: E402
from layers import MET3, VIA2  # noqa: E402
from transistors import (BAR_OFFSET, FIRST_TRACK, LANE, SHIELD_STRAP, STUB_WIDTH, TRACK_WIDTH,  # noqa: E402
                         channel_nets, channel_tracks, close_rail, dummy, finish, gate_bar, mosfet, read_schematic,
                         stub, write_gds)


TRACK_SPACE = 0.4
ROW = 1.7

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "cells" / "sieve_bias.spice"

PORTS = "VDDA VSSA IBIAS VBN VCN VBP VCP VBCM".split()

# The inner nets take the tracks nearest the devices. The lines that the core kicks run
# between grounded shields, which part them and add to the little capacitance of their own.
TRACKS = ("IBIAS PREF CPSRC CNSRC CNDRN BNSRC NREF BCSRC CREF VBP shield VCP shield VCN shield "
          "VBN shield VBCM VSSA VDDA").split()

# VBCM takes the refresh capacitors' charge at every phi2 and VCN and VCP the cascodes' kicks,
# so their tracks are widened under a grounded met3 cover to hold the kicks down
WIDE = {"VBCM": 2.0, "VCN": 1.0, "VCP": 1.0}
COVER_VIA_PITCH = 4.0

# kind, w, l, and drain, gate and source nets, as the schematic gives them
DEVICES = {name: (kind, w, l, *nets[:3]) for name, (kind, nets, w, l) in read_schematic(SCHEMATIC).items()}

# Each mirror array is one row of equal pitch with a dummy at either end. The 8/2 pmos units
# sit in a common-centroid order about XM7, and the nmos array holds the input diode XM1
# between the two devices it feeds.
NMOS_ARRAY = ("XM13", "XM2", "XM1", "XM5", "XM17")
PMOS_ARRAY = ("XM4A", "XM10A", "XM14A", "XM7", "XM14B", "XM10B", "XM4B")
NMOS_CASCODES = ("XM12", "XM9A", "XM9B", "XM16")
PMOS_CASCODES = ("XM11", "XM3", "XM8", "XM6A", "XM6B", "XM15")
assert sorted(NMOS_ARRAY + PMOS_ARRAY + NMOS_CASCODES + PMOS_CASCODES) == sorted(DEVICES), \
    "layout and schematic hold other devices"


def pitch_of(l):
    return max(l + 0.28, LANE)


def single(cell, name, x, rows, bulk):
    """One device on its own diffusion: gate lane at x, then source and drain columns.

    A column on the bulk net runs up to the rail; every other column and the lane run down to
    the channel. Returns the pins and the x of the drain column.
    """
    kind, w, l, drain, gate, source = DEVICES[name]
    y = rows["y"]
    columns, gates = mosfet(cell, kind, x + LANE, y, w, l, 1, pitch_of(l))
    level = y - BAR_OFFSET
    gate_bar(cell, gates, l, y, level, x)
    stub(cell, x, 0, level + 0.145)
    pins = [(gate, x)]
    for net, c in zip((source, drain), columns):
        if net == bulk:
            stub(cell, c, y + 0.3, rows["rail"] + 0.2)
        else:
            stub(cell, c, 0, y + w - 0.3)
            pins.append((net, c))
    return pins, columns[-1]


def array(cell, names, x, rows, bulk):
    """Devices at one pitch between two dummies as wide as their neighbours."""
    kind, _, l = DEVICES[names[0]][:3]
    for name in names:
        assert DEVICES[name][0] == kind and DEVICES[name][2] == l, f"{name} must match {names[0]} in kind and l"
    pitch = pitch_of(l)
    pins = []
    dummy(cell, kind, x, rows["y"], DEVICES[names[0]][1], l, pitch, True, rows)
    right = x + pitch
    for name in names:
        found, right = single(cell, name, right + LANE, rows, bulk)
        pins += found
    dummy(cell, kind, right + 2 * LANE, rows["y"], DEVICES[names[-1]][1], l, pitch, True, rows)
    return pins, right + 2 * LANE + pitch


def group(cell, parts, x, rows, bulk):
    """Arrays and single devices over one tap rail, a bulk lane at either end."""
    start = x
    stub(cell, x, 0, rows["rail"] + 0.2)
    pins = [(bulk, x)]
    for part in parts:
        if isinstance(part, tuple):
            found, right = array(cell, part, x + LANE, rows, bulk)
        else:
            found, right = single(cell, part, x + LANE, rows, bulk)
        pins += found
        x = right + LANE
    x += LANE
    pins.append(close_rail(cell, start, x, rows, bulk))
    return pins, x


def devices():
    cell = gdstk.Cell("sieve_bias_devices")
    tallest = max(DEVICES[name][1] for name in DEVICES)
    rows = {"y": ROW, "rail": ROW + tallest + 1.2}
    pins, x = group(cell, NMOS_CASCODES + (NMOS_ARRAY,), 0.0, rows, "VSSA")
    found, _ = group(cell, (PMOS_ARRAY,) + PMOS_CASCODES, x + 3 * LANE, rows, "VDDA")
    return finish(cell, pins + found)


def channel(cell, pins):
    """One met2 track a net under the devices, each pin's met1 stub carried down to its track."""
    nets = channel_nets(pins, TRACKS, PORTS)
    xs = [x for _, x in pins]
    for a, b in zip(sorted(xs), sorted(xs)[1:]):
        if b - a < STUB_WIDTH + 0.14:
            raise ValueError(f"pins at {a:.3f} and {b:.3f} are too close")

    used = [net for net in TRACKS if net in nets or net == "shield"]
    level, edge = [], FIRST_TRACK + TRACK_WIDTH / 2 + TRACK_SPACE
    for net in used:
        width = WIDE.get(net, TRACK_WIDTH)
        level.append((net, edge - TRACK_SPACE - width / 2))
        edge -= TRACK_SPACE + width
    right = max(xs) + 0.3
    channel_tracks(cell, level, pins, PORTS, WIDE)

    # met3 cover over the channel, tied down to the last shield, which runs its whole length
    top = FIRST_TRACK + TRACK_WIDTH / 2
    box(cell, MET3, SHIELD_STRAP - 0.3, edge, right + 0.3, top)
    y = [y for net, y in level if net == "shield"][-1]
    x = SHIELD_STRAP
    while x < right:
        box(cell, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        x += COVER_VIA_PITCH


def sieve_bias():
    library = gdstk.Library("sieve_bias")
    top = gdstk.Cell("sieve_bias")
    part, pins = devices()
    top.add(gdstk.Reference(part))
    channel(top, pins)
    library.add(part, top)
    return library


if __name__ == "__main__":
    sys.exit(write_gds(sieve_bias))
