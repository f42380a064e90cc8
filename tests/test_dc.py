from pathlib import Path

import numpy as np
import pytest

import json

from smashadc import blocks, dc, dc_transfer, model, runs

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases"
MODEL_CASE = CASES / "model_parameters_tt.json"  # block parameters of a tt run of the model bench
RECORD = runs.RESET_CYCLES + 1 + dc.SETTLE + dc.LENGTH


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


# THE DC_TRANSFER COMMAND BENCH, WITH THE RUNS REPLACED BY KNOWN STREAMS
def split(total):
    """D1 and D2 that add up to total and both move: the odd step and a zero sum alternate between them."""
    d1 = np.zeros(len(total), int)
    for index, code in enumerate(total):
        turn = 1 if index % 2 else -1
        d1[index] = code // 2 if code in (-2, 2) else (turn if code == 0 else (code if turn > 0 else 0))
    return d1, total - d1


def write_codes(folder, total):
    """Codes held through reset, then total; None holds them at zero throughout."""
    first = runs.RESET_CYCLES + 1
    if total is None:
        d1 = d2 = np.zeros(first + dc.SETTLE + dc.LENGTH + 1, int)
    else:
        d1, d2 = split(np.concatenate([np.zeros(first, int), total, [0]]))
        d1[:first] = d2[:first] = 0
    lines = ["time v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo)"]
    for index in range(len(d1)):
        bits = [1.2 * (d1[index] > 0), 1.2 * (d1[index] < 0), 1.2 * (d2[index] > 0), 1.2 * (d2[index] < 0)]
        lines.append(" ".join(f"{value:.6e}" for value in [index * runs.TS, *bits]))
    (folder / "codes.txt").write_text("\n".join(lines) + "\n")


@pytest.fixture
def command(tmp_path, monkeypatch):
    """dc_transfer with each run replaced by a stream of the mean that means[fraction] gives."""
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", "1.2")
    means, logs = ideal(), {}

    def deck(title, folder, params, cycles, lines=()):
        assert cycles == RECORD + dc_transfer.CHECK_CYCLES
        assert lines == dc_transfer.check_pulse(RECORD)
        folder.mkdir(parents=True)
        (folder / "params.txt").write_text(str(params["vin_dc"]))
        return folder / "run.sp"

    def run_all(decks, jobs=None):
        for path in decks:
            fraction = float((path.parent / "params.txt").read_text()) / dc_transfer.FULL_SCALE_V
            write_codes(path.parent, None if means[fraction] is None else stream(means[fraction]))
            (path.parent / "run.log").write_text((CASES / logs.get(fraction, "run_clean.log")).read_text())

    monkeypatch.setattr(runs, "deck", deck)
    monkeypatch.setattr(runs, "run_all", run_all)
    monkeypatch.setattr(blocks, "measure", lambda folder, jobs: json.loads(MODEL_CASE.read_text()))
    return means, logs


def figures(text):
    return {name: float(value) for name, value in (line.split(" = ") for line in text.splitlines())}


def test_command_reads_offset_gain_and_nonlinearity(command, capsys):
    means, _ = command
    means.update(ideal(gain=0.95, offset=-0.008))
    means[0.25] += 0.0032
    assert dc_transfer.main([]) == 0
    found = figures(capsys.readouterr().out)
    assert found["offset_pct_fs"] == pytest.approx(-0.5, abs=0.04)
    assert found["gain_error_pct"] == pytest.approx(-5.0, abs=0.1)
    assert found["inl_pct_fs"] == pytest.approx(0.2, abs=0.04)
    assert found["mean_point0"] == pytest.approx(-0.5 * 0.95 * 1.6 - 0.008, abs=1e-3)


