"""The StrongARM comparator: one row of devices, mirrored about the input pair, over a channel."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from layers import MET1, MET2, MET2_LABEL, NWELL, VIA1  # noqa: E402
from transistors import (BAR_OFFSET, FIRST_TRACK, LANE, SHIELD_STRAP, TRACK_PITCH, TRACK_WIDTH, VIA,  # noqa: E402
                         VIA_END, channel_nets, dummy, gate_bar, implants, mosfet, rect, snap, stub, tap_row,
                         write_gds)

ROW = 1.7
RAIL = ROW + 2.0
SUPPLIES = ("VDDA", "VSSA")

PORTS = ("VDDA", "VSSA", "INP", "INN", "STROBE", "D", "DB")

# kind, w and l of a finger, column nets, gate net of each finger, dummies beside
# the left half from the outer edge in, written with the set side's names
PMOS_HALF = (
    ("pfet_01v8", 1, 0.15, ("DB", "VDDA"), ("q",), False),
    ("pfet_01v8", 1, 0.15, ("VDDA", "q", "VDDA"), ("setbp", "qb"), False),
    ("pfet_01v8", 1, 0.15, ("setbp", "VDDA"), ("setp",), False),
    ("pfet_01v8", 1, 0.15, ("setp", "VDDA"), ("latp",), False),
    ("pfet_01v8", 0.5, 0.15, ("midp", "VDDA", "latp"), ("STROBE", "STROBE"), False),
    ("pfet_01v8", 1, 0.15, ("latp", "VDDA"), ("latn",), True),
)
NMOS_HALF = (
    ("nfet_01v8", 0.42, 0.15, ("DB", "VSSA"), ("q",), False),
    ("nfet_01v8", 0.84, 0.15, ("q", "setstack", "VSSA"), ("qb", "setbp"), False),
    ("nfet_01v8", 0.42, 0.15, ("setbp", "VSSA"), ("setp",), False),
    ("nfet_01v8", 0.42, 0.15, ("setp", "VSSA"), ("latp",), False),
    ("nfet_01v8_lvt", 1, 0.15, ("latp", "midp"), ("latn",), True),
    # half of the tail switch, the other half is its mirror image
    ("nfet_01v8_lvt", 1, 0.15, ("VSSA", "tail"), ("STROBE",), False),
)

# input pair on the axis: two diffusions, each an INP and an INN finger about a shared
# tail, so the pair is interdigitated and every drain has one inner and one outer column
PAIR = ("nfet_01v8_lvt", 1, 0.5, ("midp", "tail", "midn"), ("INP", "INN"), True, 2)

MIRROR = {"INP": "INN", "DB": "D", "midp": "midn", "latp": "latn", "setp": "setn",
          "setbp": "setbn", "q": "qb", "setstack": "clearstack"}
MIRROR.update({value: key for key, value in MIRROR.items()})

# The tracks of each group lie mirrored about a supply track, and every stub of a group
# runs down to the group's lowest track, so the two sides cross and face the same tracks.
# Shields are VSSA.
TRACKS = ("STROBE tail shield INP midp latp VSSA latn midn INN shield "
          "setp setbp q DB VDDA D qb setbn setn shield").split()
GROUPS = (("INP", "midp", "latp", "VSSA", "latn", "midn", "INN"),
          ("setp", "setbp", "q", "DB", "VDDA", "D", "qb", "setbn", "setn"))


def device(cell, x, kind, w, l, nets, gates, paired, units=1):
    """Diffusions with their gate lanes, from the lane at x; returns the pins and right edge."""
    pitch = max(l + 0.28, LANE)
    spare = LANE + pitch if paired else 0.0
    columns, centres = [], []
    for unit in range(units):
        found = mosfet(cell, kind, x + LANE + spare + unit * len(nets) * pitch, ROW, w, l, len(gates), pitch)
        columns += found[0]
        centres += found[1]
    nets, gates = nets * units, gates * units

    # dummies
    if paired:
        dummy(cell, kind, columns[0] - spare, ROW, w, l, pitch, True, {"rail": RAIL})
        dummy(cell, kind, columns[-1] + LANE, ROW, w, l, pitch, False, {"rail": RAIL})
        implants(cell, kind, columns[0] - spare - 0.125, ROW, columns[-1] + spare + 0.125, ROW + w)
    right = columns[-1] + spare + LANE

    # gate bars, the first net below with its lane on the left, a second above on the right
    order = list(dict.fromkeys(gates))
    top = order[1] if len(order) > 1 else None
    pins = []
    for net in order:
        lane = right if net == top else x
        level = ROW + w + BAR_OFFSET if net == top else ROW - BAR_OFFSET
        edge = ROW + w if net == top else ROW
        gate_bar(cell, [c for c, n in zip(centres, gates) if n == net], l, edge, level, lane,
                 (centres[0], centres[-1]) if top else None)
        stub(cell, lane, 0, (ROW + w + BAR_OFFSET if top else level) + 0.145)
        pins.append((net, lane))

    # columns to the rail or down to the channel, a stack's inner node left alone
    for net, c in zip(nets, columns):
        if net in SUPPLIES:
            stub(cell, c, ROW + 0.3, RAIL + 0.2)
        elif net.endswith("stack"):
            continue
        else:
            # with a bar above, every column crosses both bars, so each side of the input
            # pair runs beside its own gate poly for the same length
            stub(cell, c, 0, ROW + w + BAR_OFFSET + 0.145 if top else ROW + w - 0.3)
            pins.append((net, c))
    return pins, right


def group(cell, x, devices, bulk, close=True):
    """Devices side by side after a bulk lane; a closed group gets its own end lane and tap row."""
    start = x
    stub(cell, x, 0, RAIL + 0.2)
    pins = [(bulk, x)]
    for spec in devices:
        found, x = device(cell, x + LANE, *spec)
        pins += found
    if close:
        x += LANE
        stub(cell, x, 0, RAIL + 0.2)
        pins.append((bulk, x))
        tap_row(cell, bulk == "VDDA", start - 0.3, x + 0.3, RAIL)
        if bulk == "VDDA":
            rect(cell, NWELL, start - 0.5, ROW - BAR_OFFSET - 0.4, x + 0.5, RAIL + 0.51)
    return pins, start, x


def channel(cell, pins, centre):
    """One met2 track a net below the row, each pin's stub carried down to it with a via."""
    channel_nets(pins, TRACKS, PORTS)
    level = [(net, FIRST_TRACK - TRACK_PITCH * index) for index, net in enumerate(TRACKS)]
    track = {net: y for net, y in level if net != "shield"}
    straps = (SHIELD_STRAP, 2 * centre - SHIELD_STRAP)

    for net, y in level:
        xs = [x for name, x in pins if name == net]
        if net in ("shield", "VSSA"):
            xs += straps
        rect(cell, MET2, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
        if net in PORTS:
            cell.add(gdstk.Label(net, (snap(min(xs) - 0.15), y), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    depth = dict(track)
    for members in GROUPS:
        for net in members:
            depth[net] = min(track[other] for other in members)
    for net, x in pins:
        rect(cell, MET1, x - 0.13, depth[net] - VIA / 2 - VIA_END, x + 0.13, 0.0)
        rect(cell, VIA1, x - VIA / 2, track[net] - VIA / 2, x + VIA / 2, track[net] + VIA / 2)

    # shields tied to the VSSA track at both ends, so the two sides see the same supplies
    ties = [y for net, y in level if net in ("shield", "VSSA")]
    for x in straps:
        rect(cell, MET1, x - 0.13, min(ties) - VIA / 2 - VIA_END, x + 0.13, max(ties) + VIA / 2 + VIA_END)
        for y in ties:
            rect(cell, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)


def sieve_comparator():
    library = gdstk.Library("sieve_comparator")
    cell = gdstk.Cell("sieve_comparator")

    # left half
    half = gdstk.Cell("half")
    pins, _, x = group(half, 0.0, PMOS_HALF, "VDDA")
    found, nmos_start, x = group(half, x + 2 * LANE, NMOS_HALF, "VSSA", close=False)
    pins += found

    # mirror about the input pair's axis
    kind, w, l, nets, gates, paired, units = PAIR
    pitch = max(l + 0.28, LANE)
    reach = 2 * LANE + pitch + (units * len(nets) - 1) * pitch / 2
    centre = snap(x + LANE + reach)
    left = centre - reach
    for shape in half.polygons:
        cell.add(shape.copy(), shape.copy().mirror((centre, 0), (centre, 1)))
    pins += [(MIRROR.get(net, net), 2 * centre - px) for net, px in pins]

    # input pair, and one tap row over the whole nmos stretch
    found, right = device(cell, left, *PAIR)
    assert abs(right + left - 2 * centre) < 1e-6, "input pair off the axis"
    pins += found
    tap_row(cell, False, nmos_start - 0.3, 2 * centre - nmos_start + 0.3, RAIL)

    channel(cell, [(net, snap(px)) for net, px in pins], centre)
    library.add(cell)
    return library


if __name__ == "__main__":
    sys.exit(write_gds(sieve_comparator))
