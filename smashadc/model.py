"""Clock-by-clock model of the SMASH modulator's errors and noise, with its parameters from block benches at a corner."""

import argparse
import json
import math
import os
import sys
import time
import tomllib
from dataclasses import dataclass
from pathlib import Path

import numpy as np
from scipy.linalg import expm

from . import blocks, dc, runs, spectrum

TS = 488.28125e-9
FULL_SCALE_V = 0.5       # differential input at 0 dBFS
BAND_HZ = 8e3
POLE_LIMIT = 0.8
RECORD = 2 ** 16
TONE_BIN = 77            # 2.41 kHz, HD2 and HD3 in band on bins 154 and 231
LEVELS_DBFS = (-20, -12, -8, -6, -4, -3, -2, -1, 0)
SMALL_LEVEL_DBFS = -60   # dynamic range from the noise floor under this tone
SFDR_LEVEL_DBFS = -3
SEED = 20240611

# PARAMETERS
# Every key must be present, finite and, where marked, positive. Units are SI, except the
# codes, which are in DAC units (one tri-level step of one cell).
PARAMETERS = {
    "clock_s": ("s", True),
    "input_v_per_unit": ("V differential for one DAC unit at DC balance", True),
    "input_offset_v": ("V differential at the input that balances code 0", False),
    "k1_v": ("U1 volts per DAC unit and clock", True),
    "cell_mismatch": ("cell B over cell A, less 1", False),
    "opamp1_gain": ("opamp1 low-frequency gain in loop1", True),
    "opamp1_ugf_hz": ("opamp1 unity-gain frequency in loop1", True),
    "loop1_rc_s": ("(source + Rin) times C1", True),
    "q1_threshold_v": ("Q1 threshold, half the Q1 step", True),
    "q1_offset_hi_v": ("offset of the Q1 upper comparator", False),
    "q1_offset_lo_v": ("offset of the Q1 lower comparator", False),
    "dac_delay_s": ("DAC switching delay after the falling clock edge", False),
    "dac_pulse_error": ("charge error of one DAC pulse, fraction of Iu Ts", False),
    "e1_delay_s": ("time constant of the E1 delay", True),
    "e1_units_per_v": ("loop-2 input current per volt of U1, in DAC2 units", True),
    "dace_gain": ("DACe unit over DAC2 unit", True),
    "k2_v": ("U2 volts per DAC2 unit and clock", True),
    "a2_v": ("U2 volts per DAC2 unit through Rz2, at the sample", True),
    "loop2_leak": ("loss of the loop-2 integrator per clock", False),
    "q2_threshold_v": ("Q2 threshold, half the Q2 step", True),
    "q2_offset_hi_v": ("offset of the Q2 upper comparator", False),
    "q2_offset_lo_v": ("offset of the Q2 lower comparator", False),
    "noise_uvrms": ("input-referred noise in 8 kHz, from .noise", False),
}
TEXT_KEYS = {"corner": "corner of the block benches", "source": "runs that gave the figures"}


class ParameterError(ValueError):
    pass


class StabilityError(RuntimeError):
    pass


def check_parameters(values, origin="parameters"):
    """The parameter dict, checked: every key known and present, every number finite."""
    if not isinstance(values, dict):
        raise ParameterError(f"{origin}: not a table of parameters")
    unknown = sorted(set(values) - set(PARAMETERS) - set(TEXT_KEYS))
    missing = sorted(set(PARAMETERS) - set(values))
    if unknown:
        raise ParameterError(f"{origin}: unknown parameters {', '.join(unknown)}")
    if missing:
        raise ParameterError(f"{origin}: missing parameters {', '.join(missing)}")
    checked = {}
    for name, (unit, positive) in PARAMETERS.items():
        value = values[name]
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
            raise ParameterError(f"{origin}: {name} is {value!r}, not a finite number ({unit})")
        if positive and value <= 0:
            raise ParameterError(f"{origin}: {name} is {value}, it must be positive ({unit})")
        checked[name] = float(value)
    for name in TEXT_KEYS:
        if name in values:
            checked[name] = str(values[name])
    return checked


