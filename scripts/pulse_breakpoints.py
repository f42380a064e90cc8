"""Which rising edges of a bench clock lose their breakpoint in ngspice 45.

At each corner of a PULSE source that the transient reaches, ngspice asks for the next
corner: it takes time = t - td, removes whole periods with per*floor(time/per), and picks
the corner after time + minbreak. At the start of a period, floor() can round down, so
that time comes out a few 1e-20 s short of per. ngspice then asks for a breakpoint that
close to the present one, drops it as a duplicate, and never asks for the end of the
rising edge. The step after the edge is then not cut, and it can span the switching of
the clock buffers. A repeating PWL does the same at the start of its period, so a PWL
whose period starts in a flat stretch loses only that point, and the step that follows
asks again before the next corner.

This script repeats that arithmetic in double precision, for the PULSE clock that the rig
had (--pulse) or for the PWL clock of bench/rig.sp (the default), and prints how many
rising edges lose the breakpoint at their end, in each binade of time.

    python3 scripts/pulse_breakpoints.py [--pulse] [--stop 1.3e-3]
"""

import argparse
import math
import re
from collections import Counter
from pathlib import Path

TS = 488.28125e-9
MIN_BREAK = 2e-18   # ten times the smallest step, 1e-11 of the 20 ns step limit
MAX_STEP = 20e-9    # the step limit of the whole-modulator runs
RIG = Path(__file__).resolve().parent.parent / "bench" / "rig.sp"
SUFFIX = {"f": "e-15", "p": "e-12", "n": "e-9", "u": "e-6"}


def pulse_corners(td, tr, stop, period=TS, min_break=MIN_BREAK):
    """(corners reached, rising edges whose end was never asked for) of a PULSE clock."""
    high = period / 2 - tr
    t, reached, lost = td, [], []
    while t < stop:
        reached.append(t)
        time = t - td
        if time >= period:
            time -= period * math.floor(time / period)
        ahead = time + min_break
        if ahead < tr:
            wait = tr - time
        elif ahead < tr + high:
            wait = tr + high - time
        elif ahead < 2 * tr + high:
            wait = 2 * tr + high - time
        else:
            wait = period - time
        if wait <= min_break:
            lost.append(t)
            wait = tr / 10  # the next accepted step, somewhere in the edge, asks again
        t += wait
    return reached, lost


def pwl_corners(points, td, stop, min_break=MIN_BREAK, max_step=MAX_STEP):
    """(corners reached, period starts whose next point was not asked for) of a PWL that repeats from 0."""
    period = points[-1]
    t, reached, lost = 0.0, [], []
    while t < stop:
        time = t - td
        if time > period:
            time -= period * math.floor(time / period)
        ahead = time + min_break
        following = [point for point in points if point > ahead]
        if not following:
            lost.append(t)
            t += max_step  # a flat stretch: the next step asks again
            continue
        t += following[0] - time
        reached.append(t)
    return reached, lost


def rig_clock(path=RIG):
    """Time points and td of the rig's Vclock PWL, in seconds."""
    lines = path.read_text().splitlines()
    start = next(number for number, line in enumerate(lines) if line.startswith("Vclock "))
    text = lines[start]
    for line in lines[start + 1:]:
        if not line.startswith("+"):
            break
        text += " " + line[1:]
    inside, td = re.search(r"PWL\((.*)\)\s*r=0\s+td=(\S+)", text).groups()
    words = re.findall(r"\{[^}]*\}|[^\s{}]+", inside)
    return [value(word) for word in words[0::2]], value(td)


def value(word):
    expression = re.sub(r"(\d)([fpnu])\b", lambda match: match[1] + SUFFIX[match[2]], word.strip("{}"))
    return float(eval(expression, {"__builtins__": {}}, {"ts": TS}))


def binades(times):
    return sorted(Counter(math.floor(math.log2(t)) for t in times).items())


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--pulse", action="store_true",
                        help="the former PULSE clock: 0.1 ns edges from 4.25 clocks plus 0.45 ns")
    parser.add_argument("--stop", type=float, default=1.3e-3)
    args = parser.parse_args()
    if args.pulse:
        td = 4.25 * TS + 0.45e-9
        reached, lost = pulse_corners(td, 0.1e-9, args.stop)
        edges = int((args.stop - td) / TS) + 1
        print(f"PULSE clock: {len(lost)} of {edges} rising edges lose the breakpoint at their end")
        for binade, count in binades(lost):
            print(f"  from 2^{binade} s to 2^{binade + 1} s: {count}")
        print("clocks:", " ".join(f"{t / TS:.2f}" for t in lost))
        return
    points, td = rig_clock()
    rise_end = points[2]
    reached, lost = pwl_corners(points, td, args.stop)
    phases = Counter(round(((t - td) / TS) % 1 * TS, 13) for t in reached)
    edges = int((args.stop - td - rise_end) / TS) + 1
    print(f"PWL clock of {RIG.name}: {phases[round(rise_end, 13)]} of {edges} rising edges reach "
          f"the breakpoint at their end; {len(lost)} period starts, in the low phase, were not asked for")


if __name__ == "__main__":
    main()
