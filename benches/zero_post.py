"""Zero-input signatures with the quantizer residues at the window boundaries removed.

With no input a flipped bit and a real offset both move a raw signature by whole counts; the
corrected signature tells them apart, because a flip moves a boundary residue by the same count.
"""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

import tone_post  # noqa: E402
from model import signatures  # noqa: E402

WINDOW = tone_post.PERIODS * signatures.SAMPLES
HALF = WINDOW // 2

# signature, and the state names at its window's start, middle and end
SIGNATURES = {
    "time_shared": (("i11", ("state_0", f"state_{HALF}", f"state_{WINDOW}")),
                    ("i21", (f"state_{WINDOW}", f"state_{WINDOW + HALF}", f"state_{2 * WINDOW}"))),
    "parallel": (("i11", ("state_i_0", f"state_i_{HALF}", f"state_i_{WINDOW}")),
                 ("i21", ("state_q_0", f"state_q_{HALF}", f"state_q_{WINDOW}"))),
}


def figures(text, mode):
    if mode not in SIGNATURES:
        raise ValueError(f"no mode {mode!r}")
    names = ["finished"]
    for signature, states in SIGNATURES[mode]:
        names += [signature, *states]
    values = tone_post.read_figures(text, names)
    if values["finished"] != 1:
        raise ValueError("the sequencer did not finish its windows")
    result = {}
    for signature, states in SIGNATURES[mode]:
        count = values[signature]
        if not math.isfinite(count) or count != int(count) or count == -131072:
            raise ValueError(f"{signature} = {count} is not a written count")
        for name in states:
            if not abs(values[name]) < 3.0:
                raise ValueError(f"{name} is outside the modulator's range")
        start, middle, end = (tone_post.residue(values[name]) for name in states)
        result[f"{signature}_corrected"] = signatures.without_residues(count, start, middle, end)
    return result


def main(argv=None):
    argv = sys.argv[1:] if argv is None else argv
    if len(argv) != 1:
        print("usage: zero_post.py time_shared|parallel", file=sys.stderr)
        return 2
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name, value in figures((folder / "run.log").read_text(), argv[0]).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
