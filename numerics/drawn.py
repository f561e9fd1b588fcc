"""Residue-corrected figures of the long decks, one run against another at every corner.

Each argument is a signoff output folder (spec/BENCH/CORNER/*.log), for example a run with the
blocks simulated from their schematics and one with them extracted. A move of the fundamental of
more than 0.05% or of a signature of more than 0.2 count is marked, since a raw count hides a
real shift of up to 2% behind quantization.
"""

import argparse
import pathlib
import re
import sys

sys.path.insert(0, str(pathlib.Path(__file__).resolve().parent))

from run import DECKS, FUNDAMENTAL, SIGNATURE_LIMIT, SIGNATURES  # noqa: E402

LOOPBACK = ("loopback", ("tt",))
ZERO = ("zero", "dual_zero")
RAW = ("i11", "i21")
LINE = re.compile(r"^\s*(\w+) = (\S+)\s*$")

# the run log first, so that a post or command log's own figures win
LOGS = ("run.log", "post.log", "command.log")


def figures(folder, bench, corner):
    """Every name = value line of a run's logs; a run without logs is an error."""
    path = pathlib.Path(folder) / "spec" / bench / corner
    found, read = {}, 0
    for name in LOGS:
        log = path / name
        if log.is_file():
            read += 1
            for line in log.read_text(errors="replace").splitlines():
                match = LINE.match(line)
                if match:
                    found[match.group(1)] = match.group(2)
    if not read:
        raise ValueError(f"no logs in {path}")
    return found


def value(found, name, where):
    try:
        return float(found[name])
    except KeyError:
        raise ValueError(f"{name} not printed in {where}") from None
    except ValueError:
        raise ValueError(f"{name} = {found[name]} is not a number in {where}") from None


def compare(before, after, bench, corner):
    """Rows of (figure, before, after, move, marked) for one deck at one corner."""
    names = [] if bench in ZERO else [FUNDAMENTAL]
    names += [(name, SIGNATURE_LIMIT) for name in SIGNATURES.get(bench, ())]
    rows = []
    for name, limit in names:
        old = value(before, name, f"{bench} {corner} (first run)")
        new = value(after, name, f"{bench} {corner} (second run)")
        rows.append((name, old, new, new - old, abs(new - old) > limit))
    for name in RAW:
        if name in before and name in after:
            old, new = float(before[name]), float(after[name])
            rows.append((name, old, new, new - old, False))
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("first", help="signoff output folder of the first run")
    parser.add_argument("second", help="signoff output folder of the second run")
    args = parser.parse_args(argv)
    marked = 0
    print(f"{'deck':16s} {'corner':8s} {'figure':18s} {'first':>9s} {'second':>9s} {'move':>9s}")
    for bench, corners in DECKS + (LOOPBACK,):
        for corner in corners:
            before = figures(args.first, bench, corner)
            after = figures(args.second, bench, corner)
            for name, old, new, move, flag in compare(before, after, bench, corner):
                marked += flag
                print(f"{bench:16s} {corner:8s} {name:18s} {old:9.4f} {new:9.4f} {move:+9.4f}"
                      + ("  moved" if flag else ""))
    print(f"moves past 0.05% or 0.2 count: {marked}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
