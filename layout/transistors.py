import argparse
import pathlib

import gdstk

from layers import DIFF, LI, LICON, LVTN, MCON, MET1, MET2, MET2_LABEL, NPC, NSDM, NWELL, POLY, PSDM, TAP, VIA1

GRID = 0.005
CUT = 0.17
STRIPE = 0.26
LANE = 0.64
STRAP = 0.3
STRAP_PITCH = 0.6
BAR_OFFSET = 0.475

# the channel below each block: met2 tracks on one pitch, met1 stubs down to them, via1 cuts
# with their met1 end cover, and the shield strap's x; the four blocks draw their channels alike
STUB_WIDTH = 0.26
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
FIRST_TRACK = -1.0
VIA = 0.15
VIA_END = 0.085
SHIELD_STRAP = -1.0

# kind, total w, l and fingers, with one entry for parallel units such as XM4A to XM4G
DEVICES = {
    "xchopper/xnpx": ("nfet_01v8_lvt", 4, 0.15, 1),
    "xchopper/xppx": ("pfet_01v8_lvt", 4, 0.35, 1),
    "xchopper/xnnx": ("nfet_01v8_lvt", 4, 0.15, 1),
    "xchopper/xpnx": ("pfet_01v8_lvt", 4, 0.35, 1),
    "xchopper/xnsx": ("nfet_01v8_lvt", 4, 0.15, 1),
    "xchopper/xpsx": ("pfet_01v8_lvt", 4, 0.35, 1),
    "xchopper/xncx": ("nfet_01v8_lvt", 4, 0.15, 1),
    "xchopper/xpcx": ("pfet_01v8_lvt", 4, 0.35, 1),
    "xchopper/xntx": ("nfet_01v8_lvt", 4, 0.15, 1),
    "xchopper/xptx": ("pfet_01v8_lvt", 4, 0.35, 1),
    "xchopper/xnox": ("nfet_01v8_lvt", 4, 0.15, 1),
    "xchopper/xpox": ("pfet_01v8_lvt", 4, 0.35, 1),
    "xdac/xrpx": ("pfet_01v8_lvt", 4, 0.35, 1),
    "xdac/xrnx": ("nfet_01v8", 2, 0.15, 1),
    "xdac/xnbx": ("nfet_01v8_lvt", 4, 0.15, 1),
    "xdac/xpbx": ("pfet_01v8_lvt", 4, 0.35, 1),
    "xdac/xntx": ("nfet_01v8_lvt", 4, 0.15, 1),
    "xdac/xptx": ("pfet_01v8_lvt", 4, 0.35, 1),
    "xdac/xnox": ("nfet_01v8_lvt", 4, 0.15, 1),
    "xdac/xpox": ("pfet_01v8_lvt", 4, 0.35, 1),
    "XM1": ("nfet_01v8_lvt", 8, 1, 4),
    "XM2": ("nfet_01v8_lvt", 8, 1, 4),
    "XM3": ("nfet_01v8", 12, 1, 3),
    "XM4": ("pfet_01v8", 56, 2, 7),
    "XM5": ("pfet_01v8", 56, 2, 7),
    "XM6": ("pfet_01v8_lvt", 8, 1, 1),
    "XM7": ("pfet_01v8_lvt", 8, 1, 1),
    "XM8": ("nfet_01v8", 4, 0.5, 1),
    "XM9": ("nfet_01v8", 4, 0.5, 1),
    "XM10": ("nfet_01v8", 4, 1, 1),
    "XM11": ("nfet_01v8", 4, 1, 1),
    "XM12": ("nfet_01v8", 4, 1, 1),
    "XM13": ("nfet_01v8", 4, 1, 1),
    "XS1N": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XS1P": ("pfet_01v8_lvt", 0.84, 0.35, 1),
    "XS2N": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XS2P": ("pfet_01v8_lvt", 0.84, 0.35, 1),
    "XS3N": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XS3P": ("pfet_01v8_lvt", 0.84, 0.35, 1),
    "XS4N": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XS4P": ("pfet_01v8_lvt", 0.84, 0.35, 1),
    "XS5N": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XS5P": ("pfet_01v8_lvt", 0.84, 0.35, 1),
    "XS6N": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XS6P": ("pfet_01v8_lvt", 0.84, 0.35, 1),
    "XS7N": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XS7P": ("pfet_01v8_lvt", 0.84, 0.35, 1),
    "XS8N": ("nfet_01v8_lvt", 0.42, 0.15, 1),
    "XS8P": ("pfet_01v8_lvt", 0.84, 0.35, 1),
}