def test_command_compares_the_model(command, capsys):
    means, _ = command
    means.update(ideal(gain=0.95, offset=-0.008))
    assert dc_transfer.main([]) == 0
    found = figures(capsys.readouterr().out)
    predicted = model.dc_means(model.read_parameters(MODEL_CASE))
    # The transistor streams miss the ideal means by at most a few 1e-3 codes.
    worst = max(abs(predicted[fraction] - found[f"mean_point{index}"]) for index, fraction in enumerate(dc.POINTS))
    assert found["model_error_pct_fs"] == pytest.approx(100 * worst / dc.FULL_SCALE, abs=1e-3)
    assert found["model_error_pct_fs"] == pytest.approx(100 * (0.8 * 0.05 + 0.006 + 0.008) / 1.6, abs=0.1)


def test_command_fails_when_the_model_fails(command, monkeypatch, capsys):
    def broken(folder, jobs):
        raise blocks.BlockError("the noise bench failed its operating-point check")

    monkeypatch.setattr(blocks, "measure", broken)
    assert dc_transfer.main([]) == 1
    output = capsys.readouterr()
    assert "offset_pct_fs" in output.out and "model_error_pct_fs" not in output.out
    assert "operating-point" in output.err


def test_command_with_one_point_gives_the_offset_alone(command, capsys):
    means, _ = command
    means[0.0] = 0.012
    assert dc_transfer.main(["--points", "0"]) == 0
    found = figures(capsys.readouterr().out)
    assert set(found) == {"mean_point2", "offset_pct_fs"}
    assert found["offset_pct_fs"] == pytest.approx(0.75, abs=0.04)


def test_command_fails_on_a_cosimulation_warning(command):
    _, logs = command
    logs[0.25] = "run_cosim_missing.log"
    assert dc_transfer.main([]) == 1


def test_command_fails_on_codes_held_at_zero(command, capsys):
    means, _ = command
    means[-0.25] = None
    assert dc_transfer.main([]) == 1
    assert "holds" in capsys.readouterr().err


def test_command_refuses_an_unknown_point(command):
    with pytest.raises(SystemExit):
        dc_transfer.main(["--points", "0.3"])


def test_check_pulse_follows_the_record():
    line, = dc_transfer.check_pulse(RECORD)
    words = line.replace("(", " ").replace(")", " ").split()
    assert words[:3] == ["Icheck", "inn", "inp"]
    assert float(words[6]) == pytest.approx(RECORD * runs.TS)
    assert float(words[9]) == pytest.approx(dc_transfer.CHECK_CYCLES * runs.TS)
    # Three quarters of full scale through the 10 kOhm source of each leg: a code of 1.2,
    # more than D1 alone can carry.
    assert 2 * float(words[5]) * 10e3 == pytest.approx(0.75 * dc_transfer.FULL_SCALE_V)


# RUN DECKS OF THE COMMAND BENCHES
def test_rig_is_inlined_less_the_netlist_cells(tmp_path):
    lines = runs.inline(ROOT / "bench" / "rig.sp", {"bias", "opamp1", "dac_cell", "ota2", "comparator"})
    text = "\n".join(lines).lower()
    for name in ("loop1", "loop2", "quantizer", "dem", "smash"):
        assert f".subckt {name} " in text
    for name in ("bias", "opamp1", "dac_cell", "ota2", "comparator"):
        assert f".subckt {name} " not in text
    assert not any(runs.INCLUDE.match(line) for line in lines)
    assert text.count(".subckt loop1 ") == 1


def test_logic_path_becomes_a_lower_case_link(tmp_path, monkeypatch):
    (tmp_path / "build" / "dem").mkdir(parents=True)
    (tmp_path / "build" / "dem" / "Dem.vvp").write_text("")
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    folder = tmp_path / "run"
    folder.mkdir()
    lines = runs.link_root_paths(['.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/dem/Dem.vvp"]'], folder)
    assert lines == ['.model logic d_cosim simulation="ivlng" sim_args=["./root_build_dem_dem.vvp"]']
    assert (folder / "root_build_dem_dem.vvp").resolve() == tmp_path / "build" / "dem" / "Dem.vvp"


def test_missing_logic_fails_before_any_run(tmp_path, monkeypatch):
    monkeypatch.setattr(runs, "ROOT", tmp_path)
    with pytest.raises(runs.RunError, match="missing"):
        runs.link_root_paths(['sim_args=["$ROOT/build/dem/dem.vvp"]'], tmp_path)
