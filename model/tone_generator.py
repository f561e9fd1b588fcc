"""The tone generator over one period on transistors, and the analyzer reading its levels on the model."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import blocks, loopback, parameters, tone_levels  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECK = ROOT / "benches" / "tone_generator.sp"
IDLE_DECK = ROOT / "benches" / "tone_generator_idle.sp"
CURRENTS = ("i_on_ua", "iref_on_ua", "i_off_ua")


def generator_deck(path, header, netlist):
    """The deck with its load's chopper schematic, which an extracted core does not hold as a subcircuit."""
    text = blocks.deck(path.read_text(), header, netlist)
    if ".subckt sieve_chopper " not in pathlib.Path(netlist).read_text().lower():
        title, _, body = text.partition("\n")
        text = f"{title}\n.include {ROOT / 'cells' / 'sieve_chopper.spice'}\n{body}"
    return text


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    vdd = float(os.environ["SIGNOFF_VDD"])

    # The idle run is a process of its own: a second transient after the first one, in the same
    # process and co-simulation, once stalled past the time-out at tt with every block extracted.
    log = blocks.simulate("tone_generator", generator_deck(DECK, header, netlist), folder, timeout=1800)
    idle_log = blocks.simulate("tone_generator_idle", generator_deck(IDLE_DECK, header, netlist), folder,
                               timeout=900)
    for name in CURRENTS:
        print(f"{name} = {blocks.read_figure(idle_log if name == 'i_off_ua' else log, name):.4f}")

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
