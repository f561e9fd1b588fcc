"""The sequencer through the stock OpenROAD flow for sky130hd, and the figures of its reports."""

import json
import math
import os
import pathlib
import re
import shutil
import subprocess
import sys
import xml.etree.ElementTree as ElementTree

ROOT = pathlib.Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from model.blocks import print_cpu_time  # noqa: E402

FLOW = ROOT / "flow"
CORNERS = ("slow", "fast")
STEP_TIMEOUT = 1800
WORST_LINE = re.compile(r"^worst slack (max|min) (\S+)$")
SLACK_LINE = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$")
PATH_TYPE = re.compile(r"^Path Type: (max|min)\s*$")
CORNER_LINE = re.compile(r"^Corner: (\S+)\s*$")
ROUNDING_NS = 1e-3

# a slack this large means the timer found no path
NO_PATH_NS = 1e6


def read_number(text, what):
    try:
        value = float(text)
    except ValueError:
        raise ValueError(f"{what} is not a number: {text!r}") from None
    if not math.isfinite(value) or abs(value) >= NO_PATH_NS:
        raise ValueError(f"{what} is {text}, so nothing was timed")
    return value


def read_count(metrics, key, path):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, int):
        raise ValueError(f"{path}: {key} is {value!r}, not a count")
    if value < 0:
        raise ValueError(f"{path}: {key} is {value}, so the check did not run")
    return value


def route_violations(path):
    """Detailed routing errors and antenna nets left after the router's last pass."""
    metrics = json.loads(pathlib.Path(path).read_text())
    if not isinstance(metrics, dict):
        raise ValueError(f"{path} holds no metrics")
    return (read_count(metrics, "detailedroute__route__drc_errors", path),
            read_count(metrics, "detailedroute__antenna__violating__nets", path))


def drc_markers(path):
    """Markers of the flow's KLayout DRC run."""
    root = ElementTree.parse(path).getroot()
    if root.tag != "report-database":
        raise ValueError(f"{path} is no KLayout report database")
    items = root.find("items")
    if items is None:
        raise ValueError(f"{path} has no items section")
    return len(items.findall("item"))


def paths(text, corner, report):
    """Path type and slack of each path that report_checks printed."""
    found = []
    for block in text.split("Startpoint:")[1:]:
        kind = slack = named = None
        for line in block.splitlines():
            if match := PATH_TYPE.match(line):
                kind = match.group(1)
            elif match := CORNER_LINE.match(line):
                named = match.group(1)
                if named != corner:
                    raise ValueError(f"{report}: a path of corner {named} in the {corner} report")
            elif match := SLACK_LINE.match(line):
                slack = read_number(match.group(1), f"{report}: a path's slack")
                if (slack < 0) != (match.group(2) == "VIOLATED"):
                    raise ValueError(f"{report}: slack {slack} marked {match.group(2)}")
        if kind is None or slack is None or named is None:
            raise ValueError(f"{report}: a path without its type, corner or slack")
        found.append((kind, slack))
    return found


def worst_slacks(path, corner):
    """Setup and hold slack of one corner, the worst path of each kind against the timer's worst slack."""
    text = pathlib.Path(path).read_text()
    stated = {}
    for line in text.splitlines():
        if match := WORST_LINE.match(line):
            if match.group(1) in stated:
                raise ValueError(f"{path}: worst {match.group(1)} slack stated twice")
            stated[match.group(1)] = read_number(match.group(2), f"{path}: worst {match.group(1)} slack")
    found = paths(text, corner, path)
    result = {}
    for kind in ("max", "min"):
        slacks = [slack for each, slack in found if each == kind]
        if kind not in stated or not slacks:
            raise ValueError(f"{path}: no {kind} paths or no worst {kind} slack")
        worst = min(slacks)
        if abs(worst - stated[kind]) > ROUNDING_NS:
            raise ValueError(f"{path}: worst {kind} path {worst} against worst slack {stated[kind]}")
        result[kind] = worst
    return result["max"], result["min"]


def figures(reports, logs):
    route_errors, antenna_nets = route_violations(pathlib.Path(logs) / "5_2_route.json")
    markers = drc_markers(pathlib.Path(reports) / "6_drc.lyrdb")
    result = {
        "violations": route_errors + antenna_nets + markers,
        "route_drc_errors": route_errors,
        "antenna_nets": antenna_nets,
        "drc_markers": markers,
    }
    for corner in CORNERS:
        setup, hold = worst_slacks(pathlib.Path(reports) / f"slack_{corner}.rpt", corner)
        result[f"setup_slack_{corner}_ns"] = setup
        result[f"hold_slack_{corner}_ns"] = hold
    return result


def make(work, log, *targets):
    command = ["make", "-f", f"{os.environ['FLOW_HOME']}/Makefile", "-C", str(work),
               f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={work}", "NUM_CORES=2", *targets]
    with open(log, "a") as out:
        done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=STEP_TIMEOUT)
    if done.returncode != 0:
        raise RuntimeError(f"make {' '.join(targets)} failed, see {log}")


def one_folder(pattern, work):
    found = sorted(work.glob(pattern))
    if len(found) != 1:
        raise RuntimeError(f"{len(found)} folders match {work / pattern}")
    return found[0]


def main():
    if not os.environ.get("FLOW_HOME"):
        raise RuntimeError("FLOW_HOME is not set")
    work = pathlib.Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow").resolve()
    work.mkdir(parents=True, exist_ok=True)
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    log = work / "flow.log"
    log.write_text("")

    # stdout carries the figures alone, so the flow's own output goes to the log
    make(work, log, "finish")
    make(work, log, "drc")
    make(work, log, "run", f"RUN_SCRIPT={FLOW / 'slack.tcl'}", "RUN_LOG_NAME_STEM=7_slack")

    results = one_folder("results/*/*/base", work)
    for name in ("6_final.odb", "6_final.gds"):
        if not (results / name).is_file() or (results / name).stat().st_size == 0:
            raise RuntimeError(f"the flow left no {results / name}")
    found = figures(one_folder("reports/*/*/base", work), one_folder("logs/*/*/base", work))
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    print_cpu_time()
    return 0


if __name__ == "__main__":
    try:
        sys.exit(main())
    except (OSError, ValueError, RuntimeError, subprocess.TimeoutExpired, ElementTree.ParseError) as error:
        print(f"sequencer flow: {error}", file=sys.stderr)
        sys.exit(1)
