"""The non-overlapping clock generator: phase 1 row, shared logic row and phase 2 row, each over its channel."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import capacitors  # noqa: E402
from capacitors import box  # noqa: E402
from layers import MET1, MET2, MET2_LABEL, MET3, MET4, VIA1, VIA2  # noqa: E402
from transistors import (FIRST_TRACK, LANE, STUB_WIDTH, TRACK_PITCH, TRACK_WIDTH, VIA, VIA_END,  # noqa: E402
                         gate_lane, gate_sides, mcon, mosfet, read_schematic, stub, switch_bulk, write_gds)

SCHEMATIC = pathlib.Path(__file__).resolve().parent.parent / "cells" / "sieve_clockgen.spice"

PART_GAP = 2.0
ROW_GAP = 2.0
RISER_WIDTH = 0.4
RISER_PITCH = 0.9
FIRST_RISER = -3.0
UNIT_PITCH = 9.0
TOP_LANE = 1.0

PORTS = ("VDDA VSSA CLK CHOP D DB P1 P1B P1D P1DB P2 P2B P2D P2DB STROBE CP CPB "
         "DP2 DP2B DBP2 DBP2B").split()

# risers in pairs that serve the two phases alike
RISERS = "VSSA VDDA P1D P2D clkb clkbuf P1B P2".split()


DEVICES = read_schematic(SCHEMATIC)


def channel_nets(name):
    kind, nets, _, _ = DEVICES[name]
    assert kind.startswith(("nfet", "pfet")), f"{name} is not a transistor"
    return {nets[0], nets[2]}


def pitch_of(names):
    return max([LANE] + [DEVICES[name][3] + 0.28 for name in names if name])


def row_levels(wn, wp, levels=2):
    n = 1.3 + 0.4 * (levels - 1)
    tap = n + wn + 0.27
    p = tap + 0.64
    rail = p + wp + 0.35 + 0.4 * (levels - 1) + 0.45
    return {"n": n, "wn": wn, "tap": tap, "p": p, "wp": wp, "rail": rail}


def gate(cell, x, columns, nfets, pfets, rows):
    """One logic gate on its own columns, nfets below the tap row and pfets above it.

    Each gate leaves by a lane of its own at the side nearer to it; supply columns are
    tied to the tap row or the rail as well as carried down to the channel.
    """
    for devices in (nfets, pfets):
        for gap, name in enumerate(devices):
            if name:
                assert channel_nets(name) == {columns[gap], columns[gap + 1]}, \
                    f"{name} does not sit between {columns[gap]} and {columns[gap + 1]}"
    n_left, n_right = gate_sides(nfets)
    p_left, p_right = gate_sides(pfets)
    centres = [x + (len(n_left) + len(p_left)) * LANE]
    for n, p in zip(nfets, pfets):
        centres.append(centres[-1] + pitch_of((n, p)))
    pins = [(net, c) for net, c in zip(columns, centres)]
    tops = [0.0] * len(columns)

    # devices
    for devices, y in ((nfets, rows["n"]), (pfets, rows["p"])):
        for gap, name in enumerate(devices):
            if name:
                kind, _, w, l = DEVICES[name]
                mosfet(cell, kind, centres[gap], y, w, l, 1, centres[gap + 1] - centres[gap])
                tops[gap] = max(tops[gap], y + w - 0.3)
                tops[gap + 1] = max(tops[gap + 1], y + w - 0.3)

    # gates, one lane each
    right_end = centres[-1]
    for devices, ptype in ((nfets, False), (pfets, True)):
        left, right = (p_left, p_right) if ptype else (n_left, n_right)
        skip = (len(n_left), len(n_right)) if ptype else (0, 0)
        for side, gaps in enumerate((left, right)):
            for level, gap in enumerate(gaps):
                name = devices[gap]
                _, nets, w, l = DEVICES[name]
                step = (skip[side] + level + 1) * LANE
                lane = centres[0] - step if side == 0 else right_end + step
                gate_lane(cell, ptype, [(centres[gap] + centres[gap + 1]) / 2], w, l, level, lane, rows)
                pins.append((nets[1], lane))

    # columns
    for net, c, top in zip(columns, centres, tops):
        if net == "VSSA":
            y = rows["tap"] + 0.165
            mcon(cell, c, y)
            stub(cell, c, 0, y + 0.145)
        elif net == "VDDA":
            stub(cell, c, 0, rows["rail"] + 0.2)
        else:
            stub(cell, c, 0, top)
    return pins, right_end + (len(n_right) + len(p_right)) * LANE


def inverter(n, p):
    out = DEVICES[n][1][0]
    return ("VSSA", out, "VDDA"), (n, None), (None, p)


def nor(na, nb, pa, pb):
    """Parallel nfets on both sides of a VSSA column, series pfets from VDDA."""
    upper, lower = (pa, pb) if "VDDA" in channel_nets(pa) else (pb, pa)
    middle = (channel_nets(upper) - {"VDDA"}).pop()
    out = (channel_nets(lower) - {middle}).pop()
    return ("VDDA", middle, out, "VSSA", out), (None, None, na, nb), (upper, lower, None, None)


def nand(na, nb, pa, pb):
    """Series nfets from VSSA, parallel pfets on both sides of a VDDA column."""
    lower, upper = (na, nb) if "VSSA" in channel_nets(na) else (nb, na)
    middle = (channel_nets(lower) - {"VSSA"}).pop()
    out = (channel_nets(upper) - {middle}).pop()
    return ("VSSA", middle, out, "VDDA", out), (lower, upper, None, None), (None, None, pa, pb)


def logic(name, gates):
    """Gates side by side on one tap row and one rail; returns the part and its pins."""
    cell = gdstk.Cell(name)
    names = [device for spec in gates for row in spec[1:] for device in row if device]
    wn = max(DEVICES[device][2] for device in names if DEVICES[device][0].startswith("nfet"))
    wp = max(DEVICES[device][2] for device in names if DEVICES[device][0].startswith("pfet"))
    rows = row_levels(wn, wp)
    pins = []
    x = 0.0
    for columns, nfets, pfets in gates:
        found, right = gate(cell, x, columns, nfets, pfets, rows)
        pins += found
        x = right + LANE
    switch_bulk(cell, -0.3, x - LANE + 0.3, rows, [])
    return cell, pins


def delay_capacitors(name, units):
    """MIM units in a line, each top plate strapped to its own lane on the left."""
    cell = gdstk.Cell(name)
    pins = []
    for index, unit in enumerate(units):
        kind, (top_net, bottom_net), w, l = DEVICES[unit]
        assert kind == "cap_mim_m3_1" and w == l == capacitors.UNIT, f"{unit} is not a unit"
        x = TOP_LANE + 1.0 + index * UNIT_PITCH
        y = capacitors.BASE
        capacitors.unit(cell, x, y)

        # top plate
        lane = x - TOP_LANE
        half = capacitors.LANE / 2
        box(cell, MET4, lane - half, y + 0.5, x + capacitors.TOP_INSET, y + 0.9)
        box(cell, MET4, lane - half, 1.7, lane + half, y + 0.9)
        capacitors.pin(cell, pins, top_net, lane, MET4)

        # bottom plate
        centre = x + capacitors.UNIT / 2
        box(cell, MET3, centre - half, 1.1, centre + half, y - capacitors.PLATE)
        capacitors.pin(cell, pins, bottom_net, centre, MET3)
    return cell, pins


def place(top, parts, y):
    """Parts side by side from x = 0 at height y; returns every pin as (net, x)."""
    pins, left = [], 0.0
    for cell, part_pins in parts:
        (x0, _), (x1, _) = cell.bounding_box()
        shift = left - x0
        top.add(gdstk.Reference(cell, (shift, y)))
        pins += [(net, x + shift) for net, x in part_pins]
        left += x1 - x0 + PART_GAP
    return pins


def track_nets(pins, risers):
    """Nets that need a track, in the order of their first pin; a net of one pin needs none."""
    nets = {}
    for net, x in pins:
        nets.setdefault(net, []).append(x)
    used = [net for net, xs in nets.items() if len(xs) > 1 or net in PORTS or net in risers]
    return sorted(used, key=lambda net: min(nets[net])), nets


def channel(top, pins, y, risers):
    """One met2 track a net below the row at height y, with each pin's met1 stub carried down.

    Nets that go on to another row run their track out to the left, to their riser.
    Returns the height and left end of each track.
    """
    used, nets = track_nets(pins, risers)
    tracks = {}
    for index, net in enumerate(used):
        ty = y + FIRST_TRACK - TRACK_PITCH * index
        xs = nets[net] + ([risers[net]] if net in risers else [])
        box(top, MET2, min(xs) - 0.3, ty - TRACK_WIDTH / 2, max(xs) + 0.3, ty + TRACK_WIDTH / 2)
        tracks[net] = (ty, min(xs))
    for net, x in pins:
        if net in tracks:
            ty = tracks[net][0]
            box(top, MET1, x - STUB_WIDTH / 2, ty - VIA / 2 - VIA_END, x + STUB_WIDTH / 2, y)
            box(top, VIA1, x - VIA / 2, ty - VIA / 2, x + VIA / 2, ty + VIA / 2)
    return tracks


def riser(top, x, levels):
    box(top, MET3, x - RISER_WIDTH / 2, min(levels) - 0.2, x + RISER_WIDTH / 2, max(levels) + 0.2)
    for y in levels:
        box(top, VIA2, x - 0.1, y - 0.1, x + 0.1, y + 0.1)
        box(top, MET2, x - 0.185, y - 0.185, x + 0.185, y + 0.185)


def phase_row(phase):
    k = str(phase)
    gates = [nor(f"xnor{k}na", f"xnor{k}nb", f"xnor{k}pa", f"xnor{k}pb")]
    for stage in ("gap{}a", "gap{}b", "p{}b", "p{}", "lag{}a", "lag{}b", "p{}db", "p{}d"):
        name = "x" + stage.format(k)
        gates.append(inverter(name + "n", name + "p"))
    units = [f"xgap{k}ac", f"xgap{k}bc", f"xlag{k}ac", f"xlag{k}bc"]
    return [logic(f"phase{k}_gates", gates), delay_capacitors(f"phase{k}_delays", units)], gates, units


def shared_row():
    # The gates on P1B, P2 and P2D sit nearest the risers, so the wiring that these phase
    # nodes carry beyond their own row stays short. The clock buffer goes last, because its
    # outputs have long settled when either gap starts.
    gates = [
        inverter("xstrn", "xstrp"),
        nand("xsetna", "xsetnb", "xsetpa", "xsetpb"),
        nand("xrstna", "xrstnb", "xrstpa", "xrstpb"),
        nand("xdp2na", "xdp2nb", "xdp2pa", "xdp2pb"),
        nand("xdbp2na", "xdbp2nb", "xdbp2pa", "xdbp2pb"),
        inverter("xdp2n", "xdp2p"),
        inverter("xdbp2n", "xdbp2p"),
        inverter("xchinvn", "xchinvp"),
        nand("xqna", "xqnb", "xqpa", "xqpb"),
        nand("xqbna", "xqbnb", "xqbpa", "xqbpb"),
        inverter("xcpn", "xcpp"),
        inverter("xcpbn", "xcpbp"),
        inverter("xclkn", "xclkp"),
        inverter("xbufn", "xbufp"),
    ]
    return [logic("shared_gates", gates)], gates, []


def sieve_clockgen():
    library = gdstk.Library("sieve_clockgen")
    top = gdstk.Cell("sieve_clockgen")

    # rows from the bottom, phase 1 and phase 2 drawn by one function
    rows = [phase_row(1), shared_row(), phase_row(2)]
    drawn = [name for _, gates, units in rows
             for name in [device for spec in gates for row in spec[1:] for device in row] + units if name]
    assert sorted(drawn) == sorted(DEVICES), "layout and schematic hold other devices"

    risers = {net: FIRST_RISER - RISER_PITCH * index for index, net in enumerate(RISERS)}
    tracks, ends = {}, {}
    y = 0.0
    for parts, _, _ in rows:
        used, _ = track_nets([pin for _, part_pins in parts for pin in part_pins], risers)
        y += -FIRST_TRACK + TRACK_PITCH * len(used)
        for net, (ty, left) in channel(top, place(top, parts, y), y, risers).items():
            tracks.setdefault(net, []).append(ty)
            ends.setdefault(net, (ty, left))
        y += max(cell.bounding_box()[1][1] for cell, _ in parts) + ROW_GAP
        for cell, _ in parts:
            library.add(cell)

    for net, x in risers.items():
        assert len(tracks.get(net, [])) > 1, f"{net} needs no riser"
        riser(top, x, tracks[net])
    for net, levels in tracks.items():
        assert len(levels) == 1 or net in risers, f"{net} spans rows with no riser"

    missing = [port for port in PORTS if port not in tracks]
    if missing:
        raise ValueError(f"ports with no track: {missing}")
    for port in PORTS:
        ty, left = ends[port]
        top.add(gdstk.Label(port, (left, ty), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    library.add(top)
    return library


if __name__ == "__main__":
    sys.exit(write_gds(sieve_clockgen))