# p type and low vt of each kind
KINDS = {
    "nfet_01v8": (False, False),
    "nfet_01v8_lvt": (False, True),
    "pfet_01v8": (True, False),
    "pfet_01v8_lvt": (True, True),
}


def snap(value):
    return round(value / GRID) * GRID


def rect(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((snap(x0), snap(y0)), (snap(x1), snap(y1)),
                             layer=layer[0], datatype=layer[1]))


def cut_line(cell, layer, x0, x1, y, space, vertical=False):
    count = max(1, int((x1 - x0 - CUT) / (CUT + space) + 1e-6) + 1)
    start = snap((x0 + x1 - count * CUT - (count - 1) * space) / 2)
    ends = []
    for i in range(count):
        a = start + i * (CUT + space)
        if vertical:
            rect(cell, layer, y - CUT / 2, a, y + CUT / 2, a + CUT)
        else:
            rect(cell, layer, a, y - CUT / 2, a + CUT, y + CUT / 2)
        ends.append(a)
    return ends[0], ends[-1] + CUT


def via1(cell, x, y):
    rect(cell, VIA1, x - 0.075, y - 0.075, x + 0.075, y + 0.075)
    rect(cell, MET1, x - 0.13, y - 0.16, x + 0.13, y + 0.16)
    rect(cell, MET2, x - 0.16, y - STRAP / 2, x + 0.16, y + STRAP / 2)


def mcon(cell, x, y):
    rect(cell, MCON, x - CUT / 2, y - CUT / 2, x + CUT / 2, y + CUT / 2)


def column(cell, x, y0, y1):
    low, high = cut_line(cell, LICON, y0 + 0.06, y1 - 0.06, x, 0.17, True)
    low, high = low - 0.08, high + 0.08
    if high - low < 0.36:
        low, high = (low + high) / 2 - 0.18, (low + high) / 2 + 0.18
    rect(cell, LI, x - CUT / 2, low, x + CUT / 2, high)
    low, high = cut_line(cell, MCON, low, high, x, 0.19, True)
    rect(cell, MET1, x - STRIPE / 2, low - 0.06, x + STRIPE / 2, high + 0.06)


def implants(cell, kind, x0, y0, x1, y1):
    ptype, lvt = KINDS[kind]
    rect(cell, PSDM if ptype else NSDM, x0 - 0.125, y0 - 0.125, x1 + 0.125, y1 + 0.125)
    if lvt:
        rect(cell, LVTN, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)
    if ptype:
        rect(cell, NWELL, x0 - 0.18, y0 - 0.18, x1 + 0.18, y1 + 0.18)


def mosfet(cell, kind, x, y, w, l, fingers=1, pitch=None):
    pitch = pitch or l + 0.28
    columns = [x + i * pitch for i in range(fingers + 1)]
    gates = [c + pitch / 2 for c in columns[:-1]]
    left, right = columns[0] - 0.125, columns[-1] + 0.125
    rect(cell, DIFF, left, y, right, y + w)
    implants(cell, kind, left, y, right, y + w)
    for g in gates:
        rect(cell, POLY, g - l / 2, y - 0.13, g + l / 2, y + w + 0.13)
    for c in columns:
        column(cell, c, y, y + w)
    return columns, gates


def gate_bar(cell, gates, l, edge, level, lane=None, span=None):
    for g in gates:
        rect(cell, POLY, g - l / 2, min(edge, level), g + l / 2, max(edge, level))
    ends = span or gates
    x0 = min(ends) - max(l / 2, 0.165)
    x1 = max(ends) + max(l / 2, 0.165)
    rect(cell, POLY, x0, level - 0.135, x1, level + 0.135)
    for g in gates:
        rect(cell, LICON, g - CUT / 2, level - CUT / 2, g + CUT / 2, level + CUT / 2)
    rect(cell, NPC, min(gates) - 0.185, level - 0.185, max(gates) + 0.185, level + 0.185)
    ends = list(ends) + ([lane] if lane is not None else [])
    rect(cell, LI, min(ends) - 0.165, level - CUT / 2, max(ends) + 0.165, level + CUT / 2)
    if lane is not None:
        mcon(cell, lane, level)


