from pathlib import Path

import numpy as np
import pytest

from smashadc import codes, sine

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
    assert sine.main([str(CASES / "codes_garbled.txt"), "--vdd", "1.2"]) == 1
    assert "not a number" in capsys.readouterr().err


def test_sine_post_refuses_a_short_record():
    assert sine.main([str(CASES / "codes_good.txt"), "--vdd", "1.2"]) == 1


def test_sum_file_must_hold_a_whole_record(tmp_path):
    path = tmp_path / "total.txt"
    path.write_text("1\n0\n-1\n")
    assert sine.main([str(path), "--sum"]) == 1
    path.write_text("\n".join(["3"] * sine.RECORD))
    assert sine.main([str(path), "--sum"]) == 1
