"""The dc_transfer command bench: weighted DC means of D1+D2 at five inputs, run side by side."""

import os
import sys
from pathlib import Path

from . import codes, dc, runs


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    cycles = runs.RESET_CYCLES + 1 + dc.SETTLE + dc.LENGTH
    decks = {fraction: runs.deck(f"SMASH modulator, DC input at {fraction:+.2f} of full scale", folder / f"point{index}",
                                 {"vin_dc": fraction * 0.5}, cycles)
             for index, fraction in enumerate(dc.POINTS)}
    try:
        runs.run_all(decks.values())
        means = {}
        for fraction, path in decks.items():
            d1, d2 = codes.read_codes(path.parent / "codes.txt", vdd)
            means[fraction] = dc.triangular_mean((d1 + d2)[runs.RESET_CYCLES + 1:])
    except (runs.RunError, codes.CodeFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for index, fraction in enumerate(dc.POINTS):
        print(f"mean_point{index} = {means[fraction]:.6f}")
    for name, value in dc.transfer(means).items():
        print(f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