def stub(cell, x, y0, y1):
    rect(cell, MET1, x - STRIPE / 2, y0, x + STRIPE / 2, y1)


def tap_row(cell, in_nwell, x0, x1, y, rail=True):
    rect(cell, TAP, x0, y, x1, y + 0.33)
    rect(cell, NSDM if in_nwell else PSDM, x0 - 0.125, y - 0.125, x1 + 0.125, y + 0.455)
    if in_nwell:
        rect(cell, NWELL, x0 - 0.18, y - 0.18, x1 + 0.18, y + 0.51)
    cut_line(cell, LICON, x0 + 0.12, x1 - 0.12, y + 0.165, 0.17)
    rect(cell, LI, x0 + 0.04, y + 0.08, x1 - 0.04, y + 0.25)
    if rail:
        low, high = cut_line(cell, MCON, x0 + 0.1, x1 - 0.1, y + 0.165, 0.19)
        rect(cell, MET1, low - 0.06, y + 0.035, high + 0.06, y + 0.295)


def gate_lane(cell, ptype, gates, w, l, level, lane, rows):
    """A gate bar at its level beyond the channel, nfets below and pfets above, and its lane's stub.

    Poly contacts keep 0.235 from p diffusion (licon.9 with psdm.5a).
    """
    if ptype:
        height = rows["p"] + rows["wp"] + 0.35 + level * 0.4
        gate_bar(cell, gates, l, rows["p"] + w, height, lane)
    else:
        height = rows["n"] - 0.3 - level * 0.4
        gate_bar(cell, gates, l, rows["n"], height, lane)
    stub(cell, lane, 0, height + 0.145)


def close_rail(cell, start, x, rows, bulk):
    """The bulk lane that ends a group of devices at x, and the tap rail (in its n-well for VDDA) under the group."""
    stub(cell, x, 0, rows["rail"] + 0.2)
    tap_row(cell, bulk == "VDDA", start - 0.3, x + 0.3, rows["rail"])
    if bulk == "VDDA":
        rect(cell, NWELL, start - 0.5, rows["y"] - BAR_OFFSET - 0.4, x + 0.5, rows["rail"] + 0.51)
    return (bulk, x)


def gate_sides(devices):
    gaps = [gap for gap, device in enumerate(devices) if device is not None]
    middle = (len(devices) - 1) / 2
    return [g for g in gaps if g <= middle], [g for g in gaps if g > middle][::-1]


# transmission gates on shared columns, nfets below and pfets above
def strip(cell, x, columns, nfets, pfets, rows):
    n_left, n_right = gate_sides(nfets)
    p_left, p_right = gate_sides(pfets)
    centres = [x + (len(n_left) + len(p_left) + i) * LANE for i in range(len(columns))]
    pins = [(net, c) for net, c in zip(columns, centres)]
    tops = [0.0] * len(columns)

    for devices, y, ptype in ((nfets, rows["n"], False), (pfets, rows["p"], True)):
        # devices
        for gap, device in enumerate(devices):
            if device is None:
                continue
            kind, w, l, fingers = DEVICES[device[0]]
            assert fingers == 1, f"{device[0]} must be drawn as one finger"
            mosfet(cell, kind, centres[gap], y, w, l, 1, LANE)
            tops[gap] = max(tops[gap], y + w - 0.3)
            tops[gap + 1] = max(tops[gap + 1], y + w - 0.3)

        # gates, one lane each
        left, right = (p_left, p_right) if ptype else (n_left, n_right)
        skip = (len(n_left), len(n_right)) if ptype else (0, 0)
        for side, gaps in enumerate((left, right)):
            for level, gap in enumerate(gaps):
                name, net = devices[gap]
                w, l = DEVICES[name][1:3]
                step = (skip[side] + level + 1) * LANE
                lane = centres[0] - step if side == 0 else centres[-1] + step
                gate_lane(cell, ptype, [centres[gap] + LANE / 2], w, l, level, lane, rows)
                pins.append((net, lane))

    # columns
    for c, top in zip(centres, tops):
        stub(cell, c, 0, top)
    right_edge = centres[-1] + (len(n_right) + len(p_right)) * LANE
    return pins, right_edge


