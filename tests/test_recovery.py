from pathlib import Path

import numpy as np
import pytest

from smashadc import recovery, runs

CASES = Path(__file__).parent / "cases"
PATTERN = [2, 1]  # mean 1.5, near full scale, and exact over every window
LIMIT_CYCLE = [1, 1, 2, 2, 2, 2, 2, 2, 2]  # mean 16/9, near full scale at fast_hot


def settled(length=recovery.RECORD, sign=1, pattern=PATTERN):
    return sign * np.resize(pattern, length).astype(float)


def quiet(length=recovery.RECORD):
    return np.zeros(length), np.zeros(length)


def test_running_means_are_boxcar():
    means = recovery.running_means(np.arange(20.0), 4)
    assert len(means) == 17
    assert means[0] == pytest.approx(1.5)
    assert means[-1] == pytest.approx(17.5)


def test_clean_record_tracks_at_once():
    cycles, reference, spread = recovery.recovery(settled(), *quiet())
    assert cycles == 0
    assert reference == pytest.approx(1.5)
    assert spread == pytest.approx(0.0)


@pytest.mark.parametrize("sign", [1, -1])
def test_railed_start_counts_until_the_windows_agree(sign):
    # Codes held at the DAC limit for 9 clocks put one code too many into each odd
    # clock up to 7. Windows from clock 4 or 5 hold two of them (0.125 off), and
    # from clock 6 on at most one (0.0625 off).
    total = settled(sign=sign)
    total[:9] = 2 * sign
    assert recovery.recovery(total, *quiet())[0] == 6


def test_limit_cycle_sets_the_tolerance():
    # The last 64 clocks hold 113 codes. Windows hold 28, 29 or 30, and those of 30 are
    # 7/64 off, beyond 0.1.
    cycles, reference, spread = recovery.recovery(settled(pattern=LIMIT_CYCLE), *quiet())
    assert cycles == 0
    assert reference == pytest.approx(113 / 64)
    assert spread == pytest.approx(7 / 64)


def test_railed_start_on_a_limit_cycle():
    # Codes held at 2 for 18 clocks turn the 1s at clocks 0, 1, 9 and 10 into 2s.
    # Windows from clock 3 or earlier hold 31 or 32 codes, one or two more than the
    # worst settled window, and from clock 4 on they hold 30 at most.
    total = settled(pattern=LIMIT_CYCLE)
    total[:18] = 2
    cycles, _, spread = recovery.recovery(total, *quiet())
    assert cycles == 4
    assert spread == pytest.approx(7 / 64)


def test_integrator_out_of_range_holds_off_tracking():
    total, (u1, u2) = settled(), quiet()
    u1[:8] = -0.7
    assert recovery.recovery(total, u1, u2)[0] == 8
    u2[:12] = 0.5
    assert recovery.recovery(total, u1, u2)[0] == 12


def test_no_tracking_before_the_settled_stretch_is_none():
    total, (u1, u2) = settled(), quiet()
    u1[:recovery.RECORD - recovery.SETTLED + 1] = 0.9
    assert recovery.recovery(total, u1, u2)[0] is None


def test_wandering_settled_codes_are_none():
    total = settled()
    total[-40:-20] = 1.0
    cycles, _, spread = recovery.recovery(total, *quiet())
    assert cycles is None
    assert spread > recovery.SPREAD_LIMIT


def test_short_or_ragged_records_fail():
    with pytest.raises(ValueError):
        recovery.recovery(settled(70), *quiet(70))
    with pytest.raises(ValueError):
        recovery.recovery(settled(), np.zeros(recovery.RECORD), np.zeros(recovery.RECORD - 1))


# THE POST SCRIPT ON WHOLE FILES
def write_run(folder, total, u1, u2, log="run_clean.log"):
    """A codes file of a reset_recovery run: codes held through reset, then total split over D1 and D2."""
    first = runs.RESET_CYCLES + 1
    total = np.concatenate([np.zeros(first), total, [total[-1]]]).astype(int)
    u1 = np.concatenate([np.full(first, 1.0), u1, [0.0]])
    u2 = np.concatenate([np.full(first, -0.8), u2, [0.0]])
    # Single steps go to D1 and D2 in turn, so both codes move.
    single = np.abs(total) == 1
    to_d2 = single & (np.arange(len(total)) // 2 % 2 == 1)
    d1 = np.where(to_d2, 0, np.clip(total, -1, 1))
    d2 = total - d1
    lines = ["time v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) u1 u2"]
    for index in range(len(total)):
        bits = [1.2 * (d1[index] > 0), 1.2 * (d1[index] < 0), 1.2 * (d2[index] > 0), 1.2 * (d2[index] < 0)]
        lines.append(" ".join(f"{value:.6e}" for value in [index * runs.TS, *bits, u1[index], u2[index]]))
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")
    if log:
        (folder / "run.log").write_text((CASES / log).read_text())


@pytest.fixture
def bench(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    return tmp_path


def test_post_prints_the_recovery(bench, capsys):
    total, (u1, u2) = settled(), quiet()
    total[:9] = 2
    u1[:7] = 0.8
    write_run(bench, total, u1, u2)
    assert recovery.main() == 0
    out = capsys.readouterr().out
    assert "recover_cycles = 7\n" in out
    assert "u1_reset_peak_v = 1.0000" in out


def test_post_prints_the_recovery_at_a_limit_cycle(bench, capsys):
    total, (u1, u2) = settled(pattern=LIMIT_CYCLE), quiet()
    total[:18] = 2
    u2[:21] = 0.6
    write_run(bench, total, u1, u2)
    assert recovery.main() == 0
    out = capsys.readouterr().out
    assert "settled_spread = 0.1094\n" in out
    assert "recover_cycles = 21\n" in out


def test_post_prints_no_recovery_for_wandering_codes(bench, capsys):
    total = settled()
    total[-40:-20] = 1.0
    write_run(bench, total, *quiet())
    assert recovery.main() == 0
    out = capsys.readouterr().out
    assert "settled_spread = " in out
    assert "recover_cycles" not in out


def test_post_fails_on_a_cosimulation_warning(bench):
    write_run(bench, settled(), *quiet(), log="run_cosim_missing.log")
    assert recovery.main() == 1


def test_post_fails_on_codes_held_at_zero(bench, capsys):
    write_run(bench, np.zeros(recovery.RECORD), *quiet())
    assert recovery.main() == 1
    assert "holds" in capsys.readouterr().err


def test_post_fails_without_the_integrator_columns(bench):
    write_run(bench, settled(), *quiet())
    text = (bench / "codes.txt").read_text().replace(" u2", " u3", 1)
    (bench / "codes.txt").write_text(text)
    assert recovery.main() == 1


def test_post_fails_on_a_short_record(bench):
    write_run(bench, settled(recovery.RECORD - 10), *quiet(recovery.RECORD - 10))
    assert recovery.main() == 1
