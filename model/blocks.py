"""Parameters of the modulator model from short block benches of the core at one corner."""

import math
import pathlib
import re
import resource
import subprocess

ROOT = pathlib.Path(__file__).resolve().parent.parent
DECKS = ROOT / "model" / "decks"
FIGURE = re.compile(r"^\s*(\w+)\s*=\s*(\S+)\s*$")
INCLUDE = re.compile(r"^[ \t]*\.include[ \t]+(\S+)[ \t]*$", re.IGNORECASE | re.MULTILINE)
CELLS = "benches/include/cells.spice"
TEMPERATURE = re.compile(r"^\s*\.temp\s+(\S+)\s*$", re.IGNORECASE | re.MULTILINE)

BOLTZMANN = 1.380649e-23
UNIT = 100e-15
SAMPLING_UNITS = 3
DAC_UNITS = 2
FEEDBACK_UNITS = 6

# A held run has reached the swing when its last phi2 moves the output by less than
# SWING_PLATEAU_V. The measure starts at -100 V and keeps that value when it fails, so an end
# beyond SWING_BOUND_V is a failed measure.
SWING_PLATEAU_V = 2.5e-3
SWING_BOUND_V = 4.0


def cpu_seconds():
    """CPU time of this process and of every simulation it waited for."""
    return sum(usage.ru_utime + usage.ru_stime for usage in
               (resource.getrusage(resource.RUSAGE_SELF), resource.getrusage(resource.RUSAGE_CHILDREN)))


def print_cpu_time():
    """The bench's own CPU time, itself and every simulation it waited for, in a line no figure matches."""
    print(f"Total CPU time (seconds) = {cpu_seconds():.1f}")


def read_figure(text, name):
    values = [match.group(2) for match in map(FIGURE.match, text.splitlines())
              if match and match.group(1) == name]
    if len(values) != 1:
        raise ValueError(f"{name} printed {len(values)} times")
    value = float(values[0])
    if not math.isfinite(value):
        raise ValueError(f"{name} is not a number")
    return value


def expand(text):
    """The text with the project's own includes written out and the cell include dropped."""

    def inline(match):
        path = match.group(1)
        if path.endswith(CELLS):
            return ""
        if not path.startswith("$ROOT/"):
            return match.group(0)
        return expand((ROOT / path.removeprefix("$ROOT/")).read_text()).rstrip("\n")

    return INCLUDE.sub(inline, text).replace("$ROOT", str(ROOT))


def deck(template, header, netlist):
    """The template with the corner header and the cells placed after its title line."""
    title, _, body = expand(template).partition("\n")
    cells = [f".include {netlist}"]
    if ".subckt sieve_core " not in pathlib.Path(netlist).read_text().lower():
        # the core is a parent of listed leaves until it is drawn
        cells.append(f".include {ROOT / 'cells' / 'sieve_core.spice'}")
    return "\n".join([title, f".include {header}", *cells, body])


def simulate(name, text, folder, timeout=1200):
    path = folder / f"{name}.sp"
    path.write_text(text)
    done = subprocess.run(["ngspice", "-b", path.name], cwd=folder, capture_output=True, text=True,
                          timeout=timeout)
    log = done.stdout + done.stderr
    (folder / f"{name}.log").write_text(log)
    errors = [line for line in log.splitlines() if line.lstrip().lower().startswith("error")]
    if done.returncode != 0 or errors:
        raise RuntimeError(f"ngspice failed on {path}: {errors[:3]}")
    return log


def temperature(header):
    """The corner's temperature in kelvin, from the header's .temp line."""
    values = TEMPERATURE.findall(pathlib.Path(header).read_text())
    if len(values) != 1:
        raise ValueError(f"{header} sets .temp {len(values)} times")
    celsius = float(values[0])
    if not -60 <= celsius <= 200:
        raise ValueError(f"{header} sets .temp {celsius}")
    return celsius + 273.15


