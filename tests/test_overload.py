from pathlib import Path

import numpy as np
import pytest

from smashadc import overload, runs


def test_stuck_runs_are_flagged_from_their_sixteenth_code():
    d2 = np.array([0] * 5 + [1] * 20 + [0, -1, 1])
    flags = overload.stuck(d2)
    assert not flags[:20].any()
    assert flags[20:25].all()
    assert not flags[25:].any()


def test_zero_runs_are_not_stuck():
    assert not overload.stuck(np.zeros(40, int)).any()


def test_recovery_counts_from_the_step():
    u1, u2, d2 = np.zeros(200), np.zeros(200), np.zeros(200, int)
    u2[100:112] = 0.6
    assert overload.recovery(u1, u2, d2, 100) == 12
    u1[100:130] = -0.7
    assert overload.recovery(u1, u2, d2, 100) == 30


def test_no_recovery_is_none():
    u1, u2, d2 = np.zeros(200), np.zeros(200), np.zeros(200, int)
    u2[150:] = -0.5
    assert overload.recovery(u1, u2, d2, 100) is None


def test_clean_record_recovers_at_once():
    assert overload.recovery(np.zeros(50), np.zeros(50), np.zeros(50, int), 10) == 0


def test_recovery_takes_either_sign():
    u1, u2, d2 = np.zeros(200), np.zeros(200), np.zeros(200, int)
    u2[100:109] = -0.5
    assert overload.recovery(u1, u2, d2, 100) == 9
    d2[90:120] = -1
    assert overload.recovery(u1, u2, d2, 100) == 20


# THE POST SCRIPT ON WHOLE FILES
CASES = Path(__file__).parent / "cases"
STEP = runs.RESET_CYCLES + overload.OVERLOAD_CYCLES + 1


def write_run(folder, length=STEP + overload.AFTER_CYCLES, recover=7, log="run_clean.log", columns="u1 u2"):
    """Codes held through reset, D2 stuck at +1 and U2 railed in the overload, normal codes after recover clocks."""
    lines = [f"time v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) {columns}"]
    for index in range(length):
        if index <= runs.RESET_CYCLES:
            d1, d2, u1, u2 = 0, 0, 0.0, 0.0
        elif index < STEP + recover:
            d1, d2, u1, u2 = index % 2, 1, 0.3, 0.9
        else:
            d1, d2, u1, u2 = index % 2, (index - STEP - recover) % 2, 0.1, -0.1
        bits = [1.2 * (d1 > 0), 0.0, 1.2 * (d2 > 0), 0.0]
        lines.append(" ".join(f"{value:.6e}" for value in [index * runs.TS, *bits, u1, u2]))
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")
    if log:
        (folder / "run.log").write_text((CASES / log).read_text())


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def test_post_prints_the_recovery(bench, capsys):
    write_run(bench)
    assert overload.main() == 0
    out = capsys.readouterr().out
    assert "recover_cycles = 7\n" in out
    assert "overload_seen = 1\n" in out
    assert "u2_overload_peak_v = 0.9000\n" in out


def test_post_fails_on_a_cosimulation_warning(bench):
    write_run(bench, log="run_cosim_ports.log")
    assert overload.main() == 1


def test_post_fails_without_a_log(bench):
    write_run(bench, log=None)
    assert overload.main() == 1


def test_post_fails_without_the_integrator_columns(bench):
    write_run(bench, columns="u1 u9")
    assert overload.main() == 1


def test_post_fails_on_a_record_that_ends_in_the_overload(bench):
    write_run(bench, length=STEP - 5)
    assert overload.main() == 1


def test_post_fails_on_a_short_record(bench):
    write_run(bench, length=STEP + overload.AFTER_CYCLES - 1)
    assert overload.main() == 1


def test_post_fails_on_a_run_that_stopped(bench):
    # ngspice fills the record after a stop with zeros, which would read as recovered.
    write_run(bench, log="run_stopped.log")
    assert overload.main() == 1