def switch_rows(strips, levels):
    wn, wp = (max(DEVICES[d[0]][1] for spec in strips for d in spec[row] if d) for row in (1, 2))
    n = 1.3 + 0.4 * (levels - 1)
    tap = n + wn + 0.27
    p = tap + 0.64
    rail = p + wp + 0.35 + 0.4 * (levels - 1) + 0.45
    return {"n": n, "wn": wn, "tap": tap, "p": p, "wp": wp, "rail": rail}


def switch_bulk(cell, x0, x1, rows, lanes):
    tap_row(cell, False, x0, x1, rows["tap"], rail=False)
    rect(cell, PSDM, x0 - 0.125, rows["tap"] - 0.125, x1 + 0.125, rows["p"] + rows["wp"] + 0.125)
    rect(cell, NWELL, x0 - 0.18, rows["tap"] + 0.46, x1 + 0.18, rows["rail"] + 0.51)
    tap_row(cell, True, x0, x1, rows["rail"])
    pins = []
    for net, x in lanes:
        if net == "VSSA":
            y = rows["tap"] + 0.165
            mcon(cell, x, y)
            stub(cell, x, 0, y + 0.145)
        else:
            stub(cell, x, 0, rows["rail"] + 0.2)
        pins.append((net, x))
    return pins


# x side from the outer edge to the centre line, mirrored for the y side
SWITCH_STRIPS = (
    (("INP", "xchopper/AX", "INN"),
     (("xchopper/xnpx", "CP"), ("xchopper/xnnx", "CPB")),
     (("xchopper/xppx", "CPB"), ("xchopper/xpnx", "CP"))),
    (("xchopper/AX", "xchopper/BX", "VCM"),
     (("xchopper/xnsx", "P1D"), ("xchopper/xncx", "P2D")),
     (("xchopper/xpsx", "P1DB"), ("xchopper/xpcx", "P2DB"))),
    (("VCM", "xchopper/TX", "SN"),
     (("xchopper/xntx", "P1"), ("xchopper/xnox", "P2")),
     (("xchopper/xptx", "P1B"), ("xchopper/xpox", "P2B"))),
    (("VCM", "xdac/TX", "SN"),
     (("xdac/xntx", "P1"), ("xdac/xnox", "P2")),
     (("xdac/xptx", "P1B"), ("xdac/xpox", "P2B"))),
    (("xdac/BX", "VCM"),
     (("xdac/xnbx", "P1D"),),
     (("xdac/xpbx", "P1DB"),)),
    (("VREFN", "xdac/BX", "VREFP"),
     (("xdac/xrnx", "DBP2"), None),
     (None, ("xdac/xrpx", "DP2B"))),
)

MIRROR = {
    "INP": "INN", "INN": "INP", "SN": "SP", "DP2B": "DBP2B", "DBP2": "DP2",
    "xchopper/AX": "xchopper/AY", "xchopper/BX": "xchopper/BY", "xchopper/TX": "xchopper/TY",
    "xdac/BX": "xdac/BY", "xdac/TX": "xdac/TY",
}


def finish(cell, pins):
    (x0, _), _ = cell.bounding_box()
    shift = snap(-x0)
    for shape in cell.polygons:
        shape.translate(shift, 0)
    return cell, sorted((net, snap(x + shift)) for net, x in pins)


def switches(name="sieve_switches"):
    half = gdstk.Cell("half")
    rows = switch_rows(SWITCH_STRIPS, 1)
    supplies = ["VDDA", "VSSA"]
    lanes = [("VDDA", 0.0)]
    pins = []
    x = 0.0

    # x half
    for i, (columns, nfets, pfets) in enumerate(SWITCH_STRIPS):
        found, right = strip(half, x + LANE, columns, nfets, pfets, rows)
        pins += found
        x = right + LANE
        lanes.append((supplies[(i + 1) % 2], x))

    # the bulk goes in after the mirror, so its tap rows run through the centre line
    cell = gdstk.Cell(name)
    centre = x
    for shape in half.polygons:
        cell.add(shape.copy(), shape.copy().mirror((centre, 0), (centre, 1)))
    pins += [(MIRROR.get(net, net), 2 * centre - px) for net, px in pins]
    lanes += [(net, 2 * centre - px) for net, px in lanes[:-1]]
    pins += switch_bulk(cell, -0.3, 2 * centre + 0.3, rows, lanes)
    return finish(cell, pins)


