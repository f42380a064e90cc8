"""Block benches that give the model its parameters at the corner of the sign-off run."""

import math
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np
from scipy.linalg import expm
from scipy.optimize import least_squares

from . import runs

TS = runs.TS
CIRCUIT = runs.ROOT / "circuit"
BENCH = runs.ROOT / "bench"
FIGURE = re.compile(r"^\s*([a-z][a-z0-9_]*)\s*=\s*([-+0-9.eE]+)\s*$", re.M)
U1_PULSE_V = 0.1          # U1 pulse of the E1 path deck
E1_MISFIT = 0.12          # largest residual of the E1 delay fit, over the peak response
GM_OVER_ID = 8.0          # DAC elements in strong inversion, about 0.25 V of overdrive
MISMATCH_LIB = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mismatch.lib")

# Element areas of dac_cell (two devices in series in each element) and the input devices
# of the comparator, in um2.
DAC_ELEMENTS = {"nmos": (4 * 20, 2), "pmos": (10 * 20, 2)}
COMPARATOR_PAIR = 4.04 * 1.0
COMPARATOR_SEED = 7


class BlockError(RuntimeError):
    pass


SETTINGS = ".option reltol=1e-4 trtol=1 itl4=100 vntol=1e-6 rshunt=1e9 method=gear"

SUPPLY = [
    "Vdd vdd 0 {vdd}",
    "Ibias vdd ibias 5u",
    "Xbias vdd 0 ibias vcm ib_op1 ib_ota2 ib_q1 ib_q2 vbp vbn bias",
]


def pulse_source(name, node, pulses, vdd_expr="{vdd}"):
    """A logic-level PWL on node, high through each (start, stop) in clocks, with 0.1 ns edges."""
    points = ["0 0"]
    for start, stop in pulses:
        points += [f"{start * TS:.10g} 0", f"{start * TS + 1e-10:.10g} {vdd_expr}",
                   f"{stop * TS:.10g} {vdd_expr}", f"{stop * TS + 1e-10:.10g} 0"]
    return f"{name} {node} 0 PWL({' '.join(points)})"


def samples(clocks):
    return ["let out = v(out_p) - v(out_n)", *(f"meas tran s{k} find out at={k * TS:.10g}" for k in range(1, clocks))]


def figures(log_path, names=None):
    text = Path(log_path).read_text(errors="replace")
    found = {name.lower(): float(value) for name, value in FIGURE.findall(text)}
    if names:
        missing = [name for name in names if name not in found]
        if missing:
            raise BlockError(f"{log_path}: no figure for {', '.join(missing)}")
    return found


def title_free(path):
    """Bench file lines without the title, for inlining after the deck's own title."""
    lines = Path(path).read_text().splitlines()
    return lines[1:]


# DECKS
def loop1_dc_deck(folder):
    """Input for codes +2, 0 and -2 at balance, quantizer ladders, and the integrator's response at AC."""
    lines = [
        SETTINGS, ".param code=2", *SUPPLY,
        "Vah a_hi 0 {vdd*(code>0)}", "Val a_lo 0 {vdd*(code<0)}",
        "Vbh b_hi 0 {vdd*(code>0)}", "Vbl b_lo 0 {vdd*(code<0)}",
        "Veh e_hi 0 0", "Vel e_lo 0 0", "Vch c_hi 0 0", "Vcl c_lo 0 0", "Vclk clk 0 0",
        # Servos as in the noise bench: the outer one holds U2 at balance through the U1 target.
        "Eu2 u2err 0 u2p u2n -10", "Ru2 u2err u1t 1g", "Cu2 u1t 0 1",
        "Eu uerr 0 u1p u1n 1", "Eut uerr2 0 uerr u1t 1", "Rf uerr2 uf 1g", "Cf uf 0 1",
        "Vcmin cmin 0 {vdd/2}", "Einp inps cmin uf 0 -500", "Einn inns cmin uf 0 500",
        "Vdiff inpa inps dc 0 ac 1", "Rsp inpa inp 10k", "Rsn inns inn 10k",
        "Xl vdd 0 inp inn u1p u1n a_hi a_lo b_hi b_lo vcm ib_op1 vbp vbn 0 vdd loop1",
        "Xl2 vdd 0 u1p u1n u2p u2n e_hi e_lo c_hi c_lo vcm ib_ota2 0 vdd loop2",
        "Xq1 vdd 0 clk u1p u1n vcm ib_q1 q1_hi q1_lo quantizer",
        "Xq2 vdd 0 clk u2p u2n vcm ib_q2 q2_hi q2_lo quantizer",
        ".control", "set num_threads=1",
        # Each op starts a plot of its own, so every figure is printed before the next one.
        "alterparam code=2", "reset", "op", "let vin_p2 = v(inpa) - v(inns)",
        "let th1 = v(xq1.rtop) - v(xq1.rbot)", "let th2 = v(xq2.rtop) - v(xq2.rbot)",
        "print vin_p2 th1 th2",
        "alterparam code=-2", "reset", "op", "let vin_m2 = v(inpa) - v(inns)", "print vin_m2",
        "alterparam code=0", "reset", "op", "let vin_0 = v(inpa) - v(inns)", "print vin_0",
        "ac lin 1 1m 1m", "let h_dc = mag(v(u1p, u1n) / v(inpa, inns))", "print h_dc",
        "ac lin 1 10k 10k", "let h_10k = mag(v(u1p, u1n) / v(inpa, inns))", "print h_10k",
        ".endc", ".end",
    ]
    return runs.write_deck(folder / "run.sp", "loop1 DC balance and integrator response", [CIRCUIT / "loop2.spice", CIRCUIT / "quantizer.spice"], lines)


