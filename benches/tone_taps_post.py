"""Amplitude and harmonics of the staircase that the string's tap voltages would give."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

import tone_post  # noqa: E402
from model import tone_levels  # noqa: E402


def name_of(level):
    return f"tap_{'m' if level < 0 else 'p'}{abs(level)}"


def figures(text):
    names = {level: name_of(level) for level in range(-tone_levels.LEVELS, tone_levels.LEVELS + 1)}
    values = tone_post.read_figures(text, list(names.values()))
    samples = tone_levels.taps_samples({level: values[name] for level, name in names.items()})
    result = tone_levels.level_figures(samples)
    return {name: result[name] for name in ("amplitude_error_pct", "hmax_dbc")}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    for name, value in figures((folder / "run.log").read_text()).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
