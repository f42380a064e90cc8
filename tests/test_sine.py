from pathlib import Path

import numpy as np
import pytest

from smashadc import runs, sine

CASES = Path(__file__).parent / "cases"
VDD = 1.2
LENGTH = runs.RESET_CYCLES + 1 + 60 + sine.RECORD


def modulate(amplitude=0.8 * 10 ** (-3 / 20)):
    """D1 and D2 of an ideal first-order tri-level loop with a second tri-level loop on its error."""
    n = np.arange(LENGTH)
    x = amplitude * np.sin(2 * np.pi * sine.TONE_BIN * n / sine.RECORD)
    x[:runs.RESET_CYCLES + 1] = 0
    state1 = state2 = 0.0
    d1, d2 = np.zeros(LENGTH, int), np.zeros(LENGTH, int)
    for k in range(runs.RESET_CYCLES + 1, LENGTH):
        d1[k] = int(np.clip(np.round(state1), -1, 1))
        d2[k] = int(np.clip(np.round(state2), -1, 1))
        error = state1 - d1[k]
        state1 += 2 * x[k] - d1[k] - d2[k]
        state2 += error - d2[k]
    return d1, d2


def write(path, d1, d2, a, b):
    columns = {"time": np.arange(LENGTH) * runs.TS}
    for name, code in (("d1", d1), ("d2", d2), ("xdut.a", a), ("xdut.b", b)):
        columns[f"v({name}_hi)"] = VDD * (code > 0)
        columns[f"v({name}_lo)"] = VDD * (code < 0)
    lines = [" ".join(columns)] + [" ".join(f"{value:.6e}" for value in row) for row in zip(*columns.values())]
    path.write_text("\n".join(lines) + "\n")


def run(tmp_path, d1, d2, a, b, log="run_clean.log"):
    write(tmp_path / "codes.txt", d1, d2, a, b)
    return sine.main([str(tmp_path / "codes.txt"), "--vdd", str(VDD), "--log", str(CASES / log)])


def test_sum_of_b_minus_a_reads_its_peak(tmp_path, capsys):
    d1, d2 = modulate()
    a, b = np.zeros(LENGTH, int), np.zeros(LENGTH, int)
    b[100:103] = 1  # three clocks of B - A = +1
    a[200:201] = 1  # back to +2
    assert run(tmp_path, d1, d2, a, b) == 0
    printed = capsys.readouterr().out
    assert "dem_sum_peak = 3" in printed
    assert "sqndr_d1_db" in printed


def test_a_negative_sum_counts_by_its_magnitude(tmp_path, capsys):
    d1, d2 = modulate()
    a, b = np.zeros(LENGTH, int), np.zeros(LENGTH, int)
    a[100:102] = 1
    assert run(tmp_path, d1, d2, a, b) == 0
    assert "dem_sum_peak = 2" in capsys.readouterr().out


def test_second_loop_raises_the_sndr_over_d1_alone(tmp_path):
    d1, d2 = modulate()
    write(tmp_path / "codes.txt", d1, d2, d1, d2)
    _, _, figures = sine.measure(tmp_path / "codes.txt", VDD, CASES / "run_clean.log")
    assert figures["sndr_db"] > figures["sqndr_d1_db"] + 10


def test_codes_that_never_move_fail(tmp_path, capsys):
    d1, _ = modulate()
    zero = np.zeros(LENGTH, int)
    assert run(tmp_path, d1, zero, d1, zero) == 1
    assert "D2 holds" in capsys.readouterr().err


def test_a_log_with_a_cosim_warning_fails(tmp_path):
    d1, d2 = modulate()
    assert run(tmp_path, d1, d2, d1, d2, log="run_cosim_ports.log") == 1


def test_a_missing_cell_code_fails(tmp_path):
    d1, d2 = modulate()
    write(tmp_path / "codes.txt", d1, d2, d1, d2)
    text = (tmp_path / "codes.txt").read_text().replace("v(xdut.b_lo)", "v(xdut.other)")
    (tmp_path / "codes.txt").write_text(text)
    with pytest.raises(Exception, match="cell codes"):
        sine.measure(tmp_path / "codes.txt", VDD, CASES / "run_clean.log")
