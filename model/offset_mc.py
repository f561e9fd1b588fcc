"""Zero-input signatures with the offsets of one mismatch sample, from transistor benches."""

import os
import pathlib
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import offsets  # noqa: E402
from model.blocks import deck, print_cpu_time, read_figure, simulate  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent


def main():
    folder = pathlib.Path(os.environ["SIGNOFF_DIR"])
    header = os.environ["SIGNOFF_HEADER"]
    netlist = os.environ["SIGNOFF_NETLIST"]

    ota_log = simulate("ota_offset", deck((ROOT / "model/decks/ota_offset.sp").read_text(), header, netlist), folder)
    comparator_log = simulate("comparator", deck((ROOT / "benches/comparator.sp").read_text(), header, netlist), folder)
    ota_mv = read_figure(ota_log, "ota_offset_mv")
    comparator_mv = read_figure(comparator_log, "offset_mv")

    i11, i21 = offsets.zero_input(1e-3 * ota_mv, 1e-3 * comparator_mv)
    print(f"ota_offset_mv = {ota_mv:.4f}")
    print(f"comparator_offset_mv = {comparator_mv:.4f}")
    print(f"i11 = {i11}")
    print(f"i21 = {i21}")
    print_cpu_time()
    return 0


if __name__ == "__main__":
    sys.exit(main())