# drain, gate and source of each amplifier device
AMPLIFIER_NETS = {
    "XM1": ("xota/FOLDN", "GP", "xota/TAIL"),
    "XM2": ("xota/FOLDP", "GN", "xota/TAIL"),
    "XM3": ("xota/TAIL", "VBN", "VSSA"),
    "XM4": ("xota/FOLDP", "VBP", "VDDA"),
    "XM5": ("xota/FOLDN", "VBP", "VDDA"),
    "XM6": ("OUTP", "VCP", "xota/FOLDP"),
    "XM7": ("OUTN", "VCP", "xota/FOLDN"),
    "XM8": ("OUTP", "VCN", "xota/SINKP"),
    "XM9": ("OUTN", "VCN", "xota/SINKN"),
    "XM10": ("xota/SINKP", "VBN", "VSSA"),
    "XM11": ("xota/SINKN", "VBN", "VSSA"),
    "XM12": ("xota/SINKP", "CMG", "VSSA"),
    "XM13": ("xota/SINKN", "CMG", "VSSA"),
}

# met2 strap level of each inner net, and the pairs whose straps share one span
STRAPS = {"xota/TAIL": 0, "xota/SINKP": 0, "xota/SINKN": 1, "xota/FOLDP": 1, "xota/FOLDN": 2}
MATCHED_STRAPS = (("xota/SINKP", "xota/SINKN"), ("xota/FOLDP", "xota/FOLDN"))

AMPLIFIER_STRIPS = (
    (("OUTP", "xota/REFTP", "VCM", "xota/REFTN", "OUTN"),
     (("XS1N", "P1"), ("XS5N", "P2"), ("XS6N", "P2"), ("XS2N", "P1")),
     (("XS1P", "P1B"), ("XS5P", "P2B"), ("XS6P", "P2B"), ("XS2P", "P1B"))),
    (("CMS", "xota/REFBP", "VBCM", "xota/REFBN", "CMS"),
     (("XS3N", "P1"), ("XS7N", "P2"), ("XS8N", "P2"), ("XS4N", "P1")),
     (("XS3P", "P1B"), ("XS7P", "P2B"), ("XS8P", "P2B"), ("XS4P", "P1B"))),
)


# a, then pairs of b and a that share a drain, then the last single finger
def interleave(a, b, count):
    order, side = [a], b
    while len(order) < 2 * count - 1:
        order += [side, side]
        side = a if side == b else b
    return order + [side]


def column_nets(fingers, source_first):
    nets = []
    for i in range(len(fingers) + 1):
        role = 2 if (i % 2 == 0) == source_first else 0
        found = {AMPLIFIER_NETS[f][role] for f in fingers[max(i - 1, 0):i + 1]}
        assert len(found) == 1, f"fingers {fingers[max(i - 1, 0):i + 1]} cannot share a column"
        nets.append(found.pop())
    return nets


def dummy(cell, kind, x, y, w, l, pitch, top, rows):
    columns, gates = mosfet(cell, kind, x, y, w, l, 1, pitch)
    outer = columns[0] if top else columns[1]
    level = y + w + 0.35 if top else y - 0.35
    gate_bar(cell, gates, l, y + w if top else y, level)
    rect(cell, LI, min(outer, gates[0]) - 0.085, level - 0.085, max(outer, gates[0]) + 0.085, level + 0.085)
    rect(cell, LI, outer - 0.085, min(level, y + 0.3), outer + 0.085, max(level, y + w - 0.3))
    for c in columns:
        stub(cell, c, y - BAR_OFFSET - 0.35, rows["rail"] + 0.2)


