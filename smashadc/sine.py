"""Post-processing of the sine bench: SNDR of D1+D2 in 8 kHz from the sampled codes."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import codes, spectrum

RECORD = 2560  # 800 Hz bins, so the 8 kHz band is bins 0 to 10
TONE_BIN = 3   # 2.4 kHz: HD2 on bin 6 and HD3 on bin 9, clear of the tone's main lobe
BAND_BINS = 10


def measure(path, vdd):
    d1, d2 = codes.read_codes(path, vdd)
    if len(d1) < RECORD:
        raise codes.CodeFileError(f"{path}: {len(d1)} samples, the record needs {RECORD}")
    total = (d1 + d2)[-RECORD:]
    return total, spectrum.analyse(total, TONE_BIN, BAND_BINS)


def read_sum(path):
    try:
        total = np.loadtxt(path, dtype=float, ndmin=1)
    except (OSError, ValueError) as error:
        raise codes.CodeFileError(f"{path}: {error}") from None
    if len(total) != RECORD or not np.all(np.isin(total, (-2, -1, 0, 1, 2))):
        raise codes.CodeFileError(f"{path}: not {RECORD} codes from -2 to 2")
    return total


def plot(total, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    power = spectrum.windowed_power(total)
    frequency = np.arange(len(power)) * 2.048e6 / RECORD
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.7)
    axes.axvline(8e3, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin, Hann)")
    axes.set_title(f"D1+D2, -3 dBFS at 2.4 kHz: SNDR {figures['sndr_db']:.1f} dB in 8 kHz")
    axes.set_ylim(-160, 5)
    axes.grid(True, linewidth=0.3)
    figure.tight_layout()
    figure.savefig(path)


def corner_vdd(name):
    limits = tomllib.loads((Path(__file__).resolve().parent.parent / "signoff" / "smash.limits.toml").read_text())
    return next(corner["vdd"] for corner in limits["corner"] if corner["name"] == name)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("codes", nargs="?", help="wrdata file of the codes (default: $SIGNOFF_DIR/codes.txt)")
    parser.add_argument("--vdd", type=float, default=None)
    parser.add_argument("--corner", help="take vdd from this corner of the locked limits")
    parser.add_argument("--plot", help="write the spectrum to this PNG")
    parser.add_argument("--sum", action="store_true", help="the file holds D1+D2, one code a line (the sine_split bench)")
    args = parser.parse_args(argv)
    path = Path(args.codes or Path(os.environ.get("SIGNOFF_DIR", ".")) / "codes.txt")
    vdd = args.vdd if args.vdd is not None else corner_vdd(args.corner) if args.corner else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        if args.sum:
            total = read_sum(path)
            figures = spectrum.analyse(total, TONE_BIN, BAND_BINS)
        else:
            total, figures = measure(path, vdd)
    except (codes.CodeFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sfdr_dbc", "signal_dbfs", "hd2_dbc", "hd3_dbc"):
        print(f"{'sqndr_db' if name == 'sndr_db' else name} = {figures[name]:.3f}")
    if args.plot:
        plot(total, figures, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