LOOP1_PULSES = {"a": ((3.5, 4.5), (8.5, 9.5)), "b": ((13.5, 14.5), (18.5, 19.5))}
LOOP1_CLOCKS = 22


# The pulse decks start from their operating point with the reset switches closed, which
# gives the integrators a DC path. From rest the bias and common-mode loops would take
# longer than the record to settle.
def loop1_pulse_deck(folder):
    """Pulse response of loop1 to one clock of +1 and of -1 from each cell, with its next stages as load."""
    lines = [
        SETTINGS, *SUPPLY,
        pulse_source("Vah", "a_hi", [LOOP1_PULSES["a"][0]]), pulse_source("Val", "a_lo", [LOOP1_PULSES["a"][1]]),
        pulse_source("Vbh", "b_hi", [LOOP1_PULSES["b"][0]]), pulse_source("Vbl", "b_lo", [LOOP1_PULSES["b"][1]]),
        "Veh e_hi 0 0", "Vel e_lo 0 0", "Vch c_hi 0 0", "Vcl c_lo 0 0", "Vclk clk 0 0",
        "Vclear clear 0 PWL(0 {vdd} " + f"{2 * TS:.10g} {{vdd}} {2 * TS + 1e-9:.10g} 0)",
        "Vclearn clear_n 0 PWL(0 0 " + f"{2 * TS:.10g} 0 {2 * TS + 1e-9:.10g} {{vdd}})",
        "Vcmin cmin 0 {vdd/2}", "Rsp cmin inp 10k", "Rsn cmin inn 10k",
        "Xl vdd 0 inp inn out_p out_n a_hi a_lo b_hi b_lo vcm ib_op1 vbp vbn clear clear_n loop1",
        "Xl2 vdd 0 out_p out_n u2p u2n e_hi e_lo c_hi c_lo vcm ib_ota2 vdd 0 loop2",
        "Xq1 vdd 0 clk out_p out_n vcm ib_q1 q1_hi q1_lo quantizer",
        ".control", "set num_threads=1", "save v(out_p) v(out_n)",
        f"tran 0.5n {LOOP1_CLOCKS * TS:.10g} 0 5n",
        *samples(LOOP1_CLOCKS), ".endc", ".end",
    ]
    return runs.write_deck(folder / "run.sp", "loop1 pulse response", [CIRCUIT / "loop2.spice", CIRCUIT / "quantizer.spice"], lines)


LOOP2_PULSES = {"c": ((3.5, 4.5), (13.5, 14.5)), "e": ((23.5, 24.5), (33.5, 34.5)), "u": ((43.5, 44.5), (53.5, 54.5))}
LOOP2_CLOCKS = 62


