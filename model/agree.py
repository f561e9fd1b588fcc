"""The tone on transistors and on the model, the model restarted at each half window."""

import math
import os
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))
sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent / "benches"))

import tone_post  # noqa: E402
from model import agreement, blocks, modulator, parameters  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
TOPS = ".include $ROOT/benches/include/tops.spice"
TONE_AMPLITUDE = 0.5
PERIODS = 2
HALF = PERIODS * 144 // 2
STARTS = (0, HALF, 2 * HALF, 3 * HALF, 4 * HALF)


def tone_deck(path, header, netlist):
    """The tone deck with the corner and the listed cells, and the tops that hold them."""
    title, _, body = blocks.deck(path.read_text(), header, netlist).partition("\n")
    return f"{title}\n{blocks.expand(TOPS)}\n{body}"


def tone_deck_parameters(text):
    """tone_amp (V, differential) and tone_phase (degrees) as the deck sets them."""
    match = re.search(r"^\.param\s+tone_amp\s*=\s*(\S+)\s+tone_phase\s*=\s*(\S+)\s*$", text, re.MULTILINE)
    if not match:
        raise ValueError("the tone deck sets no tone_amp and tone_phase")
    return float(match.group(1)), float(match.group(2))


def transistor_run(log):
    names = ["finished", "i11", "i21"] + [f"{kind}_{index}" for index in STARTS for kind in ("state", "bit")]
    values = {name: blocks.read_figure(log, name) for name in names}
    if values["finished"] != 1:
        raise ValueError("the sequencer did not finish its windows")
    for index in STARTS:
        if values[f"bit_{index}"] not in (-1, 1):
            raise ValueError(f"bit_{index} is not a bit: {values[f'bit_{index}']}")
        if not abs(values[f"state_{index}"]) < 3.0:
            raise ValueError(f"state_{index} is outside the modulator's range")
    return values


def compare(values, circuit, phase_deg, amplitude=TONE_AMPLITUDE):
    """Raw and residue-corrected differences of I11 and I21, model minus transistors."""
    def signal(n):
        return modulator.tone(n, 0.0, {1: (amplitude, math.radians(phase_deg))})

    def start(index):
        return values[f"state_{index}"], int(values[f"bit_{index}"])

    def residue(index):
        return values[f"state_{index}"] - values[f"bit_{index}"]

    result = {}
    for name, quadrature, (first, middle, end) in (("i11", False, STARTS[0:3]), ("i21", True, STARTS[2:5])):
        model = agreement.restarted(signal, 1, PERIODS, quadrature, start(first), start(middle), circuit)
        transistor = agreement.continuous(values[name], residue(first), residue(middle), residue(end))
        raw, exact = agreement.differences(model, transistor)
        result[f"model_{name}"] = model.first + model.second
        result[f"d{name}"] = raw
        result[f"d{name}_corrected"] = exact
    return result


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    figures = blocks.parameters(folder, header, netlist)
    circuit = parameters.circuit(figures, noise=False)

    deck = ROOT / (sys.argv[1] if len(sys.argv) > 1 else "benches/tone.sp")
    amp_v, phase_deg = tone_deck_parameters(deck.read_text())
    # the tone takes about 8 minutes of one core here, and twice that on slower hosts
    log = blocks.simulate("tone", tone_deck(deck, header, netlist), folder, timeout=3600)
    values = transistor_run(log)

    result = compare(values, circuit, phase_deg, amplitude=amp_v / parameters.VREF)
    print(f"i11 = {values['i11']:.0f}")
    print(f"i21 = {values['i21']:.0f}")
    for name, value in tone_post.figures(log).items():
        print(f"{name} = {value:.4f}")
    for name in ("model_i11", "model_i21", "di11", "di21"):
        print(f"{name} = {result[name]:.0f}")
    for name in ("di11_corrected", "di21_corrected"):
        print(f"{name} = {result[name]:.4f}")
    print(f"leak = {circuit.leak:.3e}")
    blocks.print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
