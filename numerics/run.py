"""Run the long decks with and without the transient settings, and compare them.

Each variant is a copy of the project whose transient_options.spice carries that variant's
settings and no other; every run is one signoff sim of one bench at one corner, timed by its
own CPU time (user plus system of signoff and the simulators it waited for).
"""

import argparse
import concurrent.futures
import json
import os
import pathlib
import re
import shutil
import subprocess
import sys
import time

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "crossings"))

import run as crossings  # noqa: E402

CONFIG = "signoff/iron_sieve.toml"
OPTIONS = pathlib.Path("benches/include/transient_options.spice")
OUT = ROOT / "build" / "numerics"
SETTINGS = {"bypass": "option bypass=1", "xtrtol": "set xtrtol=2"}
VARIANTS = {"as_built": (), "both": ("bypass", "xtrtol"), "bypass": ("bypass",), "xtrtol": ("xtrtol",)}
SETTING_LINE = re.compile(r"^\s*(option\s+bypass|set\s+xtrtol)\b", re.IGNORECASE)

# the long decks at their corners, longest first
DECKS = (("dual_crosscheck", ("tt",)),
         ("tone", ("tt", "ss_hot", "ss_cold", "ff_cold")),
         ("agree_225", ("tt", "ff_cold")),
         ("zero", ("tt", "ss_hot", "ss_cold", "ff_cold")),
         ("dual_tone", ("ss_hot", "ss_cold", "ff_cold")),
         ("dual_zero", ("ff_cold",)))

# the residue-corrected figures that judge a setting, and how far each may move
FUNDAMENTAL = ("a1_gain_error_pct", 0.05)
SIGNATURES = {"tone": ("di11_corrected", "di21_corrected"),
              "agree_225": ("di11_corrected", "di21_corrected"),
              "zero": ("i11_corrected", "i21_corrected"),
              "dual_zero": ("i11_corrected", "i21_corrected"),
              "dual_crosscheck": ("di11_corrected", "di21_corrected")}
SIGNATURE_LIMIT = 0.2
RAW = ("i11", "i21")

# a post or command bench's own log holds its figures in full, where signoff's summary line of
# a bench with many figures is cut short
LOGGED = re.compile(r"^(\w+) = (\S+)\s*$")
LOGS = ("post.log", "command.log")


def options_text(base, variant):
    """The options include with every setting line dropped and the variant's own added."""
    kept = [line for line in base.splitlines() if not SETTING_LINE.match(line)]
    while kept and not kept[-1].strip():
        kept.pop()
    added = [SETTINGS[name] for name in VARIANTS[variant]]
    return "\n".join(kept + ([""] if added else []) + added) + "\n"


def prepare(variant):
    tree = OUT / variant / "tree"
    if tree.exists():
        shutil.rmtree(tree)
    shutil.copytree(ROOT, tree, symlinks=True, ignore=_ignore)
    base = (ROOT / OPTIONS).read_text()
    (tree / OPTIONS).write_text(options_text(base, variant))
    return tree


def _ignore(folder, names):
    """The project less its history and the run folders of other sweeps."""
    if pathlib.Path(folder) == ROOT:
        return [".git"]
    if pathlib.Path(folder) == ROOT / "build":
        return ["numerics", "signoff", "crossings", "flow"]
    return []


def simulate(variant, bench, corner):
    folder = OUT / variant / "runs" / f"{bench}_{corner}"
    result_file = folder.with_suffix(".json")
    if result_file.exists():
        return json.loads(result_file.read_text())
    if folder.exists():
        shutil.rmtree(folder)
    started = time.time()
    process = subprocess.Popen(["signoff", "sim", CONFIG, bench, "--corner", corner, "--out", str(folder)],
                               cwd=OUT / variant / "tree", stdout=subprocess.PIPE,
                               stderr=subprocess.STDOUT, text=True)
    output = process.stdout.read()
    _, status, usage = os.wait4(process.pid, 0)
    process.returncode = os.waitstatus_to_exitcode(status)
    text = output
    (OUT / variant / "runs" / f"{bench}_{corner}.log").write_text(text)
    try:
        figures, rows = crossings.parse(bench, corner, text)
    except ValueError as error:
        figures, rows = {}, {"run": ("not measured", str(error))}
    if figures:
        figures.update(logged_figures(folder, bench, corner))
    result = {"variant": variant, "bench": bench, "corner": corner, "exit": process.returncode,
              "cpu_s": usage.ru_utime + usage.ru_stime, "wall_s": time.time() - started,
              "figures": figures, "rows": {name: list(value) for name, value in rows.items()}}
    result_file.write_text(json.dumps(result, indent=1))
    return result


