"""Post-processing of the overload bench: clocks from the end of the overload until the loops are back in range."""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, runs

OVERLOAD_CYCLES = 100
AFTER_CYCLES = 200  # record after the overload, as in the deck
U1_RANGE = 0.6    # 3 steps of Q1, volts differential
U2_RANGE = 0.45   # 3 steps of Q2
STUCK_RUN = 16    # D2 held at one nonzero code this long is an overload


def stuck(d2):
    """Per sample, whether it ends a run of STUCK_RUN or more equal nonzero D2 codes."""
    flags, length = np.zeros(len(d2), bool), 0
    for index in range(len(d2)):
        length = length + 1 if index and d2[index] == d2[index - 1] and d2[index] != 0 else int(d2[index] != 0)
        flags[index] = length >= STUCK_RUN
    return flags


def recovery(u1, u2, d2, step):
    """Samples after step until U1, U2 and D2 stay normal to the end of the record, or None."""
    bad = (np.abs(u1) > U1_RANGE) | (np.abs(u2) > U2_RANGE) | stuck(d2)
    after = np.nonzero(bad[step:])[0]
    if bad[-1]:
        return None
    return int(after[-1] + 1) if len(after) else 0


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    step = runs.RESET_CYCLES + OVERLOAD_CYCLES + 1
    try:
        d1, d2 = runs.codes_after_reset(folder, vdd)
        table = codes.read_table(folder / "codes.txt")
        if "u1" not in table or "u2" not in table:
            raise codes.CodeFileError(f"{folder / 'codes.txt'}: no column for u1 or u2")
        if len(d2) < step + AFTER_CYCLES:
            raise codes.CodeFileError(f"{len(d2)} samples, the record needs {step + AFTER_CYCLES}")
        u1, u2 = table["u1"], table["u2"]
    except (runs.RunError, codes.CodeFileError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    overloaded = stuck(d2[:step]).any() or np.abs(u2[:step]).max() > U2_RANGE
    print(f"u1_overload_peak_v = {np.abs(u1[:step]).max():.4f}")
    print(f"u2_overload_peak_v = {np.abs(u2[:step]).max():.4f}")
    print(f"overload_seen = {int(overloaded)}")
    cycles = recovery(u1, u2, d2, step)
    if cycles is None:
        print("the loops did not recover within the record")
    else:
        print(f"recover_cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
