"""The tone generator over one period on transistors, and the analyzer reading its levels on the model."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import blocks, loopback, parameters, tone_levels  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tone_generator.sp"
CURRENTS = ("i_on_ua", "iref_on_ua", "i_off_ua")


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The load is the chopper's schematic, which an extracted core does not hold as a subcircuit.
    text = blocks.deck(DECK.read_text(), header, netlist)
    if ".subckt sieve_chopper " not in pathlib.Path(netlist).read_text().lower():
        title, _, body = text.partition("\n")
        text = f"{title}\n.include {ROOT / 'cells' / 'sieve_chopper.spice'}\n{body}"
    log = blocks.simulate("tone_generator", text, folder, timeout=1800)
    for name in CURRENTS:
        print(f"{name} = {blocks.read_figure(log, name):.4f}")

    wave = tone_levels.read_wave(folder / "tone_wave.txt")
    samples = tone_levels.sampled(wave, vdd)
    figures = {**tone_levels.level_figures(samples), **tone_levels.settling(wave, vdd),
               "pair_error_pct": tone_levels.pair_error_pct(samples)}
    for name, value in figures.items():
        print(f"{name} = {value:.4f}")

    # the analyzer on these levels, with the corner's block parameters
    circuit = parameters.circuit(blocks.parameters(folder, header, netlist), noise=True, seed=1)
    levels = tone_levels.aligned(samples) / parameters.VREF
    for name, value in loopback.figures(circuit, levels).items():
        print(f"{name} = {value:.4f}")
    blocks.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
