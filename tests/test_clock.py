"""The bench clock: a repeating PWL whose period starts in the low phase, the same in every rig.

ngspice's PULSE source loses the breakpoint at the end of a rising edge whenever
floor((t - td)/per) rounds down at the start of a period; the runs then stopped with
"timestep too small" (doc/runtime.rst). These cases read the clock sources of the decks.
"""

import re
from pathlib import Path

BENCH = Path(__file__).resolve().parent.parent / "bench"


def clock_source(deck):
    """The Vclock line of a deck, with its continuation lines joined."""
    lines = (BENCH / deck).read_text().splitlines()
    for number, line in enumerate(lines):
        if line.startswith("Vclock "):
            text = line
            for more in lines[number + 1:]:
                if not more.startswith("+"):
                    break
                text += " " + more[1:]
            return text
    raise AssertionError(f"{deck} has no Vclock")


def points(text):
    """The PWL's time points and values, as the text between braces or bare numbers."""
    inside = re.search(r"PWL\((.*)\)", text).group(1)
    words = re.findall(r"\{[^}]*\}|[^\s{}]+", inside)
    return list(zip(words[0::2], words[1::2]))


def test_rig_clock_is_a_repeating_pwl_from_the_low_phase():
    text = clock_source("rig.sp")
    assert "PULSE" not in text.upper()
    assert re.search(r"\)\s*r=0\s+td=", text)
    pairs = points(text)
    assert pairs[0] == ("0", "0") and pairs[1][1] == "0", "the period must open in the low phase"
    assert pairs[-1] == ("{ts}", "0"), "the period must close in the low phase"


def test_startup_clock_has_the_rig_clock_time_points():
    rig = [time for time, _ in points(clock_source("rig.sp"))]
    startup = [time for time, _ in points(clock_source("startup.sp"))]
    assert startup == rig
    assert re.search(r"\)\s*r=0\s+td=\{4\*ts\}", clock_source("startup.sp"))
    assert re.search(r"\)\s*r=0\s+td=\{4\*ts\}", clock_source("rig.sp"))


def test_rig_clock_keeps_every_rising_edge_breakpoint():
    import sys
    sys.path.insert(0, str(BENCH.parent / "scripts"))
    import pulse_breakpoints as breaks

    points, td = breaks.rig_clock()
    reached, _ = breaks.pwl_corners(points, td, 1.3e-3)
    ends = [t for t in reached if abs(((t - td) / breaks.TS) % 1 * breaks.TS - points[2]) < 1e-15]
    assert len(ends) == int((1.3e-3 - td - points[2]) / breaks.TS) + 1


def test_pulse_arithmetic_finds_the_known_stop():
    """The slow_cold DC points of the former rig stopped at 15.7475 us, on a lost edge."""
    import sys
    sys.path.insert(0, str(BENCH.parent / "scripts"))
    import pulse_breakpoints as breaks

    _, lost = breaks.pulse_corners(4.25 * breaks.TS + 0.45e-9, 0.1e-9, 20e-6)
    assert any(abs(t - 15.7475e-6) < 1e-10 for t in lost)
    assert len(lost) < 10
