"""The generator's output over one period and the spectrum of its 144 samples, for the datasheet.

Usage: tone_plot.py RUN_FOLDER VDD OUTPUT_PNG, where RUN_FOLDER holds the tone_wave.txt of
`signoff sim signoff/iron_sieve.toml tone_generator` at one corner.
"""

import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import tone_levels  # noqa: E402


def main(argv):
    if len(argv) != 3:
        print(__doc__, file=sys.stderr)
        return 2
    folder, vdd, output = pathlib.Path(argv[0]), float(argv[1]), pathlib.Path(argv[2])
    wave = tone_levels.read_wave(folder / "tone_wave.txt")
    clocks = tone_levels.clocks(wave, vdd)
    samples = tone_levels.sampled(wave, vdd)
    start, end = clocks[0][0], clocks[-1][2]
    inside = (wave["time"] >= start) & (wave["time"] <= end)

    figure, (upper, lower) = plt.subplots(2, 1, figsize=(6.4, 5.6))
    upper.plot(1e6 * (wave["time"][inside] - start), 1e3 * wave["vdiff"][inside], linewidth=0.6)
    upper.plot([1e6 * (fall - start) for _, _, fall in clocks], 1e3 * samples, ".", markersize=2)
    upper.set_xlabel("time (us)")
    upper.set_ylabel("TONEP - TONEN (mV)")
    upper.grid(True, linewidth=0.3)

    spectrum = 2.0 * numpy.abs(numpy.fft.rfft(samples)) / tone_levels.SAMPLES
    levels = 20.0 * numpy.log10(numpy.maximum(spectrum[1:], 1e-12) / spectrum[1])
    upper_harmonic = 24
    lower.stem(numpy.arange(1, upper_harmonic + 1), numpy.maximum(levels[:upper_harmonic], -160), bottom=-160)
    lower.axhline(-60, color="grey", linewidth=0.6, linestyle="--")
    lower.set_xlabel("harmonic of the 144 samples")
    lower.set_ylabel("dBc")
    lower.set_ylim(-160, 10)
    lower.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(output, dpi=100)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