def logged_figures(folder, bench, corner):
    """Figures that the run's post or command log printed, as name = value lines."""
    figures = {}
    for name in LOGS:
        path = pathlib.Path(folder) / "spec" / bench / corner / name
        if path.is_file():
            for line in path.read_text(errors="replace").splitlines():
                match = LOGGED.match(line)
                if match:
                    figures[match.group(1)] = match.group(2)
    return figures


def number(value):
    try:
        return float(value)
    except (TypeError, ValueError):
        return None


def judge(base, run):
    """Failures of a run against the run as built at the same corner; empty where it passes."""
    failures = []
    if run["exit"] != 0 or not run["figures"]:
        return [f"run failed (exit {run['exit']})"]
    for name, (status, detail) in run["rows"].items():
        if status != "met":
            failures.append(f"row {name} {status}")
    names = [FUNDAMENTAL] if FUNDAMENTAL[0] in base["figures"] else []
    names += [(name, SIGNATURE_LIMIT) for name in SIGNATURES.get(run["bench"], ())]
    for name, limit in names:
        before, after = number(base["figures"].get(name)), number(run["figures"].get(name))
        if before is None or after is None:
            failures.append(f"{name} not printed")
        elif abs(after - before) > limit:
            failures.append(f"{name} moved by {after - before:+.4f}")
    return failures


def table(results, variants):
    lines = []
    for bench, corners in DECKS:
        for corner in corners:
            base = results.get(("as_built", bench, corner))
            if base is None:
                continue
            for variant in variants:
                run = results.get((variant, bench, corner))
                if run is None:
                    continue
                figures = run["figures"]
                ratio = run["cpu_s"] / base["cpu_s"] if base["cpu_s"] else float("nan")
                shown = [figures.get(name, "-") for name in RAW]
                shown.append(figures.get(FUNDAMENTAL[0], "-"))
                shown += [figures.get(name, "-") for name in SIGNATURES.get(bench, ())]
                verdict = "as built" if variant == "as_built" else ("; ".join(judge(base, run)) or "passes")
                lines.append(f"{bench:16s} {corner:8s} {variant:9s} {run['cpu_s']:7.0f} s {ratio:5.2f}  "
                             + "  ".join(f"{value:>10s}" for value in shown) + f"  {verdict}")
    return "\n".join(lines)


def main(argv=None):
    parser = argparse.ArgumentParser()
    parser.add_argument("--jobs", type=int, default=4)
    parser.add_argument("--variants", default="as_built,both,bypass,xtrtol")
    parser.add_argument("--corners", help="only these corners, comma-separated")
    parser.add_argument("--table", action="store_true", help="print the table of the runs already made")
    args = parser.parse_args(argv)
    corners = set(args.corners.split(",")) if args.corners else None
    known = {corner for _, names in DECKS for corner in names}
    if corners and corners - known:
        parser.error(f"corners must be among {', '.join(sorted(known))}")
    variants = args.variants.split(",")
    unknown = [name for name in variants if name not in VARIANTS]
    if unknown or "as_built" not in variants:
        parser.error(f"variants must include as_built and be among {', '.join(VARIANTS)}")
    results = {}
    if not args.table:
        for variant in variants:
            prepare(variant)
            (OUT / variant / "runs").mkdir(parents=True, exist_ok=True)
        # as built and both first, a deck's variants side by side so they share the same load
        order = sorted(variants, key=lambda name: name not in ("as_built", "both"))
        primary = [name for name in order if name in ("as_built", "both")]
        secondary = [name for name in order if name not in primary]
        jobs = [(variant, bench, corner) for group in (primary, secondary)
                for bench, names in DECKS for corner in names for variant in group
                if corners is None or corner in corners]
        with concurrent.futures.ThreadPoolExecutor(args.jobs) as pool:
            for result in pool.map(lambda job: simulate(*job), jobs):
                print(f"{result['variant']} {result['bench']} {result['corner']}: {result['cpu_s']:.0f} s",
                      flush=True)
    for path in OUT.glob("*/runs/*.json"):
        run = json.loads(path.read_text())
        if run["figures"]:
            run["figures"].update(logged_figures(path.with_suffix(""), run["bench"], run["corner"]))
        results[(run["variant"], run["bench"], run["corner"])] = run
    print(table(results, variants))
    return 0


if __name__ == "__main__":
    sys.exit(main())
