import numpy as np
import pytest

from smashadc import dc


def stream(mean, length=dc.SETTLE + dc.LENGTH, seed=3):
    """A five-level code stream whose running mean is the given value (first-order noise shaping)."""
    codes, error = [], 0.0
    for _ in range(length):
        code = int(np.clip(np.round(mean - error), -2, 2))
        error += code - mean
        codes.append(code)
    return np.array(codes)


def test_constant_stream_reads_its_value():
    assert dc.triangular_mean(np.full(500, 1.0)) == pytest.approx(1.0)


def test_shaped_stream_reads_its_mean():
    for mean in (-0.8, -0.4, 0.0, 0.4, 0.8, 0.0125):
        assert dc.triangular_mean(stream(mean)) == pytest.approx(mean, abs=5e-4)


def test_settling_samples_are_skipped():
    codes = np.concatenate([np.full(dc.SETTLE, 2.0), np.full(dc.LENGTH, -1.0)])
    assert dc.triangular_mean(codes) == pytest.approx(-1.0)


def test_weights_are_triangular():
    codes = np.zeros(dc.SETTLE + dc.LENGTH)
    codes[dc.SETTLE + dc.LENGTH // 2] = 1.0
    peak = dc.triangular_mean(codes)
    codes[:] = 0.0
    codes[dc.SETTLE] = 1.0
    edge = dc.triangular_mean(codes)
    assert peak > 100 * edge > 0


def test_short_record_fails():
    with pytest.raises(ValueError):
        dc.triangular_mean(np.zeros(dc.SETTLE + dc.LENGTH - 1))


def ideal(gain=1.0, offset=0.0, bow=0.0):
    return {fraction: dc.FULL_SCALE * (gain * fraction + bow * (1 - 4 * fraction ** 2)) + offset for fraction in dc.POINTS}


def test_ideal_transfer_is_clean():
    figures = dc.transfer(ideal())
    assert figures["offset_pct_fs"] == pytest.approx(0.0, abs=1e-12)
    assert figures["inl_pct_fs"] == pytest.approx(0.0, abs=1e-12)
    assert figures["gain_error_pct"] == pytest.approx(0.0, abs=1e-12)


def test_offset_has_its_sign_and_scale():
    assert dc.transfer(ideal(offset=0.008))["offset_pct_fs"] == pytest.approx(0.5)
    assert dc.transfer(ideal(offset=-0.008))["offset_pct_fs"] == pytest.approx(-0.5)


def test_gain_error_catches_a_factor_of_two():
    assert dc.transfer(ideal(gain=2.0))["gain_error_pct"] == pytest.approx(100.0)
    assert dc.transfer(ideal(gain=0.9))["gain_error_pct"] == pytest.approx(-10.0)


def test_gain_and_offset_give_no_nonlinearity():
    assert dc.transfer(ideal(gain=1.1, offset=0.01))["inl_pct_fs"] == pytest.approx(0.0, abs=1e-9)


def test_nonlinearity_takes_the_worse_point_in_either_order():
    means = ideal()
    means[-0.25] += 0.0016
    means[0.25] -= 0.0048
    assert dc.transfer(means)["inl_pct_fs"] == pytest.approx(0.3)
    means = ideal()
    means[-0.25] -= 0.0048
    means[0.25] += 0.0016
    assert dc.transfer(means)["inl_pct_fs"] == pytest.approx(0.3)


def test_bow_reads_as_nonlinearity():
    assert dc.transfer(ideal(bow=0.001))["inl_pct_fs"] == pytest.approx(0.075)


def test_missing_point_fails():
    means = ideal()
    del means[0.25]
    with pytest.raises(ValueError):
        dc.transfer(means)
