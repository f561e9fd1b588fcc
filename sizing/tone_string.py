"""Unit count of the tone generator's resistor string, and the string's netlist."""

import argparse
import math
import pathlib
import sys

import numpy

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model import tone_levels  # noqa: E402
from model.tone_levels import level_of_phase  # noqa: E402

CELL = ROOT / "cells" / "sieve_tone_string.spice"

SAMPLES = 144
LEVELS = 36
STEP_DEGREES = 2.5
HARMONICS = tuple(range(2, 8))
AMPLITUDE_VREF = 0.5

# requirement on the rounding alone
LIMIT_DBC = -65.0
LIMIT_PCT = 0.1

# The count taken is the smallest that also leaves the rounding 15 dB under the -60 dBc row
# and half the amplitude budget, because the units' mismatch over 20 seeds needs the rest.
PICK_DBC = -75.0
PICK_PCT = 0.05

# unit device, with the reason in the netlist's comments
DEVICE = "sky130_fd_pr__res_high_po_1p41"
WIDTH = 1.41
LENGTH = 6.0

# res_high_po in the kit's continuous models: head and body sheet resistance, width loss, and
# the mismatch coefficients of head and body (fraction times sqrt of um or um2)
HEAD_OHM = 345.8312
HEAD_WIDTH_GAIN = 0.1558
BODY_OHM_SQUARE = 325.0
BODY_LENGTH_GAIN = 0.247
HEAD_MISMATCH = 0.063
BODY_MISMATCH = 0.0206
SEEDS = 20


def check_units(units):
    if isinstance(units, bool) or not isinstance(units, int):
        raise ValueError(f"unit count {units!r} is not an integer")
    if units < 4 or units % 2:
        raise ValueError(f"unit count {units} must be even and at least 4")
    return units


def offsets(units):
    """Boundary of level m = 0 to 36, in units above the middle, rounded half away from zero."""
    check_units(units)
    quarter = units / 4.0
    return [int(math.floor(quarter * math.sin(math.radians(STEP_DEGREES * m)) + 0.5))
            for m in range(LEVELS + 1)]


def samples(units):
    """One period of TONEP - TONEN in units of Vref, from the rounded boundaries."""
    table = offsets(units)
    values = []
    for phase in range(SAMPLES):
        level = level_of_phase(phase)
        values.append(math.copysign(2.0 * table[abs(level)] / units, level))
    return numpy.array(values)


def figures(values):
    """Amplitude error against 0.5 Vref in percent, and harmonics 2 to 7 in dBc, of values in Vref."""
    result = tone_levels.level_figures(values, vref=1.0)
    return result["amplitude_error_pct"], {k: result[f"h{k}_dbc"] for k in HARMONICS}


def search(low, high):
    rows = []
    for units in range(check_units(low), high + 1, 2):
        error, harmonics = figures(samples(units))
        rows.append((units, error, max(harmonics.values())))
    return rows


def choose(rows, pick_dbc=PICK_DBC, pick_pct=PICK_PCT):
    for units, error, worst in rows:
        if worst <= min(pick_dbc, LIMIT_DBC) and abs(error) <= min(pick_pct, LIMIT_PCT):
            return units
    raise ValueError("no unit count in the range meets the rounding targets")


def unit_ohms(width=WIDTH, length=LENGTH):
    """Head and body resistance of one unit at the typical corner."""
    width_eff = width - 0.001 - 0.0672 * max(0.69 - width, 0.0)
    head = HEAD_OHM / (width_eff + HEAD_WIDTH_GAIN)
    body = BODY_OHM_SQUARE * (length + BODY_LENGTH_GAIN) / width_eff
    return head, body


def mismatch(units, width=WIDTH, length=LENGTH, sets=200, seed=1):
    """Worst harmonic of each set of 20 mismatch samples of the string, as the kit draws them."""
    head, body = unit_ohms(width, length)
    generator = numpy.random.default_rng(seed)
    draws = sets * SEEDS
    resistance = (head * (1.0 + HEAD_MISMATCH / math.sqrt(width) * generator.standard_normal((draws, units)))
                  + body * (1.0 + BODY_MISMATCH / math.sqrt(width * length)
                            * generator.standard_normal((draws, units))))
    boundary = numpy.concatenate([numpy.zeros((draws, 1)), numpy.cumsum(resistance, axis=1)], axis=1)
    boundary /= boundary[:, -1:]
    table = offsets(units)
    middle = units // 2
    levels = [level_of_phase(phase) for phase in range(SAMPLES)]
    upper = [middle + int(math.copysign(table[abs(n)], n)) for n in levels]
    lower = [middle - int(math.copysign(table[abs(n)], n)) for n in levels]
    worst = numpy.empty(draws)
    error = numpy.empty(draws)
    for index in range(draws):
        values = boundary[index, upper] - boundary[index, lower]
        error[index], harmonics = figures(values)
        worst[index] = max(harmonics.values())
    per_set = worst.reshape(sets, SEEDS).max(axis=1)
    return {"median_dbc": float(numpy.median(worst)),
            "set_worst_median_dbc": float(numpy.median(per_set)),
            "set_worst_p90_dbc": float(numpy.percentile(per_set, 90)),
            "amplitude_sigma_pct": float(numpy.std(error))}


