"""Amplitude and phase of the tone from the signatures that the tone deck printed."""

import math
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import signatures  # noqa: E402

TONE_AMPLITUDE = 0.5
PERIODS = 2
VREF_V = 0.8
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
BOUNDARIES = (0, 144, 288, 432, 576)


def read_figures(text, names):
    found = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            if match.group(1) in found:
                raise ValueError(f"{match.group(1)} printed twice")
            found[match.group(1)] = float(match.group(2))
    missing = [name for name in names if name not in found]
    if missing:
        raise ValueError(f"not printed: {', '.join(missing)}")
    return found


def residue(state):
    """Integrator state less the bit it feeds back, in DAC steps."""
    return state - (1.0 if state >= 0 else -1.0)


def figures(text):
    names = ("finished", "i11", "i21") + tuple(f"state_{index}" for index in BOUNDARIES)
    values = read_figures(text, names)
    if values["finished"] != 1:
        raise ValueError("the sequencer did not finish its windows")
    for name in ("i11", "i21"):
        if values[name] != int(values[name]):
            raise ValueError(f"{name} is not a whole count")
    for index in BOUNDARIES:
        if not abs(values[f"state_{index}"]) < 3.0:
            raise ValueError(f"state_{index} is outside the modulator's range")
    amp = signatures.amplitude(values["i11"], values["i21"], PERIODS)
    start, middle, end, q_middle, q_end = (residue(values[f"state_{index}"]) for index in BOUNDARIES)
    exact_i = signatures.without_residues(values["i11"], start, middle, end)
    exact_q = signatures.without_residues(values["i21"], end, q_middle, q_end)
    exact = signatures.amplitude(exact_i, exact_q, PERIODS)
    return {
        "a1_amplitude_vref": amp,
        "a1_amplitude_mv": 1e3 * VREF_V * amp,
        "a1_error_pct": signatures.error_pct(amp, TONE_AMPLITUDE),
        "a1_phase_deg": math.degrees(signatures.phase(values["i11"], values["i21"])),
        "a1_gain_error_pct": signatures.error_pct(exact, TONE_AMPLITUDE),
    }

