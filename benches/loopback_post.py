"""Fundamental of the loopback deck against the amplitude that the string's taps are designed for."""

import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "sizing"))

import tone_post  # noqa: E402
import tone_string  # noqa: E402
from model import signatures  # noqa: E402


def designed_amplitude(netlist=tone_string.CELL):
    """Amplitude of the string's rounded staircase in Vref, from its count of unit devices."""
    units = len(re.findall(rf"^x\S+\s.*\b{tone_string.DEVICE}\b", pathlib.Path(netlist).read_text(),
                           re.IGNORECASE | re.MULTILINE))
    error_pct, _ = tone_string.figures(tone_string.samples(units))
    return tone_string.AMPLITUDE_VREF * (1.0 + error_pct / 100.0)


def figures(text, designed):
    result = tone_post.figures(text)
    amp = result["a1_amplitude_vref"]
    exact = amp * (1.0 + result["a1_gain_error_pct"] / 100.0) / (1.0 + result["a1_error_pct"] / 100.0)
    result["designed_amplitude_vref"] = designed
    result["a1_error_pct"] = signatures.error_pct(amp, designed)
    result["a1_gain_error_pct"] = signatures.error_pct(exact, designed)
    return result


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name, value in figures((folder / "run.log").read_text(), designed_amplitude()).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
