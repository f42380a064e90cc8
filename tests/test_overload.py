import numpy as np

from smashadc import overload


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
