"""The integrator core: the capacitor array, the switches and the OTA in one row over a channel."""

import pathlib
import sys

import gdstk

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import capacitors  # noqa: E402
import transistors  # noqa: E402
from transistors import FIRST_TRACK, TRACK_PITCH  # noqa: E402


PART_GAP = 2.0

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
    nets = transistors.channel_nets(pins, TRACKS, PORTS)
    used = [net for net in TRACKS if net in nets or net == "shield"]
    level = [(net, FIRST_TRACK - TRACK_PITCH * index) for index, net in enumerate(used)]
    transistors.channel_tracks(core, level, pins, PORTS)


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


if __name__ == "__main__":
    sys.exit(transistors.write_gds(sieve_core))
