"""Post-processing of the sine bench: SNDR of D1+D2 and of D1 alone in 8 kHz, and dem's running sum."""

import argparse
import os
import sys
import tomllib
from pathlib import Path

import numpy as np

from . import codes, runs, spectrum

RECORD = 2560  # 800 Hz bins, so the 8 kHz band is bins 0 to 10
TONE_BIN = 3   # 2.4 kHz: HD2 on bin 6 and HD3 on bin 9, clear of the tone's main lobe
BAND_BINS = 10
CELLS = ("a_hi", "a_lo", "b_hi", "b_lo")


def cell_sum_peak(table, vdd):
    """Largest magnitude of the running sum of (B - A) over the cell codes that dem drives."""
    missing = [name for name in CELLS if codes.find_column(table, name) is None]
    if missing:
        raise codes.CodeFileError(f"no column for the cell codes {', '.join(missing)}")
    a = codes.tri_level(codes.find_column(table, "a_hi"), codes.find_column(table, "a_lo"), vdd)
    b = codes.tri_level(codes.find_column(table, "b_hi"), codes.find_column(table, "b_lo"), vdd)
    return int(np.max(np.abs(np.cumsum(b - a))))


def measure(path, vdd, log):
    runs.check_log(log)
    table = codes.read_table(path)
    d1, d2 = codes.codes_from_table(table, vdd, path)
    codes.check_moving(d1, d2, runs.RESET_CYCLES + 1)
    if len(d1) < RECORD:
        raise codes.CodeFileError(f"{path}: {len(d1)} samples, the record needs {RECORD}")
    total, first = (d1 + d2)[-RECORD:], d1[-RECORD:]
    figures = spectrum.analyse(total, TONE_BIN, BAND_BINS)
    figures["sqndr_d1_db"] = spectrum.analyse(first, TONE_BIN, BAND_BINS)["sndr_db"]
    figures["dem_sum_peak"] = cell_sum_peak(table, vdd)
    return total, first, figures


def plot(total, first, figures, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.arange(RECORD // 2 + 1) * 2.048e6 / RECORD
    figure, axes = plt.subplots(figsize=(6.4, 3.6), dpi=100)
    for record, label, width in ((first, f"D1 alone, SNDR {figures['sqndr_d1_db']:.1f} dB", 0.6),
                                 (total, f"D1+D2, SNDR {figures['sndr_db']:.1f} dB", 0.8)):
        power = spectrum.windowed_power(record)
        axes.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=width, label=label)
    axes.axvline(8e3, color="grey", linestyle="--", linewidth=0.7)
    axes.set_xlabel("frequency (Hz)")
    axes.set_ylabel("power (dBFS per bin, Hann)")
    axes.set_title("-3 dBFS at 2.4 kHz, SNDR in 8 kHz")
    axes.set_ylim(-160, 5)
    axes.legend(loc="lower right", fontsize=8)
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
    parser.add_argument("--log", help="ngspice log of the run (default: run.log beside the codes)")
    parser.add_argument("--plot", help="write the spectra of D1+D2 and D1 to this PNG")
    args = parser.parse_args(argv)
    path = Path(args.codes or Path(os.environ.get("SIGNOFF_DIR", ".")) / "codes.txt")
    vdd = args.vdd if args.vdd is not None else corner_vdd(args.corner) if args.corner else float(os.environ.get("SIGNOFF_VDD", "nan"))
    try:
        total, first, figures = measure(path, vdd, Path(args.log) if args.log else path.parent / "run.log")
    except (runs.RunError, codes.CodeFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name in ("sndr_db", "sqndr_d1_db", "sfdr_dbc", "signal_dbfs", "hd2_dbc", "hd3_dbc"):
        print(f"{'sqndr_db' if name == 'sndr_db' else name} = {figures[name]:.3f}")
    print(f"dem_sum_peak = {figures['dem_sum_peak']}")
    if args.plot:
        plot(total, first, figures, args.plot)
    return 0


if __name__ == "__main__":
    sys.exit(main())
