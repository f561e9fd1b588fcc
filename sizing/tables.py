"""Look-ups in the sizing tables, for sizing by hand and for the design notes."""

import argparse
import csv
import sys

import kit


def load(path):
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make -C sizing")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = list(csv.DictReader(lines))
    if not rows:
        raise ValueError(f"{path}: empty table")
    return [{key: float(value) for key, value in row.items()} for row in rows]


def interpolate(rows, key, value, wanted):
    """Linear interpolation of column wanted at rows[key] == value, over a monotonic stretch."""
    for low, high in zip(rows, rows[1:]):
        a, b = low[key], high[key]
        if min(a, b) <= value <= max(a, b) and a != b:
            share = (value - a) / (b - a)
            return low[wanted] + share * (high[wanted] - low[wanted])
    raise ValueError(f"{key} = {value} is outside the table")


def at_gm_id(device, length, corner, gm_id):
    """Operating point of a device at a given gm/ID, in strong to moderate inversion."""
    name = f"{device}_l{int(round(length * 1000))}"
    rows = load(kit.BUILD / corner / f"gmid_{name}.csv")
    rows = [row for row in rows if row["vov"] > -0.1]
    point = {key: interpolate(rows, "gm_id", gm_id, key)
             for key in ("vov", "id_per_um", "gm_gds", "ft_hz", "vgs")}
    point["gm_id"] = gm_id
    return point


def ron(device, length, corner, vs):
    name = f"{device}_l{int(round(length * 1000))}"
    rows = load(kit.BUILD / corner / f"ron_{name}.csv")
    return interpolate(rows, "vs", vs, "ron_ohm_um")


def gate_ron(n_device, n_width, p_device, p_width, corner, vs, length_n=0.15, length_p=0.35):
    """Transmission gate Ron from its two halves in parallel."""
    rn = ron(n_device, length_n, corner, vs) / n_width
    rp = ron(p_device, length_p, corner, vs) / p_width
    return 1.0 / (1.0 / rn + 1.0 / rp)


def delay(corner, gate, load_ff):
    rows = [row for row in load_delay(corner) if row["gate"] == gate]
    fall = interpolate(rows, "load_ff", load_ff, "fall_ns")
    rise = interpolate(rows, "load_ff", load_ff, "rise_ns")
    return fall, rise


def load_delay(corner):
    path = kit.BUILD / corner / "delay.csv"
    if not path.exists():
        raise FileNotFoundError(f"{path} is missing: run make -C sizing")
    with open(path) as handle:
        lines = [line for line in handle if not line.startswith("#")]
    rows = []
    for row in csv.DictReader(lines):
        rows.append({"gate": row["gate"], "load_ff": float(row["load_ff"]),
                     "fall_ns": float(row["fall_ns"]), "rise_ns": float(row["rise_ns"])})
    return rows


def main(argv=None):
    parser = argparse.ArgumentParser(description="print a sizing point")
    parser.add_argument("device")
    parser.add_argument("length", type=float)
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--gm-id", type=float)
    parser.add_argument("--ron-at", type=float)
    args = parser.parse_args(argv)
    if args.gm_id is not None:
        point = at_gm_id(args.device, args.length, args.corner, args.gm_id)
        print(" ".join(f"{key}={value:.4g}" for key, value in point.items()))
    if args.ron_at is not None:
        print(f"ron_ohm_um={ron(args.device, args.length, args.corner, args.ron_at):.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
