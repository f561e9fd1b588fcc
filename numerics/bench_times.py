"""CPU time of every bench run in a signoff output folder, from the runs' own logs.

A deck prints ngspice's ``rusage time`` (the CPU time of its analyses) and a command bench prints
its own CPU time and that of every simulation it waited for. Every run of a bench must carry one
of the two, so a bench that did not print its time fails the table instead of reading as zero.
"""

import argparse
import pathlib
import re
import sys

DECK_TIME = re.compile(r"^Total analysis time \(seconds\) = (\S+)\s*$", re.MULTILINE)
COMMAND_TIME = re.compile(r"^Total CPU time \(seconds\) = (\S+)\s*$", re.MULTILINE)
LOGS = {"run.log": DECK_TIME, "command.log": COMMAND_TIME}


def run_time(folder):
    """CPU seconds of one run folder, from the last time its log printed."""
    found = [(name, pattern) for name, pattern in LOGS.items() if (folder / name).is_file()]
    if len(found) != 1:
        raise ValueError(f"{folder} holds {len(found)} of run.log and command.log")
    name, pattern = found[0]
    values = pattern.findall((folder / name).read_text(errors="replace"))
    if not values:
        raise ValueError(f"{folder / name} prints no CPU time")
    try:
        seconds = float(values[-1])
    except ValueError:
        raise ValueError(f"{folder / name}: CPU time {values[-1]!r} is not a number") from None
    if not seconds >= 0.0:
        raise ValueError(f"{folder / name}: CPU time {seconds} is not a time")
    return seconds


def collect(out):
    """{(bench, run): seconds} for every run folder under out/spec."""
    spec = pathlib.Path(out) / "spec"
    if not spec.is_dir():
        raise ValueError(f"{out} has no spec folder")
    times = {}
    for log in sorted(spec.rglob("*.log")):
        if log.name not in LOGS:
            continue
        folder = log.parent
        key = (folder.relative_to(spec).parts[0], "/".join(folder.relative_to(spec).parts[1:]))
        if key not in times:
            times[key] = run_time(folder)
    if not times:
        raise ValueError(f"{spec} holds no run")
    return times


def table(times):
    benches = sorted({bench for bench, _ in times}, key=lambda bench: -sum(
        seconds for (name, _), seconds in times.items() if name == bench))
    lines = ["| Bench | Runs (CPU seconds) | CPU-minutes |", "|---|---|---|"]
    total = 0.0
    for bench in benches:
        runs = [(run, seconds) for (name, run), seconds in sorted(times.items()) if name == bench]
        minutes = sum(seconds for _, seconds in runs) / 60.0
        total += minutes
        shown = ", ".join(f"{run or 'one run'} {seconds:.0f}" for run, seconds in runs)
        lines.append(f"| {bench} | {shown} | {minutes:.1f} |")
    lines.append(f"| all benches | | {total:.1f} |")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("out", help="the output folder of signoff run or signoff sim")
    args = parser.parse_args(argv)
    try:
        print(table(collect(args.out)))
    except ValueError as error:
        print(f"bench_times: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