def sampled_ktc(kelvin, unit=UNIT):
    """Differential output noise of the phi1 sample, referred through Cf, in V rms.

    Cs is sampled and Cdac reset in phi1, and phi2 moves both charges onto Cf, so each side
    carries kT (Cs + Cdac) / Cf^2. This is computed from the design units and not simulated:
    the INP loop current also charges the switch and bottom-plate parasitics, which read about a
    third above kT Cs on the extracted core at tt, and the DAC's reset loop closes through VCM
    inside the core.
    """
    if not (kelvin > 0 and unit > 0):
        raise ValueError(f"no kT/C at {kelvin} K and a unit of {unit} F")
    per_side = BOLTZMANN * kelvin * (SAMPLING_UNITS + DAC_UNITS) * unit / (FEEDBACK_UNITS * unit) ** 2
    return math.sqrt(2.0 * per_side)


def positive(figures, names):
    for name in names:
        if not figures[name] > 0:
            raise ValueError(f"{name} = {figures[name]} is not positive")


def swing(log):
    """The integrator's saturated differential output each way, from the swing deck's log."""
    ends = [read_figure(log, f"swing_{run}_v") for run in ("first", "second")]
    moves = [read_figure(log, f"swing_{run}_move_v") for run in ("first", "second")]
    if not all(abs(end) < SWING_BOUND_V for end in ends):
        raise ValueError(f"the held runs ended at {ends} V, so a measure failed")
    if not ends[0] * ends[1] < 0:
        raise ValueError(f"the held runs ended at {ends[0]} V and {ends[1]} V, not on opposite sides")
    if not all(abs(move) <= SWING_PLATEAU_V for move in moves):
        raise ValueError(f"the held runs still moved by {moves} V in their last phi2")
    return {"swing_high_v": max(ends), "swing_low_v": min(ends)}


def parameters(folder, header, netlist):
    """Figures of the block benches."""
    folder = pathlib.Path(folder)

    def run(name, template):
        return simulate(name, deck(template.read_text(), header, netlist), folder)

    gain_log = run("ota_gain", DECKS / "ota_gain.sp")
    step_log = run("step", DECKS / "step.sp")
    noise_log = run("noise_phi2", DECKS / "noise_phi2.sp")
    offset_log = run("ota_offset", DECKS / "ota_offset.sp")
    comparator_log = run("comparator", ROOT / "benches" / "comparator.sp")

    # the OTA pole must sit far above the reading
    droop = read_figure(gain_log, "ota_gain_droop_pct")
    if abs(droop) > 0.5:
        raise ValueError(f"the OTA gain falls by {droop}% from 100 Hz to 200 Hz")
    if read_figure(step_log, "step_failed") != 0:
        raise ValueError("a step of the settling deck was not measured")

    figures = {
        "ota_gain": read_figure(gain_log, "ota_gain"),
        "feedback_phi2": read_figure(gain_log, "feedback_phi2"),
        "tau_ns": read_figure(step_log, "tau_ns"),
        "slew_v_per_us": read_figure(step_log, "slew_v_per_us"),
        "phi2_ns": read_figure(step_log, "phi2_ns"),
        "ota_offset_v": 1e-3 * read_figure(offset_log, "ota_offset_mv"),
        "comparator_offset_v": 1e-3 * read_figure(comparator_log, "offset_mv"),
        "noise_phi2_vrms": read_figure(noise_log, "noise_phi2_vrms"),
        "ktc_phi1_vrms": sampled_ktc(temperature(header)),
    }
    positive(figures, ["ota_gain", "feedback_phi2", "tau_ns", "slew_v_per_us", "phi2_ns", "noise_phi2_vrms"])
    if figures["feedback_phi2"] >= 1:
        raise ValueError(f"feedback factor {figures['feedback_phi2']} is not below 1")
    return figures


def saturation_figures(folder, header, netlist):
    """The integrator's swing each way, from the swing bench."""
    text = deck((DECKS / "swing.sp").read_text(), header, netlist)
    return swing(simulate("swing", text, pathlib.Path(folder)))

