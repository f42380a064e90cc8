import math
from pathlib import Path

import numpy as np

BITS = ("d1_hi", "d1_lo", "d2_hi", "d2_lo")


class CodeFileError(ValueError):
    pass


def read_table(path):
    """Columns of an ngspice wrdata file written with wr_singlescale and wr_vecnames."""
    path = Path(path)
    if not path.is_file():
        raise CodeFileError(f"{path}: no such file")
    lines = [line.split() for line in path.read_text().splitlines() if line.strip()]
    if len(lines) < 2:
        raise CodeFileError(f"{path}: no data rows")
    names = [name.lower() for name in lines[0]]
    rows = []
    for number, words in enumerate(lines[1:], start=2):
        if len(words) != len(names):
            raise CodeFileError(f"{path}:{number}: {len(words)} columns, the header has {len(names)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise CodeFileError(f"{path}:{number}: not a number in {' '.join(words)!r}") from None
        if not all(map(math.isfinite, values)):
            raise CodeFileError(f"{path}:{number}: a value is not finite")
        rows.append(values)
    return {name: column for name, column in zip(names, np.array(rows).T)}


def tri_level(high, low, vdd):
    """Code +1, 0 or -1 from a thermometer pair sampled in volts."""
    high, low = np.asarray(high) > vdd / 2, np.asarray(low) > vdd / 2
    if np.any(high & low):
        raise CodeFileError("a code has both bits set")
    return high.astype(int) - low.astype(int)


def read_codes(path, vdd):
    """(D1, D2) arrays, one sample a clock, from the wrdata file of a modulator bench."""
    table = read_table(path)
    missing = [name for name in BITS if not any(key.endswith(name) or key.endswith(name + ")") for key in table)]
    if missing:
        raise CodeFileError(f"{path}: no column for {', '.join(missing)}")

    def column(name):
        return next(value for key, value in table.items() if key.endswith(name) or key.endswith(name + ")"))

    d1 = tri_level(column("d1_hi"), column("d1_lo"), vdd)
    d2 = tri_level(column("d2_hi"), column("d2_lo"), vdd)
    return d1, d2