def read_parameters(path):
    path = Path(path)
    if not path.is_file():
        raise ParameterError(f"{path}: no such file")
    try:
        values = json.loads(path.read_text())
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path}: not JSON: {error}") from None
    return check_parameters(values, str(path))


def write_parameters(values, path):
    checked = check_parameters(values)
    Path(path).write_text(json.dumps(checked, indent=2) + "\n")
    return checked


# LOOP 2 POLES
def loop2_poles(p):
    """Poles of loop 2 in its own steps, from its sampled pulse response with the quantizer gain at one.

    The DAC2 pulse starts half a clock plus the DAC delay after a sample, so the first
    sample sees a2 and part of the integral, and every later one k2, less the leak.
    """
    step = 2 * p["q2_threshold_v"]
    share = 0.5 - p["dac_delay_s"] / p["clock_s"]
    g1 = (p["a2_v"] + share * p["k2_v"]) / step
    g2 = p["k2_v"] / step
    rho = 1 - p["loop2_leak"]
    return np.roots([1.0, g1 - rho, g2 - rho * g1])


def check_poles(p):
    poles = loop2_poles(p)
    worst = float(np.max(np.abs(poles)))
    if worst > POLE_LIMIT:
        listed = ", ".join(f"{pole:.3f}" for pole in poles)
        raise StabilityError(f"a loop-2 pole lies at magnitude {worst:.3f}, beyond {POLE_LIMIT} (poles {listed})")
    return poles


# CONTINUOUS-TIME LOOP FILTER
# States: v1 (integrator 1 before the op-amp lag), u1, w (E1 delay node), c2 (charge of
# C2 in U2 volts), and the input oscillator xc, xs. Inputs: noise, loop-1 feedback
# (units), DACe code, DAC2 code. Time is in clocks.
V1, U1, W, C2, XC, XS = range(6)
NOISE, F1, E, C = range(4)


@dataclass
class Segment:
    phi: np.ndarray
    gamma: np.ndarray


def loop_matrices(p, omega):
    ts = p["clock_s"]
    k1, k2 = p["k1_v"], p["k2_v"]
    lag = 1 / (2 * math.pi * p["opamp1_ugf_hz"] * ts)
    leak1 = ts / (p["opamp1_gain"] * p["loop1_rc_s"])
    tau_d = e1_delay_clocks(p)
    ge = p["e1_units_per_v"]
    a = np.zeros((6, 6))
    b = np.zeros((6, 4))
    a[V1, V1] = -leak1
    a[V1, XC] = k1
    b[V1, NOISE] = k1
    b[V1, F1] = -k1
    a[U1, V1], a[U1, U1] = 1 / lag, -1 / lag
    a[W, U1], a[W, W] = 1 / tau_d, -1 / tau_d
    a[C2, W] = k2 * ge
    a[C2, C2] = -p["loop2_leak"]
    b[C2, E] = -k2 * p["dace_gain"]
    b[C2, C] = -k2
    a[XC, XS], a[XS, XC] = -omega, omega
    return a, b


def e1_delay_clocks(p):
    return p["e1_delay_s"] / p["clock_s"]


def discretise(a, b, length):
    """Exact step of x' = a x + b u over length clocks with u held."""
    n, m = b.shape
    block = np.zeros((n + m, n + m))
    block[:n, :n], block[:n, n:] = a, b
    step = expm(block * length)
    return Segment(step[:n, :n], step[:n, n:])


def quantize(value, threshold, offset_hi, offset_lo):
    if value > threshold + offset_hi:
        return 1
    if value < -threshold - offset_lo:
        return -1
    return 0


