"""The dc_transfer command bench: weighted DC means of D1+D2 at five inputs, one one-thread run each."""

import argparse
import os
import sys
from pathlib import Path

from . import blocks, codes, dc, model, runs

FULL_SCALE_V = 0.5  # differential input at full scale

# RESPONSE CHECK
# At zero input the codes can stay at zero through the whole record, as they do when
# the logic fails to load. A pulse of three quarters of full scale after the record must
# move them, and leaves the weighted mean alone. Its code of 1.2 is more than D1 alone
# can carry, so D2 must move too; at half full scale D2 stayed at zero through the pulse
# at slow_cold. 18.75 uA into 10 kOhm is 0.1875 V on each leg.
CHECK_CYCLES = 12
CHECK_CURRENT = 18.75e-6


def check_pulse(start):
    """Bench lines of the response-check pulse, from clock start."""
    return [f"Icheck inn inp PULSE(0 {CHECK_CURRENT:g} {start * runs.TS:.8g} 1n 1n {CHECK_CYCLES * runs.TS:.8g} 1)"]


def model_agreement(means, parameters):
    """The model's weighted means at the same points, and the largest difference in percent of full scale."""
    predicted = model.dc_means(parameters, sorted(means))
    error = max(abs(predicted[fraction] - mean) for fraction, mean in means.items())
    return predicted, 100 * error / dc.FULL_SCALE


def model_part(folder, means):
    """Model means with this corner's block parameters; an error message in place of them if that fails."""
    try:
        parameters = model.write_parameters(blocks.measure(folder / "model", jobs=1), folder / "model_parameters.json")
        return model_agreement(means, parameters)
    except (blocks.BlockError, runs.RunError, model.ParameterError) as error:
        return str(error)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--points", type=float, nargs="+", default=list(dc.POINTS),
                        help="inputs to run, as fractions of full scale (the transfer figures need all five)")
    parser.add_argument("--jobs", type=int, default=len(dc.POINTS),
                        help="runs at a time; the default runs all the points side by side")
    args = parser.parse_args(argv)
    unknown = [fraction for fraction in args.points if fraction not in dc.POINTS]
    if unknown:
        parser.error(f"{unknown} are not among the DC points {list(dc.POINTS)}")

    folder, vdd = Path(os.environ["SIGNOFF_DIR"]), float(os.environ["SIGNOFF_VDD"])
    record = runs.RESET_CYCLES + 1 + dc.SETTLE + dc.LENGTH
    decks = {fraction: runs.deck(f"SMASH modulator, DC input at {fraction:+.2f} of full scale",
                                 folder / f"point{dc.POINTS.index(fraction)}", {"vin_dc": fraction * FULL_SCALE_V},
                                 record + CHECK_CYCLES, check_pulse(record))
             for fraction in args.points}
    try:
        runs.run_all(decks.values(), jobs=args.jobs)
        means = {}
        for fraction, path in decks.items():
            d1, d2 = runs.codes_after_reset(path.parent, vdd)
            means[fraction] = dc.triangular_mean((d1 + d2)[runs.RESET_CYCLES + 1:])
    except (runs.RunError, codes.CodeFileError, ValueError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1

    for fraction, mean in means.items():
        print(f"mean_point{dc.POINTS.index(fraction)} = {mean:.6f}")
    if sorted(means) != sorted(dc.POINTS):
        if 0.0 in means:
            print(f"offset_pct_fs = {100 * means[0.0] / dc.FULL_SCALE:.4f}")
        print("the nonlinearity and gain error need all five points", file=sys.stderr)
        return 0
    for name, value in dc.transfer(means).items():
        print(f"{name} = {value:.4f}")

    # MODEL AGREEMENT
    result = model_part(folder, means)
    if isinstance(result, str):
        print(f"error: the model gave no DC means: {result}", file=sys.stderr)
        return 1
    predicted, error = result
    for fraction, mean in predicted.items():
        print(f"model_mean_point{dc.POINTS.index(fraction)} = {mean:.6f}")
    print(f"model_error_pct_fs = {error:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
