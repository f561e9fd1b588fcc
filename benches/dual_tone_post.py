"""Amplitude, phase and cross-check differences from the signatures that a dual tone deck printed."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import tone_post  # noqa: E402
from model import signatures  # noqa: E402

PERIODS = tone_post.PERIODS
WINDOW = PERIODS * signatures.SAMPLES
MODES = ("parallel", "crosscheck")


def read(text, mode):
    if mode not in MODES:
        raise ValueError(f"no mode {mode!r}")
    windows = 2 if mode == "crosscheck" else 1
    boundaries = [n * WINDOW // 2 for n in range(2 * windows + 1)]
    names = ["finished", "i11", "i21"] + (["i11_swapped", "i21_swapped"] if windows == 2 else [])
    names += [f"state_{side}_{index}" for side in "iq" for index in boundaries]
    values = tone_post.read_figures(text, names)
    if values["finished"] != 1:
        raise ValueError("the sequencer did not finish its windows")
    for name in names[1:]:
        if name.startswith("i") and values[name] != int(values[name]):
            raise ValueError(f"{name} is not a whole count")
        if name.startswith("i") and values[name] == -131072:
            raise ValueError(f"{name} was never written")
        if name.startswith("state") and not abs(values[name]) < 3.0:
            raise ValueError(f"{name} is outside the modulator's range")
    return values


def corrected(values, name, side, first):
    """Signature of one window less the residues of the modulator that measured it."""
    start, middle, end = (tone_post.residue(values[f"state_{side}_{first + offset}"])
                          for offset in (0, WINDOW // 2, WINDOW))
    return signatures.without_residues(values[name], start, middle, end)


def amplitude_figures(i11, i21, exact_i11, exact_i21, prefix="a1"):
    amp = signatures.amplitude(i11, i21, PERIODS)
    exact = signatures.amplitude(exact_i11, exact_i21, PERIODS)
    return {
        f"{prefix}_amplitude_vref": amp,
        f"{prefix}_amplitude_mv": 1e3 * tone_post.VREF_V * amp,
        f"{prefix}_error_pct": signatures.error_pct(amp, tone_post.TONE_AMPLITUDE),
        f"{prefix}_phase_deg": math.degrees(signatures.phase(i11, i21)),
        f"{prefix}_gain_error_pct": signatures.error_pct(exact, tone_post.TONE_AMPLITUDE),
    }


def figures(text, mode):
    values = read(text, mode)

    # first window: modulator I in phase, modulator Q in quadrature
    exact_i11 = corrected(values, "i11", "i", 0)
    exact_i21 = corrected(values, "i21", "q", 0)
    result = amplitude_figures(values["i11"], values["i21"], exact_i11, exact_i21)
    if mode == "parallel":
        return result

    # second window, roles swapped
    swapped_i11 = corrected(values, "i11_swapped", "q", WINDOW)
    swapped_i21 = corrected(values, "i21_swapped", "i", WINDOW)
    result["di11"] = values["i11"] - values["i11_swapped"]
    result["di21"] = values["i21"] - values["i21_swapped"]
    result["di11_corrected"] = exact_i11 - swapped_i11
    result["di21_corrected"] = exact_i21 - swapped_i21
    result.update(amplitude_figures((values["i11"] + values["i11_swapped"]) / 2,
                                    (values["i21"] + values["i21_swapped"]) / 2,
                                    (exact_i11 + swapped_i11) / 2, (exact_i21 + swapped_i21) / 2,
                                    prefix="mean"))
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: dual_tone_post.py parallel|crosscheck", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name, value in figures((folder / "run.log").read_text(), argv[0]).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