def simulate(p, clocks, amplitude_units=0.0, frequency_hz=0.0, dc_units=0.0, noise=True, seed=SEED):
    """Codes D1 and D2 and the sampled U1 and U2 over clocks, from rest.

    amplitude_units and dc_units are in DAC units before the input gain error, which the
    input coefficient carries (input_v_per_unit).
    """
    ts = p["clock_s"]
    scale = FULL_SCALE_V / 1.6 / p["input_v_per_unit"]  # ideal units into the loop's units
    omega = 2 * math.pi * frequency_hz * ts
    a, b = loop_matrices(p, omega)
    split = 0.5 + p["dac_delay_s"] / ts
    if not 0 < split < 1:
        raise ParameterError(f"a DAC delay of {p['dac_delay_s']:.3g} s leaves no code in force within the clock")
    first, second = discretise(a, b, split), discretise(a, b, 1 - split)
    offset = dc_units * scale - p["input_offset_v"] / p["input_v_per_unit"]
    # A DC input and the offset enter through the noise column, held over the whole run.
    if noise and p["noise_uvrms"] > 0:
        power = (p["noise_uvrms"] * 1e-6 / p["input_v_per_unit"]) ** 2
        sigma = [math.sqrt(power / (2 * BAND_HZ * ts * length)) for length in (split, 1 - split)]
    else:
        sigma = [0.0, 0.0]
    rng = np.random.default_rng(seed)
    draws = rng.standard_normal((clocks, 2))

    gain_a = 1 - p["cell_mismatch"] / 2
    gain_b = 1 + p["cell_mismatch"] / 2
    pulse = p["dac_pulse_error"]
    ge, a2 = p["e1_units_per_v"], p["a2_v"]

    state = np.zeros(6)
    state[XC] = amplitude_units * scale
    d1 = np.zeros(clocks, dtype=int)
    d2 = np.zeros(clocks, dtype=int)
    u1 = np.zeros(clocks)
    u2 = np.zeros(clocks)
    cell_a = cell_b = code_e = code_c = 0
    running = 0
    phi1, gam1, phi2, gam2 = first.phi, first.gamma, second.phi, second.gamma
    for n in range(clocks):
        # SAMPLE AND DECIDE
        current2 = ge * state[W] - p["dace_gain"] * code_e - code_c
        u1[n] = state[U1]
        u2[n] = state[C2] + a2 * current2
        q1 = quantize(u1[n], p["q1_threshold_v"], p["q1_offset_hi_v"], p["q1_offset_lo_v"])
        q2 = quantize(u2[n], p["q2_threshold_v"], p["q2_offset_hi_v"], p["q2_offset_lo_v"])
        d1[n], d2[n] = q1, q2

        # OLD CODES UNTIL THE DAC EDGE
        feedback = gain_a * cell_a + gain_b * cell_b
        state = phi1 @ state + gam1 @ np.array([offset + sigma[0] * draws[n, 0], feedback, code_e, code_c])

        # DEM ASSIGNMENT, as the logic does it on the falling edge
        diff = q2 - q1
        swap = (running > 0 and diff > 0) or (running < 0 and diff < 0)
        running = running - diff if swap else running + diff
        new_a, new_b = (q2, q1) if swap else (q1, q2)

        # Each pulse that ends leaves its edge charge error on C1.
        for old, new, gain in ((cell_a, new_a, gain_a), (cell_b, new_b, gain_b)):
            if old != 0 and new != old:
                state[V1] -= p["k1_v"] * gain * old * pulse
        cell_a, cell_b, code_e, code_c = new_a, new_b, q1, q2

        feedback = gain_a * cell_a + gain_b * cell_b
        state = phi2 @ state + gam2 @ np.array([offset + sigma[1] * draws[n, 1], feedback, code_e, code_c])
    return d1, d2, u1, u2


# FIGURES
def tone_frequency(record=RECORD):
    return TONE_BIN / (record * TS)


def band_bins(record=RECORD):
    return int(BAND_HZ * record * TS)


def tone_figures(p, level_dbfs, record=RECORD, settle=512, noise=True):
    amplitude = 1.6 * 10 ** (level_dbfs / 20)
    d1, d2, u1, u2 = simulate(p, record + settle, amplitude, TONE_BIN / (record * p["clock_s"]), noise=noise)
    total = (d1 + d2)[settle:]
    figures = spectrum.analyse(total, TONE_BIN, band_bins(record))
    figures["u1_peak_v"] = float(np.max(np.abs(u1[settle:])))
    figures["u2_peak_v"] = float(np.max(np.abs(u2[settle:])))
    return figures


