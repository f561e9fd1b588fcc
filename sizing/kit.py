"""Corner headers and ngspice runs for the sizing tables."""

import os
import pathlib
import subprocess
import tomllib

ROOT = pathlib.Path(__file__).resolve().parent.parent
LIMITS = ROOT / "signoff" / "iron_sieve.limits.toml"
BUILD = ROOT / "build" / "sizing"

DEVICES = {
    "nfet_01v8": ("n", [0.15, 0.5, 1.0, 2.0]),
    "nfet_01v8_lvt": ("n", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8": ("p", [0.15, 0.5, 1.0, 2.0]),
    "pfet_01v8_lvt": ("p", [0.35, 0.5, 1.0, 2.0]),
}


def pdk_models():
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise RuntimeError("PDK_ROOT is not set")
    path = pathlib.Path(root) / "sky130A" / "libs.tech" / "combined"
    if not path.is_dir():
        raise RuntimeError(f"no sky130A models under {path}")
    return path


def corners():
    with open(LIMITS, "rb") as handle:
        table = tomllib.load(handle)
    return {entry["name"]: entry for entry in table["corner"]}


def header(name):
    corner = corners()[name]
    models = pdk_models()
    cont = models / "continuous"
    process = corner["process"]
    res = corner.get("res", "nom")
    cap = corner.get("cap", "nom")
    lines = [
        ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1"
        " process_mc_factor=1 mismatch_factor=1",
        f".include {cont}/parameters_fet_{process}.spice",
        f".include {cont}/parameters_res_{res}.spice",
        f".include {cont}/parameters_cap_{cap}.spice",
    ]
    for part in ("global", "fet", "capacitors"):
        lines.append(f".include {cont}/models_{part}.spice")
    lines.append(f".include {models}/corners/{process}.spice")
    lines.append(f".temp {corner['temp']}")
    lines.append(f".param vdd={corner['vdd']}")
    return "\n".join(lines) + "\n", corner


def run(deck_text, folder, name, timeout=600):
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{name}.sp"
    deck.write_text(deck_text)
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                          capture_output=True, text=True, timeout=timeout)
    log = folder / f"{name}.log"
    log.write_text(done.stdout + done.stderr)
    failed = [line for line in (done.stdout + done.stderr).splitlines()
              if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or failed:
        raise RuntimeError(f"ngspice failed on {deck}, see {log}")
    return log
