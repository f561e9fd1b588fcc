"""The integrator core: the capacitor array, the switches and the OTA in one row over a channel."""

import argparse
import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import capacitors  # noqa: E402
from layers import MET1, MET2, MET2_LABEL, VIA1  # noqa: E402
import transistors  # noqa: E402


PART_GAP = 2.0
STUB_WIDTH = 0.26
TRACK_WIDTH = 0.3
TRACK_PITCH = 0.7
FIRST_TRACK = -1.0
VIA = 0.15
VIA_END = 0.085

PORTS = ("VDDA VSSA INP INN VCM VREFP VREFN VBN VCN VBP VCP VBCM P1 P1B P1D P1DB P2 P2B P2D P2DB "
         "CP CPB DP2 DP2B DBP2 DBP2B OUTP OUTN SP SN GP GN CMS CMG").split()

# Track order from the parts down. Each summing node runs beside its own OTA gate and
# capacitor tops, CMS sits between the outputs, and grounded shields part the groups. The
# supplies then keep the clock and DAC drive tracks at the bottom away from the rest.
TRACKS = ("SN GN xchopper/TX xdac/TX shield SP GP xchopper/TY xdac/TY shield "
          "OUTP CMS OUTN shield xota/REFTP xota/REFBP xota/REFTN xota/REFBN CMG shield "
          "xota/FOLDP xota/FOLDN xota/TAIL xota/SINKP xota/SINKN xchopper/BX xdac/BX shield "
          "xchopper/BY xdac/BY shield xchopper/AX xchopper/AY INP INN "
          "VCM VREFP VREFN VBN VCN VBP VCP VBCM VSSA VDDA "
          "P1 P1B P1D P1DB P2 P2B P2D P2DB CP CPB DP2 DP2B DBP2 DBP2B").split()
SHIELD_STRAP = -1.0


def box(cell, layer, x0, y0, x1, y1):
    cell.add(gdstk.rectangle((x0, y0), (x1, y1), layer=layer[0], datatype=layer[1]))


def place(core, parts):
    """Parts side by side from x = 0; returns every pin as (net, x) in the core."""
    pins, left = [], 0.0
    for cell, part_pins in parts:
        (x0, _), (x1, _) = cell.bounding_box()
        shift = left - x0
        core.add(gdstk.Reference(cell, (shift, 0)))
        pins += [(net, x + shift) for net, x in part_pins]
        left += x1 - x0 + PART_GAP
    return pins


def channel(core, pins):
    """One met2 track a net, each pin's met1 stub carried down to its track with a via.

    Shield tracks are VSSA, tied to the VSSA track by one met1 strap at the channel's left end.
    """
    nets = {net for net, _ in pins}
    unknown = nets - set(TRACKS)
    if unknown:
        raise ValueError(f"no track for {sorted(unknown)}")
    used = [net for net in TRACKS if net in nets or net == "shield"]
    level = [(net, FIRST_TRACK - TRACK_PITCH * index) for index, net in enumerate(used)]
    right = max(x for _, x in pins) + 0.3

    for net, y in level:
        xs = [x for name, x in pins if name == net] or [SHIELD_STRAP, right]
        box(core, MET2, min(xs) - 0.3, y - TRACK_WIDTH / 2, max(xs) + 0.3, y + TRACK_WIDTH / 2)
        if net in PORTS:
            core.add(gdstk.Label(net, (min(xs) - 0.15, y), layer=MET2_LABEL[0], texttype=MET2_LABEL[1]))

    track = dict((net, y) for net, y in level if net != "shield")
    for net, x in pins:
        y = track[net]
        box(core, MET1, x - STUB_WIDTH / 2, y - VIA / 2 - VIA_END, x + STUB_WIDTH / 2, 0.0)
        box(core, VIA1, x - VIA / 2, y - VIA / 2, x + VIA / 2, y + VIA / 2)

    ties = [y for net, y in level if net in ("shield", "VSSA")]
    box(core, MET1, SHIELD_STRAP - STUB_WIDTH / 2, min(ties) - VIA / 2 - VIA_END,
        SHIELD_STRAP + STUB_WIDTH / 2, max(ties) + VIA / 2 + VIA_END)
    for y in ties:
        box(core, VIA1, SHIELD_STRAP - VIA / 2, y - VIA / 2, SHIELD_STRAP + VIA / 2, y + VIA / 2)
    xs = [x for name, x in pins if name == "VSSA"]
    box(core, MET2, SHIELD_STRAP - 0.3, track["VSSA"] - TRACK_WIDTH / 2, min(xs), track["VSSA"] + TRACK_WIDTH / 2)

    missing = [port for port in PORTS if port not in track]
    if missing:
        raise ValueError(f"ports with no pin: {missing}")


def sieve_core():
    library = gdstk.Library("sieve_core")
    core = gdstk.Cell("sieve_core")
    parts = [capacitors.capacitor_array(), transistors.switches(), transistors.amplifier()]
    for cell, _ in parts:
        for member in [cell] + cell.dependencies(True):
            known = {existing.name: existing for existing in library.cells}
            if member.name in known and known[member.name] is not member:
                raise ValueError(f"two parts draw a cell named {member.name}")
            if member.name not in known:
                library.add(member)
    channel(core, place(core, parts))
    library.add(core)
    return library


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("gds")
    args = parser.parse_args(argv)
    path = pathlib.Path(args.gds)
    path.parent.mkdir(parents=True, exist_ok=True)
    sieve_core().write_gds(str(path))
    return 0


if __name__ == "__main__":
    sys.exit(main())
