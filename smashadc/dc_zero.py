"""Post-processing of the dc_zero bench: offset at zero input from the weighted mean of D1+D2."""

import os
import sys
from pathlib import Path

from . import codes, dc, runs


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    try:
        d1, d2 = runs.codes_after_reset(folder, vdd)
        mean = dc.triangular_mean((d1 + d2)[runs.RESET_CYCLES + 1:])
    except (runs.RunError, codes.CodeFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    print(f"mean_code = {mean:.6f}")
    print(f"offset_pct_fs = {100 * mean / dc.FULL_SCALE:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