# fingers on one diffusion, gate net top leaving above it and the other below
def block(cell, x, fingers, source_first, top, paired, mirrored, rows):
    kind, w, l, count = DEVICES[fingers[0]]
    width = w / count
    for name in fingers:
        other = DEVICES[name]
        assert other[0] == kind and other[2] == l and other[1] / other[3] == width, \
            f"{name} must match {fingers[0]} in kind, l and finger width"
    nets = column_nets(fingers, source_first)
    if mirrored:
        fingers, nets = fingers[::-1], nets[::-1]
    gate_nets = [AMPLIFIER_NETS[f][1] for f in fingers]
    bottom = {g for g in gate_nets if g != top}
    assert len(bottom) == 1, f"{fingers[0]} block needs one gate net below"
    bottom = bottom.pop()
    pitch = max(l + 0.28, LANE)
    spare = 0.64 + pitch if paired else 0.0
    y = rows["y"]
    pins, vias = [], []
    if paired:
        bulk = "VDDA" if KINDS[kind][0] else "VSSA"
        stub(cell, x, 0, rows["rail"] + 0.2)
        pins.append((bulk, x))
        x += LANE

    columns, gates = mosfet(cell, kind, x + LANE + spare, y, width, l, len(fingers), pitch)

    # dummies
    if paired:
        dummy(cell, kind, columns[0] - spare, y, width, l, pitch, True, rows)
        dummy(cell, kind, columns[-1] + 0.64, y, width, l, pitch, False, rows)
        implants(cell, kind, columns[0] - spare - 0.125, y, columns[-1] + spare + 0.125, y + width)
    right = columns[-1] + spare + LANE

    # gate bars
    lanes = (columns[0] - spare - LANE, right)
    for net, level, edge in ((bottom, y - BAR_OFFSET, y), (top, y + width + BAR_OFFSET, y + width)):
        if net is None:
            continue
        lane = lanes[(net == top) != mirrored]
        # with two gate nets both bars span every finger and both lanes run to the
        # top bar, so the two nets see the same wiring
        gate_bar(cell, [g for g, n in zip(gates, gate_nets) if n == net], l, edge, level, lane,
                 (gates[0], gates[-1]) if top else None)
        stub(cell, lane, 0, y + width + BAR_OFFSET + 0.145 if top else level + 0.145)
        pins.append((net, lane))

    # columns to the rail, the straps or pins
    for net, c in zip(nets, columns):
        if net in ("VSSA", "VDDA"):
            stub(cell, c, y + 0.3, rows["rail"] + 0.2)
        elif net in STRAPS:
            # the pair's columns also cross its lower bar, as they cross the upper one
            level = rows["straps"] + STRAP_PITCH * STRAPS[net]
            stub(cell, c, y - BAR_OFFSET - 0.35 if paired else y + 0.3, level + 0.16)
            via1(cell, c, level)
            vias.append((net, c))
        else:
            stub(cell, c, 0, y + width - 0.3)
            pins.append((net, c))
    return pins, vias, right


