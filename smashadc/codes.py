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


def find_column(table, name):
    """The column of a node, saved as name or v(name) at any level of the hierarchy, or None."""
    for key, value in table.items():
        bare = key[2:-1] if key.startswith("v(") and key.endswith(")") else key
        if bare == name or bare.endswith("." + name):
            return value
    return None


def codes_from_table(table, vdd, path="the table"):
    """(D1, D2) arrays, one sample a clock, from the columns of a modulator bench."""
    missing = [name for name in BITS if find_column(table, name) is None]
    if missing:
        raise CodeFileError(f"{path}: no column for {', '.join(missing)}")
    d1 = tri_level(find_column(table, "d1_hi"), find_column(table, "d1_lo"), vdd)
    d2 = tri_level(find_column(table, "d2_hi"), find_column(table, "d2_lo"), vdd)
    return d1, d2


def read_codes(path, vdd):
    """(D1, D2) arrays, one sample a clock, from the wrdata file of a modulator bench."""
    return codes_from_table(read_table(path), vdd, path)


def check_moving(d1, d2, start):
    """Raise CodeFileError if D1 or D2 holds one value from sample start to the end.

    A co-simulation of the logic that failed to load leaves every code at zero.
    """
    for name, code in (("D1", d1), ("D2", d2)):
        after = np.asarray(code)[start:]
        if len(after) < 2:
            raise CodeFileError(f"{len(code)} samples, none to judge after sample {start}")
        if np.all(after == after[0]):
            raise CodeFileError(f"{name} holds {after[0]:+d} through all {len(after)} clocks after reset")
