"""Plots the DC transfer error of dc_transfer runs, a folder for each corner, and the model's difference where the run gave one."""

import argparse
import math
import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))

from smashadc import dc  # noqa: E402

MEAN = re.compile(r"(model_)?mean_point(\d+) = (\S+)")


class LogError(ValueError):
    pass


def read_log(path):
    """Transistor and model means of one run as {fraction: code}; the model's is empty if it did not run."""
    path = Path(path)
    if not path.is_file():
        raise LogError(f"{path}: no such file")
    means = {"": {}, "model_": {}}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        text = line.strip()
        if text.startswith("error:"):
            raise LogError(f"{path}:{number}: the run reported {text!r}")
        if "mean_point" not in text:
            continue
        match = MEAN.fullmatch(text)
        if not match:
            raise LogError(f"{path}:{number}: cannot read {text!r}")
        prefix, index = match.group(1) or "", int(match.group(2))
        try:
            value = float(match.group(3))
        except ValueError:
            value = math.nan
        if not math.isfinite(value):
            raise LogError(f"{path}:{number}: {match.group(3)!r} is not a finite number")
        if index >= len(dc.POINTS):
            raise LogError(f"{path}:{number}: there is no DC point {index}")
        fraction = dc.POINTS[index]
        if fraction in means[prefix]:
            raise LogError(f"{path}:{number}: {prefix}mean_point{index} is given twice")
        means[prefix][fraction] = value

    transistors, model = means[""], means["model_"]
    missing = [f"mean_point{index}" for index, fraction in enumerate(dc.POINTS) if fraction not in transistors]
    if model:
        missing += [f"model_mean_point{index}" for index, fraction in enumerate(dc.POINTS) if fraction not in model]
    if missing:
        raise LogError(f"{path}: no line for {', '.join(missing)}")
    return transistors, model


def line_error(means):
    """Error from the straight line through the end points, in percent of full scale."""
    low, high = means[dc.POINTS[0]], means[dc.POINTS[-1]]
    span = dc.POINTS[-1] - dc.POINTS[0]
    return [100 * (means[fraction] - low - (high - low) * (fraction - dc.POINTS[0]) / span) / dc.FULL_SCALE
            for fraction in dc.POINTS]


def model_difference(transistors, model):
    return [100 * (model[fraction] - transistors[fraction]) / dc.FULL_SCALE for fraction in dc.POINTS]


def plot(runs, path):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    with_model = any(model for _, _, model in runs)
    figure, panels = plt.subplots(1, 2 if with_model else 1, figsize=(6.4, 3.6), dpi=100, squeeze=False)
    panels = panels[0]
    for number, (corner, transistors, model) in enumerate(runs):
        colour = f"C{number}"
        gain = dc.transfer(transistors)["gain_error_pct"]
        panels[0].plot(dc.POINTS, line_error(transistors), marker="o", markersize=3, linewidth=0.8, color=colour,
                       label=f"{corner}, gain {gain:+.2f} %")
        if model:
            panels[1].plot(dc.POINTS, model_difference(transistors, model), marker="o", markersize=3,
                           linewidth=0.8, color=colour, label=corner)

    panels[0].set_title("Transistors, error from end-point line", fontsize=9)
    panels[0].set_ylabel("% of full scale")
    if with_model:
        panels[1].set_title("Model minus transistors", fontsize=9)
    for axes in panels:
        axes.axhline(0, color="grey", linewidth=0.6)
        axes.set_xlabel("input (fraction of 0.5 V full scale)", fontsize=8)
        axes.set_xticks(dc.POINTS)
        axes.tick_params(labelsize=8)
        axes.legend(fontsize=7)
        axes.grid(True, linewidth=0.3)
    figure.suptitle("DC transfer of D1+D2, weighted means", fontsize=10)
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("folders", nargs="+", metavar="RUN_FOLDER",
                        help="folder of one dc_transfer run, holding command.log, named after its corner")
    parser.add_argument("png")
    args = parser.parse_args(argv)
    try:
        runs = [(Path(folder).name, *read_log(Path(folder) / "command.log")) for folder in args.folders]
    except LogError as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for corner, transistors, model in runs:
        worst = max(abs(error) for error in line_error(transistors))
        summary = f"{corner}: largest error from the end-point line {worst:.4f} % FS"
        if model:
            summary += f", model off by up to {max(abs(error) for error in model_difference(transistors, model)):.4f} % FS"
        print(summary)
    plot(runs, args.png)
    return 0


if __name__ == "__main__":
    sys.exit(main())
