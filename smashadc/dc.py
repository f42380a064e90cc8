import numpy as np

SETTLE = 50
LENGTH = 400
FULL_SCALE = 1.6
POINTS = (-0.5, -0.25, 0.0, 0.25, 0.5)  # inputs as fractions of full scale


def triangular_mean(codes, settle=SETTLE, length=LENGTH):
    """Triangular-weighted mean of a code stream over length samples after settle."""
    codes = np.asarray(codes, dtype=float)
    if len(codes) < settle + length:
        raise ValueError(f"{len(codes)} samples, {settle + length} needed")
    weights = np.bartlett(length + 2)[1:-1]
    return float(np.sum(codes[settle:settle + length] * weights) / np.sum(weights))


def transfer(means):
    """Offset, nonlinearity and gain error, in percent of full scale, from {fraction: mean code}."""
    if sorted(means) != sorted(POINTS):
        raise ValueError(f"the DC points are {sorted(means)}, not {list(POINTS)}")
    low, high = means[-0.5], means[0.5]
    slope = (high - low) / 1.0
    line = {fraction: low + slope * (fraction + 0.5) for fraction in POINTS}
    errors = [means[fraction] - line[fraction] for fraction in (-0.25, 0.25)]
    return {
        "offset_pct_fs": 100 * means[0.0] / FULL_SCALE,
        "inl_pct_fs": 100 * max(abs(error) for error in errors) / FULL_SCALE,
        "gain_error_pct": 100 * (slope / FULL_SCALE - 1),
    }
