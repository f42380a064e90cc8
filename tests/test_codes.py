from pathlib import Path

import numpy as np
import pytest

from smashadc import codes, runs, sine

CASES = Path(__file__).parent / "cases"


def test_codes_decode_with_their_signs():
    d1, d2 = codes.read_codes(CASES / "codes_good.txt", 1.2)
    assert list(d1) == [1, 0, -1, 1, 0, 0, -1, 1]
    assert list(d2) == [0, 1, 1, -1, -1, 0, 0, 1]
    assert list(d1 + d2) == [1, 1, 0, 0, -1, 0, -1, 2]


def test_threshold_follows_the_supply():
    assert list(codes.tri_level([0.7, 0.55], [0.0, 0.0], 1.2)) == [1, 0]
    assert list(codes.tri_level([0.7, 0.55], [0.0, 0.0], 1.0)) == [1, 1]


def test_both_bits_set_fails():
    with pytest.raises(codes.CodeFileError):
        codes.tri_level([1.2], [1.2], 1.2)


@pytest.mark.parametrize("name", ["codes_garbled.txt", "codes_short_row.txt", "no_such_file.txt"])
def test_bad_code_files_fail(name):
    with pytest.raises(codes.CodeFileError):
        codes.read_codes(CASES / name, 1.2)


def test_sine_post_exits_nonzero_on_a_garbled_file(capsys):
    assert sine.main([str(CASES / "codes_garbled.txt"), "--vdd", "1.2", "--log", str(CASES / "run_clean.log")]) == 1
    assert "not a number" in capsys.readouterr().err


def test_sine_post_refuses_a_short_record():
    assert sine.main([str(CASES / "codes_good.txt"), "--vdd", "1.2", "--log", str(CASES / "run_clean.log")]) == 1


# CODES THAT NEVER MOVE, AND CO-SIMULATION WARNINGS
def run_folder(tmp_path, codes_name, log_name="run_clean.log"):
    (tmp_path / "codes.txt").write_text((CASES / codes_name).read_text())
    if log_name:
        (tmp_path / "run.log").write_text((CASES / log_name).read_text())
    return tmp_path


def test_codes_that_move_after_reset_pass(tmp_path):
    d1, d2 = runs.codes_after_reset(run_folder(tmp_path, "codes_moving.txt"), 1.2)
    assert len(d1) == 52
    assert list(d1[31:35]) == [1, 0, 1, 1]
    assert list(d2[31:35]) == [0, 1, -1, 0]


@pytest.mark.parametrize("name", ["codes_stuck.txt", "codes_d2_stuck.txt", "codes_moving_in_reset.txt"])
def test_codes_that_never_move_after_reset_fail(tmp_path, name):
    with pytest.raises(codes.CodeFileError, match="holds"):
        runs.codes_after_reset(run_folder(tmp_path, name), 1.2)


def test_moving_check_names_the_stuck_code():
    with pytest.raises(codes.CodeFileError, match="D2 holds -1"):
        codes.check_moving(np.array([0, 1, 0, -1]), np.array([0, -1, -1, -1]), 1)
    codes.check_moving(np.array([0, 1, 0, -1]), np.array([0, -1, 0, -1]), 1)


def test_record_that_ends_at_reset_fails():
    with pytest.raises(codes.CodeFileError):
        codes.check_moving(np.zeros(31, int), np.zeros(31, int), 31)


@pytest.mark.parametrize("name", ["run_cosim_missing.log", "run_cosim_ports.log"])
def test_cosimulation_warning_fails(tmp_path, name):
    with pytest.raises(runs.RunError, match="co-simulat"):
        runs.codes_after_reset(run_folder(tmp_path, "codes_moving.txt", name), 1.2)


@pytest.mark.parametrize("line", [
    "XSPICE time is behind vtime:", "WARNING: time reversal (1 -> 0) in Icarus Shim VPI!",
    "output scheduled with impossible delay", "Event queue overflow"])
def test_cosimulation_timing_message_fails(tmp_path, line):
    log = tmp_path / "run.log"
    log.write_text((CASES / "run_clean.log").read_text() + line + "\n")
    with pytest.raises(runs.RunError, match="co-simulat"):
        runs.check_log(log)


def test_stopped_run_fails(tmp_path):
    with pytest.raises(runs.RunError, match="(?i)timestep too small"):
        runs.codes_after_reset(run_folder(tmp_path, "codes_moving.txt", "run_stopped.log"), 1.2)


def test_missing_log_fails(tmp_path):
    with pytest.raises(runs.RunError, match="no ngspice log"):
        runs.codes_after_reset(run_folder(tmp_path, "codes_moving.txt", None), 1.2)


def test_clean_log_passes():
    runs.check_log(CASES / "run_clean.log")
