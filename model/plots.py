"""Datasheet curves: the model at tt block parameters, and the loop gain of the extracted core.

Usage: plots.py HD3_RUN_LOG LOOP_RUN_FOLDER OUTPUT_FOLDER, where HD3_RUN_LOG is the command.log
of `signoff sim signoff/iron_sieve.toml hd3 --corner tt` and LOOP_RUN_FOLDER the run folder of
`ota_loop` at tt.
"""

import math
import pathlib
import sys

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import blocks, harmonics, hd3, modulator, parameters, signatures  # noqa: E402

PERIODS_SWEPT = (2, 4, 8, 16, 32, 64, 128, 256, 512)


def fundamental_error(circuit, amplitude, phase_deg, periods=2):
    def signal(n):
        return modulator.tone(n, 0.0, {1: (amplitude, math.radians(phase_deg))})
    state = harmonics.run_in(circuit)
    i11, state, _ = modulator.window(signal, 1, periods, False, state=state, circuit=circuit)
    i21, _, _ = modulator.window(signal, 1, periods, True, state=state, circuit=circuit)
    return signatures.error_pct(signatures.amplitude(i11, i21, periods), amplitude)


def read_loop(path):
    rows = [list(map(float, line.split())) for line in path.read_text().splitlines() if line.strip()]
    if not rows or any(len(row) != 4 for row in rows):
        raise ValueError(f"{path} is not a table of frequency, gain, frequency, phase")
    return [row[0] for row in rows], [row[1] for row in rows], [row[3] for row in rows]


def main(argv):
    if len(argv) != 3:
        raise SystemExit(__doc__)
    log = pathlib.Path(argv[0]).read_text()
    loop_folder, out = pathlib.Path(argv[1]), pathlib.Path(argv[2])
    out.mkdir(parents=True, exist_ok=True)
    figures = {name: blocks.read_figure(log, name) for name in parameters.NEEDED}
    circuit = parameters.circuit(figures, noise=True, seed=1)
    source = "model, tt block parameters of the extracted core"

    # recovered fundamental, M = 2
    figure, (by_phase, by_amplitude) = plt.subplots(1, 2, figsize=(8, 3.2))
    phases = list(range(0, 360, 5))
    by_phase.plot(phases, [fundamental_error(circuit, 0.5, phase) for phase in phases], ".-")
    by_phase.set_xlabel("tone phase (degrees)")
    by_phase.set_ylabel("A1 error (%)")
    by_phase.set_title("0.5 Vref, M = 2", fontsize=9)
    amplitudes = [0.05 * step for step in range(1, 13)]
    by_amplitude.plot(amplitudes, [fundamental_error(circuit, amplitude, 30.0) for amplitude in amplitudes], ".-")
    by_amplitude.set_xlabel("tone amplitude (Vref)")
    by_amplitude.set_title("30 degrees, M = 2", fontsize=9)
    for axes in (by_phase, by_amplitude):
        axes.axhline(5, color="gray", lw=0.8)
        axes.axhline(-5, color="gray", lw=0.8)
        axes.grid(alpha=0.3)
    figure.suptitle(source, fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "fundamental_error.png", dpi=90)

    # third harmonic against M
    figure, axes = plt.subplots(figsize=(5, 3.2))
    for level in (-40.0, -50.0):
        # a fresh noise draw for every M, so that each point stands alone
        errors = [harmonics.worst(harmonics.third_harmonic_error(parameters.circuit(figures, seed=1), 0.5, level,
                                                                 math.radians(first), math.radians(third), periods)
                                  for first, third in hd3.PHASES) for periods in PERIODS_SWEPT]
        print(f"worst A3 error at {level:.0f} dBc: " + ", ".join(
            f"M = {periods} {error:.2f}%" for periods, error in zip(PERIODS_SWEPT, errors)))
        axes.semilogx(PERIODS_SWEPT, [abs(error) for error in errors], ".-", base=2, label=f"A3 at {level:.0f} dBc")
    axes.axhline(10, color="gray", lw=0.8)
    axes.set_xlabel("M (tone periods)")
    axes.set_ylabel("worst |A3 error| (%)")
    axes.set_ylim(0, 60)
    axes.legend(fontsize=8)
    axes.grid(alpha=0.3)
    axes.set_title(source, fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "third_harmonic_error.png", dpi=90)

    # loop gain of the held core
    figure, (gain, phase) = plt.subplots(2, 1, figsize=(5, 4.2), sharex=True)
    for held in (1, 2):
        frequency, magnitude, degrees = read_loop(loop_folder / f"loop_gain_phi{held}.txt")
        gain.semilogx(frequency, magnitude, label=f"held in phi{held}")
        phase.semilogx(frequency, degrees, label=f"held in phi{held}")
    gain.set_ylabel("loop gain (dB)")
    phase.set_ylabel("phase (degrees)")
    phase.set_xlabel("frequency (Hz)")
    gain.legend(fontsize=8)
    for axes in (gain, phase):
        axes.grid(alpha=0.3)
    gain.set_title("differential loop gain, tt, core extracted (ota_loop)", fontsize=9)
    figure.tight_layout()
    figure.savefig(out / "loop_gain.png", dpi=90)
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
