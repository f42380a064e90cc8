import json
import math

import numpy as np
import pytest

from smashadc import dc, dc_transfer, model, spectrum

IDEAL = {
    "clock_s": model.TS,
    "input_v_per_unit": 0.3125,
    "input_offset_v": 0.0,
    "k1_v": 0.2,
    "cell_mismatch": 0.0,
    "opamp1_gain": 1e7,
    "opamp1_ugf_hz": 1e10,
    "loop1_rc_s": 100e3 * 7.6e-12,
    "q1_threshold_v": 0.1,
    "q1_offset_hi_v": 0.0,
    "q1_offset_lo_v": 0.0,
    "dac_delay_s": 0.0,
    "dac_pulse_error": 0.0,
    "e1_delay_s": model.TS / 2,
    "e1_units_per_v": 5.0,
    "dace_gain": 1.0,
    "k2_v": 0.5 * 0.15,
    "a2_v": 0.75 * 0.15,
    "loop2_leak": 0.0,
    "q2_threshold_v": 0.075,
    "q2_offset_hi_v": 0.0,
    "q2_offset_lo_v": 0.0,
    "noise_uvrms": 0.0,
}


def ideal(**changes):
    return model.check_parameters(dict(IDEAL, **changes))


def in_band_noise(parameters, bins):
    """Noise power of a -6 dBFS tone's record in bins 2..bins, tone and its harmonics left out."""
    amplitude = 1.6 * 10 ** (-6 / 20)
    d1, d2, _, _ = model.simulate(parameters, model.RECORD + 512, amplitude, model.tone_frequency(), noise=False)
    power = spectrum.windowed_power((d1 + d2)[512:])
    keep = np.ones(len(power), bool)
    keep[:2] = False
    for order in (1, 2, 3):
        centre = order * model.TONE_BIN
        keep[max(0, centre - 2):centre + 3] = False
    return power[:bins + 1][keep[:bins + 1]].sum()


# KNOWN ANSWERS
def test_ideal_loop_matches_the_behavioural_simulation():
    # 91 dB and 94 dBc at -3 dBFS for the ideal loop equations (Loop equations section).
    figures = model.tone_figures(ideal(), -3, noise=False)
    assert figures["sndr_db"] == pytest.approx(91, abs=1.5)
    assert figures["sfdr_dbc"] == pytest.approx(94, abs=2)
    assert figures["signal_dbfs"] == pytest.approx(-3, abs=0.05)


def test_quantization_noise_is_second_order_shaped():
    # Halving the band of a second-order NTF lowers the in-band noise by 5 * 3 dB.
    band = model.band_bins()
    drop = 10 * math.log10(in_band_noise(ideal(), band) / in_band_noise(ideal(), band // 2))
    assert drop == pytest.approx(15, abs=2.5)


def test_input_noise_sets_the_floor():
    # 100 uVrms in band against a -3 dBFS tone of 0.25 Vrms is 68 dB, far below the 91 dB of
    # quantization. Half or twice the density would be 3 dB off.
    figures = model.tone_figures(ideal(noise_uvrms=100.0), -3)
    assert figures["sndr_db"] == pytest.approx(20 * math.log10(0.25 / 100e-6), abs=1.0)


def test_dc_means_follow_the_input_code():
    means = model.dc_means(ideal())
    for fraction, mean in means.items():
        assert mean == pytest.approx(1.6 * fraction, abs=0.01)


def test_input_gain_error_scales_the_means():
    means = model.dc_means(ideal(input_v_per_unit=0.3125 * 1.1), (0.5,))
    assert means[0.5] == pytest.approx(0.8 / 1.1, abs=0.01)


def test_input_offset_moves_zero():
    # 10 mV balancing code zero is 0.032 units, against the sign of the offset.
    means = model.dc_means(ideal(input_offset_v=0.01), (0.0,))
    assert means[0.0] == pytest.approx(-0.032, abs=0.005)


# LOOP-2 POLES
def test_ideal_poles():
    poles = sorted(model.loop2_poles(ideal()).real)
    assert poles == pytest.approx([-math.sqrt(0.5), math.sqrt(0.5)], abs=1e-9)


@pytest.mark.parametrize("changes, side", [
    ({"a2_v": 1.0 * 0.15}, -1),                      # a2 = 1 puts a pole on -1
    ({"a2_v": 0.1 * 0.15, "k2_v": 0.05 * 0.15}, 1),  # weak loop, slow positive pole
])
def test_pole_beyond_limit_fails(changes, side):
    parameters = ideal(**changes)
    poles = model.loop2_poles(parameters)
    worst = poles[np.argmax(np.abs(poles))]
    assert np.sign(worst.real) == side and abs(worst) > model.POLE_LIMIT
    with pytest.raises(model.StabilityError):
        model.check_poles(parameters)


def test_main_fails_on_unstable_loop2(tmp_path, capsys):
    path = tmp_path / "unstable.json"
    path.write_text(json.dumps(dict(IDEAL, a2_v=0.15)))
    assert model.main(["--parameters", str(path)]) == 1
    assert "loop-2 pole" in capsys.readouterr().err


# PARAMETER FILE
@pytest.mark.parametrize("text, message", [
    ("{\"clock_s\": 4.8828125e-07,", "not JSON"),
    (json.dumps({key: value for key, value in IDEAL.items() if key != "k2_v"}), "missing parameters k2_v"),
    (json.dumps(dict(IDEAL, k2=0.1)), "unknown parameters k2"),
    (json.dumps(dict(IDEAL, k1_v="0.2")), "k1_v"),
    (json.dumps(dict(IDEAL, k1_v=-0.2)), "must be positive"),
    (json.dumps(dict(IDEAL, noise_uvrms=None)), "noise_uvrms"),
    (json.dumps([1, 2, 3]), "not a table"),
    (json.dumps(IDEAL).replace("0.075", "NaN", 1), "finite"),
])
def test_garbled_parameter_file_fails(tmp_path, text, message):
    path = tmp_path / "parameters.json"
    path.write_text(text)
    with pytest.raises(model.ParameterError, match=message):
        model.read_parameters(path)


def test_missing_parameter_file_fails(tmp_path):
    with pytest.raises(model.ParameterError, match="no such file"):
        model.read_parameters(tmp_path / "none.json")


def test_main_fails_on_garbled_file(tmp_path, capsys):
    path = tmp_path / "parameters.json"
    path.write_text("k1_v = 0.2\n")
    assert model.main(["--parameters", str(path)]) == 1
    assert "not JSON" in capsys.readouterr().err


def test_parameter_file_round_trip(tmp_path):
    path = tmp_path / "parameters.json"
    model.write_parameters(dict(IDEAL, corner="tt"), path)
    assert model.read_parameters(path) == dict(ideal(), corner="tt")


# MODEL AGREEMENT
@pytest.mark.parametrize("point", [-0.5, 0.25])
def test_agreement_is_the_largest_difference(point):
    parameters = ideal()
    predicted = model.dc_means(parameters)
    means = {fraction: value + (0.008 if fraction == point else 0.002 * (fraction == -point)) for fraction, value in predicted.items()}
    _, error = dc_transfer.model_agreement(means, parameters)
    assert error == pytest.approx(100 * 0.008 / dc.FULL_SCALE, abs=1e-9)
