import numpy as np
import pytest

from smashadc import runs, sine, sine_split


def test_segments_join_into_one_coherent_tone():
    segments, start = sine_split.plan(8)
    step = 2 * np.pi * sine.TONE_BIN / sine.RECORD
    parts = []
    for phase, share in segments:
        index = np.arange(start, start + share)
        parts.append(np.sin(step * index + np.radians(phase)))
    joined = np.concatenate(parts)
    assert np.allclose(joined, np.sin(step * np.arange(sine.RECORD) + step * 0), atol=1e-9)


def test_segment_count_must_divide_the_record():
    with pytest.raises(ValueError):
        sine_split.plan(7)


def test_each_segment_settles_after_reset():
    _, start = sine_split.plan(8)
    assert start == runs.RESET_CYCLES + 1 + sine_split.SETTLE
