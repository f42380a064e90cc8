import numpy as np
import pytest

from smashadc import startup

time = np.linspace(0, 30e-6, 3001)


def test_settle_time_of_a_ramp():
    wave = np.minimum(time / 10e-6, 1.0) * 0.6
    assert startup.settle(time, wave, 0.6) == pytest.approx(9.5e-6, abs=0.02e-6)


def test_overshoot_from_above_counts():
    wave = 0.6 + 0.2 * np.exp(-time / 2e-6)
    assert startup.settle(time, wave, 0.6) == pytest.approx(2e-6 * np.log(0.2 / 0.03), abs=0.02e-6)


def test_node_that_settles_at_a_wrong_level_fails():
    wave = np.minimum(time / 1e-6, 1.0) * 1.2
    assert startup.settle(time, wave, 0.6) is None
    assert startup.settle(time, np.full_like(time, 0.5), 0.6) is None