def u1_pwl():
    (up_start, up_stop), (down_start, down_stop) = LOOP2_PULSES["u"]
    points = ["0 0"]
    for (start, stop), level in (((up_start, up_stop), U1_PULSE_V), ((down_start, down_stop), -U1_PULSE_V)):
        points += [f"{start * TS:.10g} 0", f"{start * TS + 1e-10:.10g} {level}",
                   f"{stop * TS:.10g} {level}", f"{stop * TS + 1e-10:.10g} 0"]
    return f"Vu1d u1d 0 PWL({' '.join(points)})"


def loop2_pulse_deck(folder):
    """Pulse response of loop2 to DAC2, DACe and U1, each one clock of each sign, with Q2 as load."""
    lines = [
        SETTINGS, *SUPPLY,
        "Vah a_hi 0 0", "Val a_lo 0 0",
        pulse_source("Vch", "c_hi", [LOOP2_PULSES["c"][0]]), pulse_source("Vcl", "c_lo", [LOOP2_PULSES["c"][1]]),
        pulse_source("Veh", "e_hi", [LOOP2_PULSES["e"][0]]), pulse_source("Vel", "e_lo", [LOOP2_PULSES["e"][1]]),
        u1_pwl(), "Vclk clk 0 0",
        "Vclear clear 0 PWL(0 {vdd} " + f"{2 * TS:.10g} {{vdd}} {2 * TS + 1e-9:.10g} 0)",
        "Vclearn clear_n 0 PWL(0 0 " + f"{2 * TS:.10g} 0 {2 * TS + 1e-9:.10g} {{vdd}})",
        # U1 around vcm through the output resistance of opamp1's stage, with its wire load
        "Bu1p u1p_s 0 v = v(vcm) + 0.5*v(u1d)", "Bu1n u1n_s 0 v = v(vcm) - 0.5*v(u1d)",
        "Ru1p u1p_s u1p 300", "Ru1n u1n_s u1n 300", "Cwu1p u1p 0 30f", "Cwu1n u1n 0 30f",
        "Xl2 vdd 0 u1p u1n out_p out_n e_hi e_lo c_hi c_lo vcm ib_ota2 clear clear_n loop2",
        "Xq2 vdd 0 clk out_p out_n vcm ib_q2 q2_hi q2_lo quantizer",
        ".control", "set num_threads=1", "save v(out_p) v(out_n)",
        f"tran 0.5n {LOOP2_CLOCKS * TS:.10g} 0 5n",
        *samples(LOOP2_CLOCKS), ".endc", ".end",
    ]
    return runs.write_deck(folder / "run.sp", "loop2 pulse response", [CIRCUIT / "loop2.spice", CIRCUIT / "quantizer.spice"], lines)


def bench_deck(folder, bench):
    """A bench deck of bench/, inlined behind the sign-off header and netlist."""
    title = Path(bench).read_text().split("\n", 1)[0]
    deck = runs.write_deck(folder / "run.sp", title, [bench], [])
    head, body = deck.read_text().split("\n", 1)
    deck.write_text(head + "\n" + body.replace(title + "\n", "* " + title + "\n", 1))
    return deck


# RESPONSES
def sampled(found, clocks):
    try:
        return np.array([np.nan] + [found[f"s{k}"] for k in range(1, clocks)])
    except KeyError as error:
        raise BlockError(f"sample {error} missing from the pulse response") from None


def pulse_pair(u, up, down, length=2):
    """Response to one clock of +1, from the pulses up and down (starts in clocks), drift removed.

    The samples are taken from the last sample before each pulse, so a drift that is
    linear in time cancels between the two.
    """
    start_up, start_down = int(math.floor(up)), int(math.floor(down))
    return np.array([((u[start_up + m] - u[start_up]) - (u[start_down + m] - u[start_down])) / 2
                     for m in range(1, length + 1)])


def loop1_coefficients(u):
    (a_up, _), (a_down, _) = LOOP1_PULSES["a"]
    (b_up, _), (b_down, _) = LOOP1_PULSES["b"]
    # A code of +1 takes charge off the side that U1 rises with, so U1 falls.
    ha, hb = -pulse_pair(u, a_up, a_down), -pulse_pair(u, b_up, b_down)
    k1 = (ha[1] + hb[1]) / 2
    if not k1 > 0:
        raise BlockError(f"loop1 answered a +1 pulse with {-k1:.4g} V, not a fall of U1")
    share = (ha[0] + hb[0]) / 2 / k1
    return {"k1_v": k1, "cell_ratio": hb[1] / ha[1], "delay_s": (0.5 - share) * TS}


