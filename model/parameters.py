"""The modulator's circuit parameters from the figures of its block benches."""

import math

from . import modulator, offsets

VREF = offsets.VREF
STEP_V = offsets.STEP_OVER_VREF * VREF
NEEDED = ("ota_gain", "feedback_phi2", "tau_ns", "slew_v_per_us", "phi2_ns", "ota_offset_v",
          "comparator_offset_v", "noise_phi2_vrms", "ktc_phi1_vrms")
SWING = ("swing_high_v", "swing_low_v")


def leak(gain, feedback):
    """State lost in each transfer: (1 - beta) / (beta A).

    The summing node ends phi2 at -Vout/A, so Cs, Cdac and the node's parasitics keep
    (Cs + Cdac + Cp) Vout / A of Cf's charge, and (Cs + Cdac + Cp) / Cf = (1 - beta) / beta.
    """
    if not gain > 1.0 or not 0.0 < feedback < 1.0:
        raise ValueError(f"gain {gain} or feedback factor {feedback} out of range")
    return (1.0 - feedback) / (feedback * gain)


def noise_steps(phi2_vrms, phi1_vrms, step_v=STEP_V):
    """Noise added to each sample, in DAC steps of the state."""
    if phi2_vrms < 0.0 or phi1_vrms < 0.0:
        raise ValueError("noise can't be negative")
    return math.hypot(phi2_vrms, phi1_vrms) / step_v


def swing_steps(figures, step_v=STEP_V):
    """The smaller of the two saturated outputs, in DAC steps of the state.

    The model clips the state symmetrically, so it takes the side that saturates first.
    """
    missing = [name for name in SWING if name not in figures]
    if missing:
        raise ValueError(f"swing figures missing: {', '.join(missing)}")
    high, low = figures["swing_high_v"], figures["swing_low_v"]
    if not (math.isfinite(high) and math.isfinite(low) and high > 0.0 > low):
        raise ValueError(f"swing of {low} V to {high} V is not a range around zero")
    return min(high, -low) / step_v


def circuit(figures, noise=True, seed=1, clip=False):
    """The modulator of the block figures; with clip, its state is held within the swing."""
    missing = [name for name in NEEDED if name not in figures]
    if missing:
        raise ValueError(f"block figures missing: {', '.join(missing)}")
    bad = [name for name in NEEDED if not math.isfinite(figures[name])]
    if bad:
        raise ValueError(f"block figures not finite: {', '.join(bad)}")
    ota = figures["ota_offset_v"]
    return modulator.Circuit(
        leak=leak(figures["ota_gain"], figures["feedback_phi2"]),
        offset=offsets.offset_per_sample(ota),
        threshold=offsets.threshold(ota, figures["comparator_offset_v"]),
        noise=noise_steps(figures["noise_phi2_vrms"], figures["ktc_phi1_vrms"]) if noise else 0.0,
        seed=seed,
        tau_ns=figures["tau_ns"],
        slew_v_per_ns=1e-3 * figures["slew_v_per_us"],
        phase_ns=figures["phi2_ns"],
        step_v=STEP_V,
        swing=swing_steps(figures) if clip else math.inf,
    )
