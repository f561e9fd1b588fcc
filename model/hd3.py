"""Third harmonic of a 0.5 Vref tone recovered by the model, fed by the corner's block benches."""

import math
import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import blocks, dual, harmonics, overload, parameters, signatures  # noqa: E402

FUNDAMENTAL = 0.5
OFF_TONE_ERROR = 1e-3
OFF_TONE_PERIODS = 64

# tone phases (degrees of A1, A3) spread so that no quantizer residue pattern repeats; the
# worst of them is the figure
PHASES = ((30.0, 110.0), (75.0, 200.0), (160.0, 315.0), (250.0, 45.0), (305.0, 250.0))


def figures(circuit):
    def worst_over_phases(function, *args):
        return harmonics.worst(function(circuit, FUNDAMENTAL, *args[:1], math.radians(phase_1),
                                        math.radians(phase_3), *args[1:])
                               for phase_1, phase_3 in PHASES)

    return {
        "a3_error_pct": worst_over_phases(harmonics.third_harmonic_error, -40.0, 256),
        "a3_deep_error_pct": worst_over_phases(harmonics.third_harmonic_error, -50.0, 512),
        # k = 3 over 8M periods when it corrects the fundamental at M = 2
        "a1_corrected_error_pct": worst_over_phases(harmonics.fundamental_error, -40.0, 2, 16),
        **off_tone_errors(circuit),
    }


def off_tone_errors(circuit, error=OFF_TONE_ERROR, periods=OFF_TONE_PERIODS):
    """Worst A1 errors of a tone off the clock's 144th, parallel and time-shared, same phases.

    Both modulators get the same circuit, so that only the timing of the windows separates the
    modes.
    """
    units = (dual.Modulator(circuit), dual.Modulator(circuit))
    together, shared = [], []
    for phase_1, _ in PHASES:
        tone = dual.tone({1: (FUNDAMENTAL, math.radians(phase_1))}, error=error)
        state = harmonics.run_in(circuit)
        pair, _ = dual.parallel(tone, 1, periods, units, (state, state))
        together.append(signatures.error_pct(dual.read(pair, periods).amplitude, FUNDAMENTAL))
        pair, _ = dual.time_shared(tone, 1, periods, units[0], state)
        shared.append(signatures.error_pct(dual.read(pair, periods).amplitude, FUNDAMENTAL))
    return {"offtone_parallel_error_pct": harmonics.worst(together),
            "offtone_timeshared_error_pct": harmonics.worst(shared)}


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    block_figures = blocks.parameters(folder, header, netlist)
    circuit = parameters.circuit(block_figures, noise=True, seed=1)
    for name in parameters.NEEDED:
        print(f"{name} = {block_figures[name]:.6g}")
    for name, value in figures(circuit).items():
        print(f"{name} = {value:.4f}")
    print(f"leak = {circuit.leak:.4e}")
    print(f"noise_steps = {circuit.noise:.4e}")

    # The overload study shares the block benches. A swing bench that can't be read leaves the
    # overload rows without figures, which fails them, and keeps the figures above.
    try:
        swing = blocks.saturation_figures(folder, header, netlist)
        overload.report({**block_figures, **swing})
    except (ValueError, RuntimeError) as error:
        print(f"overload study not finished: {error}", file=sys.stderr)
    blocks.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
