"""The sine record as side-by-side segments: each restarts the modulator and settles before its share."""

import os
import sys
from pathlib import Path

import numpy as np

from . import codes, runs, sine, spectrum

SEGMENTS = 8
SETTLE = 20  # cycles after reset before a segment's share of the record


def plan(segments=SEGMENTS):
    """(phase in degrees, samples) of each segment, so the shares join into one coherent record."""
    share = sine.RECORD // segments
    if share * segments != sine.RECORD:
        raise ValueError(f"{segments} segments do not divide a record of {sine.RECORD}")
    start = runs.RESET_CYCLES + 1 + SETTLE
    cycles_per_tone = sine.RECORD / sine.TONE_BIN
    return [((360.0 * (index * share - start) / cycles_per_tone) % 360.0, share) for index in range(segments)], start


def main():
    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    segments, start = plan()
    fin = sine.TONE_BIN / (sine.RECORD * runs.TS)
    decks = [runs.deck(f"SMASH modulator, sine segment {index}", folder / f"segment{index}",
                       {"vin_amp": 0.5 * 10 ** (-3 / 20), "fin": f"{fin:.6f}", "phase_deg": f"{phase:.6f}"}, start + share)
             for index, (phase, share) in enumerate(segments)]
    try:
        runs.run_all(decks)
        parts = []
        for path, (_, share) in zip(decks, segments):
            d1, d2 = codes.read_codes(path.parent / "codes.txt", vdd)
            parts.append((d1 + d2)[start:start + share])
        total = np.concatenate(parts)
        if len(total) != sine.RECORD:
            raise ValueError(f"the segments gave {len(total)} samples")
        figures = spectrum.analyse(total, sine.TONE_BIN, sine.BAND_BINS)
    except (runs.RunError, codes.CodeFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    np.savetxt(folder / "total.txt", total, fmt="%d")
    print(f"segments = {len(segments)}")
    for name in ("sndr_db", "sfdr_dbc", "signal_dbfs", "hd2_dbc", "hd3_dbc"):
        print(f"{'sqndr_db' if name == 'sndr_db' else name} = {figures[name]:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
