"""The startup command benches: bias and common-mode nodes through a supply ramp, with the clock running or held."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

from . import codes, runs

BAND = 0.05      # settled within 5% of the final value, and ending within 5% of the intended one
RAMP_END = 30e-6
LEVELS = ("vcm", "xdut.ib_op1", "xdut.ib_ota2", "xdut.ib_q1", "xdut.ib_q2", "xdut.vbp_dac", "xdut.vbn_dac")
PAIRS = {"u1_cm": ("xdut.u1p", "xdut.u1n"), "u2_cm": ("xdut.u2p", "xdut.u2n")}
BITS = ("d1_hi", "d1_lo", "d2_hi", "d2_lo")
NMOS_GATES = ("xdut.ib_op1", "xdut.ib_ota2", "xdut.ib_q1", "xdut.ib_q2", "xdut.vbn_dac")
PMOS_GATES = ("xdut.vbp_dac",)
DEAD = 0.15  # V from the rail, well below any threshold
BENCH = runs.ROOT / "bench" / "startup.sp"


def bare(key):
    return re.sub(r"^v\((.*)\)$", r"\1", key)


def column(table, name):
    for key, value in table.items():
        if bare(key) == name:
            return value
    raise codes.CodeFileError(f"no column for {name}")


def clock_means(time, wave, period=runs.TS):
    """Time-weighted mean of the wave over each whole clock period of the record."""
    time, wave = np.asarray(time, dtype=float), np.asarray(wave, dtype=float)
    count = int(np.floor(time[-1] / period + 1e-9))
    if count < 2 or np.any(np.diff(time) <= 0):
        raise codes.CodeFileError("the record holds fewer than two clock periods or its time does not rise")
    edges = np.arange(count + 1) * period
    grid = np.union1d(time, edges)
    values = np.interp(grid, time, wave)
    area = np.concatenate([[0.0], np.cumsum(np.diff(grid) * (values[1:] + values[:-1]) / 2)])
    at_edges = np.interp(edges, grid, area)
    return np.diff(at_edges) / period


def settle(means, final, period=runs.TS):
    """Time from the start of the ramp until every later clock mean lies within BAND of final."""
    outside = np.nonzero(np.abs(np.asarray(means) - final) > BAND * abs(final))[0]
    return float((outside[-1] + 1) * period) if len(outside) else 0.0


def measure(folder, vdd):
    """{node: (settle time, final level, intended level)} from the op and ramp runs in folder."""
    operating = codes.read_table(folder / "op" / "operating.txt")
    ramp = codes.read_table(folder / "ramp" / "startup.txt")
    time = column(ramp, "time")
    if time[-1] < RAMP_END * (1 - 1e-6):
        raise codes.CodeFileError(f"the ramp ends at {time[-1] * 1e6:.2f} us, short of {RAMP_END * 1e6:.0f} us")
    intended = {name: float(column(operating, name)[0]) for name in LEVELS}
    waves = {name: column(ramp, name) for name in LEVELS}
    for name, (plus, minus) in PAIRS.items():
        # Common-mode loops aim at vcm, which is vdd/2 by construction.
        intended[name] = vdd / 2
        waves[name] = (column(ramp, plus) + column(ramp, minus)) / 2
    found = {}
    for name, wave in waves.items():
        means = clock_means(time, wave)
        found[name] = (settle(means, means[-1]), float(means[-1]), intended[name])
    return found


def codes_per_clock(table, vdd):
    """(D1, D2) sampled at each clock instant k*ts of the ramp's record."""
    time = column(table, "time")
    instants = np.arange(int(time[-1] / runs.TS) + 1) * runs.TS
    sampled = {name: np.interp(instants, time, column(table, name)) for name in BITS}
    return (codes.tri_level(sampled["d1_hi"], sampled["d1_lo"], vdd),
            codes.tri_level(sampled["d2_hi"], sampled["d2_lo"], vdd))


def check_operating(folder, vdd):
    """Raise RunError if the operating point sits in the state with no bias current.

    A transient operating point can converge there after gmin and source stepping fail,
    and every level would then be measured against a dead bias.
    """
    operating = codes.read_table(folder / "op" / "operating.txt")
    levels = {name: float(column(operating, name)[0]) for name in LEVELS}
    dead = [name for name in NMOS_GATES if levels[name] < DEAD]
    dead += [name for name in PMOS_GATES if vdd - levels[name] < DEAD]
    if dead:
        raise runs.RunError(f"the operating point has no bias current at {', '.join(dead)}")


def decks(folder, clock_on=True, shunt=False):
    """The operating-point and ramp decks, each run alone because the logic loads once a run.

    shunt puts 1 Tohm from every node to ground in the operating point only.
    """
    names = " ".join(LEVELS)
    pairs = " ".join(node for pair in PAIRS.values() for node in pair)
    operating = runs.write_deck(folder / "op" / "run.sp", "SMASH modulator, operating point of the start-up rig", [BENCH], [
        *([".option rshunt=1e12"] if shunt else []),
        ".control",
        f"save {names}",
        "op",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder / 'op' / 'operating.txt'} {names}",
        ".endc",
        ".end",
    ])
    ramp = runs.write_deck(folder / "ramp" / "run.sp", "SMASH modulator, supply ramp", [BENCH], [
        f".param clock_on={int(clock_on)}",
        ".control",
        f"save {names} {pairs} {' '.join(BITS)}",
        f"tran 20n {RAMP_END:.6g} 0 20n uic",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder / 'ramp' / 'startup.txt'} {names} {pairs}",
        f"wrdata {folder / 'ramp' / 'codes.txt'} {' '.join(BITS)}",
        ".endc",
        ".end",
    ])
    return {operating: ("operating.txt",), ramp: ("startup.txt", "codes.txt")}


def main(argv=()):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--clock", choices=("running", "held"), default="running",
                        help="held keeps the clock and rst_n low through the ramp")
    args = parser.parse_args(argv)
    clock_on = args.clock == "running"
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    try:
        planned = decks(folder, clock_on)
        try:
            runs.run_all(planned, planned)
            check_operating(folder, vdd)
        except runs.RunError:
            # The operating point of the whole modulator fails to converge at some corners
            # under both gmin methods and source stepping, and which corner moves with small
            # changes of the circuit, or lands with the bias off. A 1 Tohm shunt on every node
            # lands it there and moves the levels by less than 0.1 mV. The ramp deck is the
            # same, so a failed ramp fails again.
            planned = decks(folder, clock_on, shunt=True)
            runs.run_all(planned, planned)
            check_operating(folder, vdd)
        found = measure(folder, vdd)
        d1, d2 = codes_per_clock(codes.read_table(folder / "ramp" / "codes.txt"), vdd)
    except (runs.RunError, codes.CodeFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wrong = [name for name, (_, final, intended) in found.items() if abs(final - intended) > BAND * abs(intended)]

    # Codes that never move void a clocked run, unless a node at a wrong level explains them.
    try:
        frozen = None
        if clock_on:
            codes.check_moving(d1, d2, runs.RESET_CYCLES + 1)
    except codes.CodeFileError as error:
        frozen = error
    if frozen and not wrong:
        print(f"error: {frozen}", file=sys.stderr)
        return 1

    for name, (time, final, intended) in found.items():
        state = "wrong final level" if name in wrong else f"settled at {time * 1e6:.2f} us"
        print(f"node {name}: final {final:.4f} V, intended {intended:.4f} V, {state}")
    if frozen:
        print(f"the modulator did not run: {frozen}")
    print(f"wrong_nodes = {len(wrong)}")
    if not wrong:
        print(f"settle_us = {max(time for time, _, _ in found.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