def dc_means(p, fractions=dc.POINTS):
    """Weighted DC means of D1+D2 at the DC points, noise off as in the transistor transients."""
    means = {}
    for fraction in fractions:
        d1, d2, _, _ = simulate(p, dc.SETTLE + dc.LENGTH, dc_units=1.6 * fraction, noise=False)
        means[fraction] = dc.triangular_mean(d1 + d2)
    return means


def model_figures(p, record=RECORD):
    check_poles(p)
    sweep = {level: tone_figures(p, level, record) for level in LEVELS_DBFS}
    small = tone_figures(p, SMALL_LEVEL_DBFS, record)
    peak_level = max(sweep, key=lambda level: sweep[level]["sndr_db"])
    return {
        "sndr_peak_db": sweep[peak_level]["sndr_db"],
        "sndr_peak_level_dbfs": float(peak_level),
        "sndr_m3_db": sweep[SFDR_LEVEL_DBFS]["sndr_db"],
        "sfdr_dbc": sweep[SFDR_LEVEL_DBFS]["sfdr_dbc"],
        "dr_db": small["sndr_db"] - SMALL_LEVEL_DBFS,
        "u1_peak_v": max(figures["u1_peak_v"] for figures in sweep.values()),
        "u2_peak_v": max(figures["u2_peak_v"] for figures in sweep.values()),
        **{level_name(level): figures["sndr_db"] for level, figures in sweep.items()},
    }


def level_name(level):
    return f"sndr_{'m' if level < 0 else 'p'}{abs(level)}_db"


# LEVEL SWEEP PLOT
def sndr_limit():
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "smash.limits.toml").read_text())
    return next(spec["min"] for spec in limits["spec"] if spec["name"] == "model_sndr")


def plot(figures, parameters, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    # The small tone of the dynamic range extends the sweep down to the noise floor.
    levels = [SMALL_LEVEL_DBFS, *LEVELS_DBFS]
    sndr = [figures["dr_db"] + SMALL_LEVEL_DBFS, *(figures[level_name(level)] for level in LEVELS_DBFS)]
    limit = sndr_limit()
    corner = f"corner {parameters['corner']}" if "corner" in parameters else "corner not given"

    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.plot(levels, sndr, marker="o", markersize=3, linewidth=0.8,
              label=f"model, {tone_frequency() / 1e3:.2f} kHz tone")
    axes.axhline(limit, color="red", linestyle="--", linewidth=0.8, label=f"limit {limit:g} dB")
    axes.plot([figures["sndr_peak_level_dbfs"]], [figures["sndr_peak_db"]], marker="o", color="black", markersize=4,
              linestyle="none", label=f"peak {figures['sndr_peak_db']:.1f} dB at {figures['sndr_peak_level_dbfs']:g} dBFS")
    axes.set_xlabel("input level (dBFS)")
    axes.set_ylabel("SNDR in 8 kHz (dB)")
    axes.set_title(f"Model SNDR against input level, {corner}")
    axes.set_xlim(SMALL_LEVEL_DBFS - 2, 2)
    axes.set_ylim(min(0, min(sndr) - 5), max(100, max(sndr) + 5))
    axes.legend(loc="lower right", fontsize=8)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters", help="run the model on this parameter file instead of the block benches")
    parser.add_argument("--record", type=int, default=RECORD)
    parser.add_argument("--jobs", type=int, default=3, help="block bench runs at a time")
    parser.add_argument("--plot", help="write SNDR against input level to this PNG")
    args = parser.parse_args(argv)
    started = time.time()
    try:
        if args.parameters:
            parameters = read_parameters(args.parameters)
        else:
            folder = Path(os.environ["SIGNOFF_DIR"])
            parameters = blocks.measure(folder, jobs=args.jobs)
            write_parameters(parameters, folder / "model_parameters.json")
            print(f"block benches took {time.time() - started:.0f} s")
        poles = check_poles(parameters)
        print("loop2_pole_max = {:.4f}".format(float(np.max(np.abs(poles)))))
        figures = model_figures(parameters, args.record)
    except (ParameterError, StabilityError, blocks.BlockError, runs.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.3f}")
    if args.plot:
        plot(figures, parameters, args.plot)
    print(f"model took {time.time() - started:.0f} s")
    return 0


if __name__ == "__main__":
    sys.exit(main())