def port_names():
    return ([f"P{m}" for m in range(LEVELS, 0, -1)] + ["MID"]
            + [f"M{m}" for m in range(1, LEVELS + 1)])


def netlist(units, width=WIDTH, length=LENGTH):
    table = offsets(units)
    middle = units // 2
    head, body = unit_ohms(width, length)
    taps = {}
    straps = []
    for m in range(LEVELS + 1):
        for sign, name in ((1, f"P{m}"), (-1, f"M{m}")):
            if m == 0 and sign < 0:
                continue
            name = "MID" if m == 0 else name
            boundary = middle + sign * table[m]
            if boundary in taps:
                straps.append((taps[boundary], name))
            else:
                taps[boundary] = name

    def node(boundary):
        if boundary == 0:
            return "BOTTOM"
        if boundary == units:
            return "TOP"
        return taps.get(boundary, f"u{boundary}")

    error, harmonics = figures(samples(units))
    lines = [
        f"* generated by sizing/tone_string.py from {units} units of {DEVICE}, l = {length:g}; do not edit",
        "",
        "* Identical units put every level at a ratio of unit counts, so the head resistance and",
        "* both temperature coefficients drop out of the taps.",
        f"* Each unit is {head + body:.0f} ohm ({head:.0f} of it head), {units * (head + body) / 1e3:.0f} kohm in all,",
        f"* {0.8e6 / (units * (head + body)):.2f} uA from Vref and at most {units * (head + body) / 4e3:.0f} kohm"
        " at a tap, a few ns on the multiplexer.",
        f"* The width and length are set by mismatch: {width:g} um by {length:g} um keeps the worst of 20 seeds",
        "* near -66 dBc against the -60 dBc row, where units of 0.35 um by 1 um read about -54 dBc.",
        f"* Rounding alone: amplitude {error:+.3f}%, harmonics 2 to 7 at most {max(harmonics.values()):.1f} dBc.",
        "",
        f".subckt sieve_tone_string TOP BOTTOM {' '.join(port_names())} VSSA",
        "",
    ]
    if straps:
        lines.append("* levels rounded to one boundary share it through a met1 strap")
        for number, (first, second) in enumerate(straps):
            lines.append(f"rstrap{number} {first} {second} sky130_fd_pr__res_generic_m1 w=0.14 l=1")
        lines.append("")
    lines.append("* units from VREFN up")
    for index in range(units):
        lines.append(f"xu{index} {node(index)} {node(index + 1)} VSSA {DEVICE} l={length:g}")
    lines += ["", ".ends sieve_tone_string", ""]
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser(description="unit count and netlist of the tone string")
    parser.add_argument("--low", type=int, default=100)
    parser.add_argument("--high", type=int, default=1000)
    parser.add_argument("--output", type=pathlib.Path, default=CELL)
    parser.add_argument("--sets", type=int, default=200, help="sets of 20 mismatch samples")
    args = parser.parse_args(argv)
    if args.high < args.low:
        parser.error(f"--high {args.high} is below --low {args.low}")

    rows = search(args.low, args.high)
    print("units  amplitude_pct  worst_dbc")
    for units, error, worst in rows:
        if worst <= LIMIT_DBC and abs(error) <= LIMIT_PCT:
            print(f"{units:5d}  {error:+13.3f}  {worst:9.1f}")
    units = choose(rows)
    error, harmonics = figures(samples(units))
    print(f"units = {units}")
    print(f"amplitude_error_pct = {error:.4f}")
    for k, value in harmonics.items():
        print(f"h{k}_dbc = {value:.1f}")
    head, body = unit_ohms()
    print(f"unit_ohm = {head + body:.1f}")
    print(f"string_kohm = {units * (head + body) / 1e3:.1f}")
    for name, value in mismatch(units, sets=args.sets).items():
        print(f"mismatch_{name} = {value:.3f}")

    args.output.write_text(netlist(units))
    print(f"wrote {args.output}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