def e1_response(ge, tau_d, k2, a2, leak, clocks):
    """U2 at the samples after one clock of U1 = 1 V from half a clock after a sample."""
    a = np.array([[-1 / tau_d, 0.0], [k2 * ge, -leak]])
    b = np.array([1 / tau_d, 0.0])

    def step(state, length, level):
        block = np.zeros((3, 3))
        block[:2, :2], block[:2, 2] = a, b
        full = expm(block * length)
        return full[:2, :2] @ state + full[:2, 2] * level

    state, out = np.zeros(2), []
    for m in range(1, clocks + 1):
        state = step(state, 0.5, 1.0 if m == 2 else 0.0)
        state = step(state, 0.5, 1.0 if m == 1 else 0.0)
        out.append(state[1] + a2 * ge * state[0])
    return np.array(out)


def loop2_coefficients(u, delay_s):
    (c_up, _), (c_down, _) = LOOP2_PULSES["c"]
    (e_up, _), (e_down, _) = LOOP2_PULSES["e"]
    (u_up, _), (u_down, _) = LOOP2_PULSES["u"]
    hc = -pulse_pair(u, c_up, c_down, 8)
    he = -pulse_pair(u, e_up, e_down, 2)
    hu = pulse_pair(u, u_up, u_down, 6) / U1_PULSE_V
    k2 = hc[1]
    if not k2 > 0:
        raise BlockError(f"loop2 answered a DAC2 pulse with {-k2:.4g} V at the second sample, not a fall of U2")
    ratio = hc[7] / hc[1]
    leak = 1 - ratio ** (1 / 6) if 0 < ratio <= 1 else 0.0
    a2 = hc[0] - (0.5 - delay_s / TS) * k2

    def residual(x):
        return e1_response(x[0], x[1], k2, a2, leak, len(hu)) - hu

    # The first-order delay leaves about 9% of the peak at tt: the proportional path builds
    # over about 120 ns and part of the DAC current returns through Re, which the model lacks.
    fit = least_squares(residual, [1 / 0.2, 0.5], bounds=([0.1, 0.02], [100.0, 5.0]))
    misfit = float(np.max(np.abs(fit.fun)) / np.max(np.abs(hu)))
    if not fit.success or misfit > E1_MISFIT:
        raise BlockError(f"the E1 path does not fit a first-order delay: residuals {fit.fun}")
    return {"k2_v": k2, "a2_v": a2, "loop2_leak": leak, "dace_gain": he[1] / k2,
            "e1_units_per_v": fit.x[0], "e1_delay_s": fit.x[1] * TS, "e1_misfit": misfit}


# MISMATCH ESTIMATES
def kit_mismatch():
    if not MISMATCH_LIB.is_file():
        raise BlockError(f"{MISMATCH_LIB}: missing, the mismatch estimate needs the kit's figures")
    text = MISMATCH_LIB.read_text()
    values = {}
    for name in ("nmos_delvto_mm", "nmos_factuo_mm", "pmos_delvto_mm", "pmos_factuo_mm"):
        match = re.search(rf"sg13g2_lv_{name}\s*=\s*([0-9.eE+-]+)", text)
        if not match:
            raise BlockError(f"{MISMATCH_LIB}: no {name}")
        values[name] = float(match[1])
    return values


def cell_mismatch_sigma(kit):
    """Sigma of cell B over cell A, from the kit's Pelgrom figures.

    A cell's unit is the mean of its NMOS and PMOS element, and each element is two
    devices in series, whose draws average.
    """
    spread = []
    for kind, (area, series) in DAC_ELEMENTS.items():
        vt = kit[f"{kind}_delvto_mm"] / math.sqrt(area) / math.sqrt(series)
        beta = kit[f"{kind}_factuo_mm"] / math.sqrt(area) / math.sqrt(series)
        spread.append(math.hypot(GM_OVER_ID * vt, beta))
    cell = math.hypot(*spread) / 2
    return math.sqrt(2) * cell


def comparator_offsets(kit, seed=COMPARATOR_SEED):
    """Fixed-seed offsets of the four comparators from the kit's figures for their four input devices."""
    sigma = kit["nmos_delvto_mm"] / math.sqrt(COMPARATOR_PAIR) * 2
    return np.random.default_rng(seed).normal(0.0, sigma, 4)


