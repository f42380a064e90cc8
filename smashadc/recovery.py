"""Post-processing of the reset_recovery bench: clocks after the release of rst_n until the codes track the input."""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, overload, runs

# TRACKING
# The codes track the input from clock n when every 16-clock running mean of D1+D2 that
# starts at n or later lies within the tolerance of the settled mean, and U1 and U2 stay
# in range from n on. The settled mean is the mean of the last 64 clocks of the record,
# and n must come before them. The tolerance is the spread of the running means that
# start in those 64 clocks, but at least 0.1. Near full scale a settled limit cycle
# spreads them by 0.11 (fast_hot), so a fixed 0.1 could never be met there.
# A spread beyond 3 codes in a window means codes that still move, and gives no figure.
WINDOW = 16
TOLERANCE = 0.1         # codes, 6.25% of full scale
SPREAD_LIMIT = 0.1875   # codes, 3 codes in a window
SETTLED = 64
RECORD = 128            # clocks after the release of rst_n


def running_means(total, window=WINDOW):
    """Mean of each run of window samples, indexed by its first sample."""
    total = np.asarray(total, dtype=float)
    if len(total) < window:
        raise ValueError(f"{len(total)} samples, shorter than a window of {window}")
    return np.convolve(total, np.ones(window) / window, "valid")


def recovery(total, u1, u2, window=WINDOW, tolerance=TOLERANCE, settled=SETTLED, limit=SPREAD_LIMIT):
    """(clocks until tracking or None, settled mean, largest window error in the settled stretch).

    The arrays start at the first code after the release of rst_n.
    """
    total, u1, u2 = (np.asarray(value, dtype=float) for value in (total, u1, u2))
    if not len(total) == len(u1) == len(u2):
        raise ValueError(f"codes, U1 and U2 have {len(total)}, {len(u1)} and {len(u2)} samples")
    if len(total) < settled + window:
        raise ValueError(f"{len(total)} samples, {settled + window} needed")
    reference = float(np.mean(total[-settled:]))
    error = np.abs(running_means(total, window) - reference)
    spread = float(error[len(total) - settled:].max())
    if spread > limit:
        return None, reference, spread

    # A clock is bad if the window from it misses, or U1 or U2 is out of range there.
    # The margin lets a window exactly as far off as the worst settled one pass despite rounding.
    reach = max(tolerance, spread) + 1e-9
    bad = np.abs(u1) > overload.U1_RANGE
    bad |= np.abs(u2) > overload.U2_RANGE
    bad[:len(error)] |= error > reach
    late = np.nonzero(bad)[0]
    start = int(late[-1] + 1) if len(late) else 0
    return (start if start <= len(total) - settled else None), reference, spread


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    first = runs.RESET_CYCLES + 1
    try:
        d1, d2 = runs.codes_after_reset(folder, vdd)
        table = codes.read_table(folder / "codes.txt")
        if "u1" not in table or "u2" not in table:
            raise codes.CodeFileError(f"{folder / 'codes.txt'}: no column for u1 or u2")
        if len(d1) < first + RECORD:
            raise codes.CodeFileError(f"{len(d1)} samples, the record needs {first + RECORD}")
        window = slice(first, first + RECORD)
        cycles, reference, spread = recovery((d1 + d2)[window], table["u1"][window], table["u2"][window])
    except (runs.RunError, codes.CodeFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"u1_reset_peak_v = {np.abs(table['u1'][:first]).max():.4f}")
    print(f"u2_reset_peak_v = {np.abs(table['u2'][:first]).max():.4f}")
    print(f"settled_mean = {reference:.4f}")
    print(f"settled_spread = {spread:.4f}")
    print(f"tolerance = {max(TOLERANCE, spread):.4f}")
    if spread > SPREAD_LIMIT:
        print(f"the settled running means spread by {spread:.4f}, more than {SPREAD_LIMIT}, so the codes never settled")
    elif cycles is None:
        print(f"the codes did not track within {RECORD - SETTLED} clocks of the release")
    else:
        print(f"recover_cycles = {cycles}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