def amplifier(name="sieve_amplifier"):
    cell = gdstk.Cell(name)
    pins = []

    # cmfb switches
    rows = switch_rows(AMPLIFIER_STRIPS, 2)
    lanes = [("VDDA", 0.0)]
    x = 0.0
    for columns, nfets, pfets in AMPLIFIER_STRIPS:
        found, right = strip(cell, x + LANE, columns, nfets, pfets, rows)
        pins += found
        x = right + LANE
        lanes.append(("VSSA", x))
    pins += switch_bulk(cell, -0.3, x + 0.3, rows, lanes)
    x += 2 * LANE

    # folded cascode
    for group in (("XM1", "XM2"), ("XM4", "XM5"), ("XM6", "XM7"), ("XM8", "XM9"),
                  ("XM10", "XM11", "XM12", "XM13")):
        assert len({DEVICES[name] for name in group}) == 1, f"{', '.join(group)} must have one size"
    assert DEVICES["XM1"][3] % 2 == 0, "XM1 and XM2 need an even number of fingers"
    fingers = {name: DEVICES[name][3] for name in AMPLIFIER_NETS}
    pair = [name for unit in interleave("XM1", "XM2", fingers["XM1"] // 2) for name in (unit, unit)]
    tallest = max(DEVICES[name][1] / DEVICES[name][3] for name in AMPLIFIER_NETS)
    rows = {"y": 1.7}
    rows["straps"] = rows["y"] + tallest + 1.2
    rows["rail"] = rows["straps"] + STRAP_PITCH * (max(STRAPS.values()) + 2)
    # fingers, source columns first, gate net on top, paired, mirrored
    groups = (
        ("VSSA", (
            (["XM8"] * fingers["XM8"], False, None, False, False),
            (["XM10", "XM12", "XM13", "XM11"] * fingers["XM10"], True, "CMG", False, False),
            (["XM9"] * fingers["XM9"], False, None, False, True),
            (["XM3"] * fingers["XM3"], True, None, False, False),
            (pair, True, "GP", True, False),
        )),
        ("VDDA", (
            (["XM6"] * fingers["XM6"], False, None, False, False),
            (interleave("XM4", "XM5", fingers["XM4"]), False, None, False, False),
            (["XM7"] * fingers["XM7"], False, None, False, True),
        )),
    )
    vias = []
    for bulk, blocks in groups:
        start = x
        stub(cell, x, 0, rows["rail"] + 0.2)
        pins.append((bulk, x))
        for spec in blocks:
            found, placed, x = block(cell, x + LANE, *spec, rows)
            pins += found
            vias += placed
        x += LANE
        pins.append(close_rail(cell, start, x, rows, bulk))
        x += 2 * LANE

    # straps
    spans = {}
    for net in STRAPS:
        group = next((matched for matched in MATCHED_STRAPS if net in matched), (net,))
        xs = [vx for vnet, vx in vias if vnet in group]
        spans[net] = (STRAPS[net], min(xs) - 0.16, max(xs) + 0.16)
    for net, (level, x0, x1) in spans.items():
        for other, (other_level, start, end) in spans.items():
            assert other == net or other_level != level or start > x1 + 0.3 or end < x0 - 0.3, \
                f"straps {net} and {other} overlap"
        y = rows["straps"] + STRAP_PITCH * level
        rect(cell, MET2, x0, y - STRAP / 2, x1, y + STRAP / 2)
    return finish(cell, pins)


def read_schematic(path):
    """Devices of a block's schematic by instance name: kind, terminal nets, w and l."""
    devices = {}
    for line in path.read_text().splitlines():
        words = line.split()
        if not words or not words[0].lower().startswith("x"):
            continue
        sizes = dict(word.split("=") for word in words if "=" in word)
        model = next(word for word in words[1:] if word.startswith("sky130_fd_pr__"))
        nets = words[1:words.index(model)]
        devices[words[0]] = (model.removeprefix("sky130_fd_pr__"), nets,
                             float(sizes["w"]), float(sizes["l"]))
    return devices


def channel_nets(pins, tracks, ports):
    """The nets of a channel's pins; each must have a track, and each port a pin."""
    nets = {net for net, _ in pins}
    unknown = nets - set(tracks)
    if unknown:
        raise ValueError(f"no track for {sorted(unknown)}")
    missing = [port for port in ports if port not in nets]
    if missing:
        raise ValueError(f"ports with no pin: {missing}")
    return nets


def write_gds(build, argv=None):
    """The command line of a block's script: build the block's library and write it to the GDS path given."""
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    build().write_gds(str(path))
    return 0


def channel_tracks(cell, level, pins, ports, widths=None):
    """The met2 tracks of a channel at their levels, with each pin's met1 stub carried down to its track.

    level lists (net, y) from the devices down, "shield" for a grounded shield; widths gives the
    nets whose tracks are wider than TRACK_WIDTH. A track with no pin runs from the shield strap at the left
    end to the last pin. The shields are VSSA, tied to the VSSA track by one met1 strap at
    SHIELD_STRAP. Returns each net's track level.
    """
    def box(layer, x0, y0, x1, y1):
        cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))

    widths = widths or {}
    right = max(x for _, x in pins) + 0.3
    for net, y in level:
        half = widths.get(net, TRACK_WIDTH) / 2
        ends = [x for name, x in pins if name == net] or [SHIELD_STRAP, right]
        box(MET2, min(ends) - 0.3, y - half, max(ends) + 0.3, y + half)
        if net in ports:
            cell.add(gdstk.Label(net, (min(ends) - 0.15, y), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))
    track = dict((net, y) for net, y in level if net != "shield")
    for net, x in pins:
        y = track[net]
        box(MET1, x - STUB_WIDTH / 2, y - VIA / 2 - VIA_END, x + STUB_WIDTH / 2, 0.0)
        box(VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    ties = [y for net, y in level if net in ("shield", "VSSA")]
    box(MET1, SHIELD_STRAP - STUB_WIDTH / 2, min(ties) - VIA / 2 - VIA_END,
        SHIELD_STRAP + STUB_WIDTH / 2, max(ties) + VIA / 2 + VIA_END)
    for y in ties:
        box(VIA1, SHIELD_STRAP - VIA / 2, y - VIA / 2, SHIELD_STRAP + VIA / 2, y + VIA / 2)
    first = min(x for name, x in pins if name == "VSSA")
    box(MET2, SHIELD_STRAP - 0.3, track["VSSA"] - TRACK_WIDTH / 2, first, track["VSSA"] + TRACK_WIDTH / 2)
    return track
