"""Zero-input signatures with the offsets of one mismatch sample, from transistor benches."""

import os
import pathlib
import re
import subprocess
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent.parent))

from model import offsets  # noqa: E402

ROOT = pathlib.Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
CELL_INCLUDE = re.compile(r"^\s*\.include\s+\S*benches/include/cells\.spice\s*$", re.IGNORECASE | re.MULTILINE)


def read_figure(text, name):
    values = [match.group(2) for match in map(FIGURE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times")
    value = float(values[0])
    if value != value:
        raise ValueError(f"{name} is not a number")
    return value


def deck(template, header, netlist):
    """The template with the corner header and the cells placed after its title line."""
    text = CELL_INCLUDE.sub("", template)
    title, _, body = text.partition("\n")
    cells = [f".include {netlist}"]
    if ".subckt sieve_core " not in pathlib.Path(netlist).read_text().lower():
        # the core is a parent of listed leaves until it is drawn
        cells.append(f".include {ROOT / 'cells' / 'sieve_core.spice'}")
    return "\n".join([title, f".include {header}", *cells, body])


def simulate(name, text, folder):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=1200)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {path}: {errors[:3]}")
    return log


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
    return 0


if __name__ == "__main__":
    sys.exit(main())