# MEASUREMENT
def run(decks, jobs):
    runs.run_all(decks, outputs=(), jobs=jobs)


def stb_loop1(folder):
    folder.mkdir(parents=True, exist_ok=True)
    environment = dict(os.environ, SIGNOFF_DIR=str(folder))
    result = subprocess.run([sys.executable, "-m", "smashadc.stb"], cwd=runs.ROOT, env=environment,
                            capture_output=True, text=True)
    (folder / "stb.out").write_text(result.stdout + result.stderr)
    if result.returncode:
        raise BlockError(f"stb_loop1 failed: {result.stderr.strip()}")
    found = {name: float(value) for name, value in FIGURE.findall(result.stdout)}
    if found.get("op_ok") != 1 or "ugf_diff_hz" not in found:
        raise BlockError(f"stb_loop1 gave no unity-gain frequency: {result.stdout.strip()}")
    return found["ugf_diff_hz"]


def measure(folder, jobs=3):
    """Model parameters from the block benches at this corner, run in folder."""
    folder = Path(folder)
    decks = {
        "loop1_dc": loop1_dc_deck(folder / "loop1_dc"),
        "loop1_pulse": loop1_pulse_deck(folder / "loop1_pulse"),
        "loop2_pulse": loop2_pulse_deck(folder / "loop2_pulse"),
        "noise": bench_deck(folder / "noise", BENCH / "noise.sp"),
        "dac_match": bench_deck(folder / "dac_match", BENCH / "dac_match.sp"),
    }
    run(decks.values(), jobs)
    ugf = stb_loop1(folder / "stb_loop1")
    logs = {name: deck.with_suffix(".log") for name, deck in decks.items()}

    dc_figures = figures(logs["loop1_dc"], ["vin_p2", "vin_m2", "vin_0", "th1", "th2", "h_dc", "h_10k"])
    noise = figures(logs["noise"], ["op_ok", "input_uvrms"])
    if noise["op_ok"] != 1:
        raise BlockError("the noise bench failed its operating-point check")
    match = figures(logs["dac_match"], ["charge_error_pct", "mismatch_pct"])
    one = sampled(figures(logs["loop1_pulse"]), LOOP1_CLOCKS)
    two = sampled(figures(logs["loop2_pulse"]), LOOP2_CLOCKS)

    loop1 = loop1_coefficients(one)
    loop2 = loop2_coefficients(two, loop1["delay_s"])
    kit = kit_mismatch()
    offsets = comparator_offsets(kit)
    span = dc_figures["vin_p2"] - dc_figures["vin_m2"]
    if not span > 0:
        raise BlockError(f"the input that balances code +2 lies below that of code -2 ({span:.4g} V)")
    print(f"e1_misfit_pct = {100 * loop2['e1_misfit']:.2f}")
    return {
        "corner": os.environ.get("SIGNOFF_CORNER", "unknown"),
        "source": "schematic block benches, loop1 as the sign-off netlist gives it",
        "clock_s": TS,
        "input_v_per_unit": span / 4,
        "input_offset_v": dc_figures["vin_0"],
        "k1_v": loop1["k1_v"],
        "cell_mismatch": (loop1["cell_ratio"] - 1) + 3 * cell_mismatch_sigma(kit),
        "opamp1_gain": dc_figures["h_dc"],
        "opamp1_ugf_hz": ugf,
        "loop1_rc_s": 1 / (2 * math.pi * 1e4 * dc_figures["h_10k"]),
        "q1_threshold_v": dc_figures["th1"],
        "q1_offset_hi_v": float(offsets[0]),
        "q1_offset_lo_v": float(offsets[1]),
        "dac_delay_s": loop1["delay_s"],
        "dac_pulse_error": match["charge_error_pct"] / 100,
        **{key: loop2[key] for key in ("e1_delay_s", "e1_units_per_v", "dace_gain", "k2_v", "a2_v", "loop2_leak")},
        "q2_threshold_v": dc_figures["th2"],
        "q2_offset_hi_v": float(offsets[2]),
        "q2_offset_lo_v": float(offsets[3]),
        "noise_uvrms": noise["input_uvrms"],
    }
