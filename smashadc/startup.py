"""Post-processing of the startup bench: settling of every bias and common-mode node to its intended level."""

import os
import re
import sys
from pathlib import Path

import numpy as np

from . import codes

BAND = 0.05         # settled within 5% of the intended level
PAIRS = {"u1_cm": ("xdut.u1p", "xdut.u1n"), "u2_cm": ("xdut.u2p", "xdut.u2n")}


def bare(key):
    return re.sub(r"^v\((.*)\)$", r"\1", key)


def column(table, name):
    for key, value in table.items():
        if bare(key) == name:
            return value
    raise codes.CodeFileError(f"no column for {name}")


def settle(time, wave, intended):
    """Last time the wave is outside the band around its intended level, and whether it ends inside."""
    outside = np.abs(wave - intended) > BAND * abs(intended)
    if outside[-1]:
        return None
    return float(time[np.nonzero(outside)[0][-1] + 1]) if outside.any() else 0.0


def measure(folder, vdd):
    operating = codes.read_table(folder / "operating.txt")
    ramp = codes.read_table(folder / "startup.txt")
    time = column(ramp, "time")
    intended = {bare(name): value[0] for name, value in operating.items() if name != "time"}
    waves = {name: column(ramp, name) for name in intended}
    for name, (plus, minus) in PAIRS.items():
        # Common-mode loops aim at vcm, which is vdd/2 by construction.
        intended[name] = vdd / 2
        waves[name] = (column(ramp, plus) + column(ramp, minus)) / 2
    return {name: (settle(time, waves[name], intended[name]), float(waves[name][-1]), intended[name]) for name in intended}


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    try:
        found = measure(folder, vdd)
    except codes.CodeFileError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    wrong = [name for name, (time, _, _) in found.items() if time is None]
    for name, (time, final, intended) in found.items():
        state = "wrong final level" if time is None else f"settled at {time * 1e6:.2f} us"
        print(f"node {name}: final {final:.4f} V, intended {intended:.4f} V, {state}")
    print(f"wrong_nodes = {len(wrong)}")
    if not wrong:
        print(f"settle_us = {max(time for time, _, _ in found.values()) * 1e6:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
