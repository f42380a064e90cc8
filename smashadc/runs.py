"""Whole-modulator ngspice runs for command benches, through the header and netlist of the sign-off run."""

import os
import re
import subprocess
from pathlib import Path

from . import codes

ROOT = Path(__file__).resolve().parent.parent
TS = 488.28125e-9
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
RESET_CYCLES = 30  # reset_cycles of the rig
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|could not find", re.I | re.M)

# If d_cosim cannot load the logic or its port counts differ, ngspice only warns and
# runs on with every code at zero, so each of these messages voids the run. So do a
# logic left ahead of the analog time and an output that went out late or was lost.
COSIM_WARNING = re.compile(r"co-simulat|d_cosim|icarus shim|cannot open shared library|unable to open|"
                           r"in the past|behind vtime|time reversal|impossible delay|event queue overflow", re.I)

INCLUDE = re.compile(r'^\s*\.inc(?:lude)?\s+"?([^"\s]+)"?', re.I)
ROOT_PATH = re.compile(r"\$ROOT/([^\"'\s\]]+)")


class RunError(RuntimeError):
    pass


def check_log(path):
    """Raise RunError if the ngspice log is missing, holds a d_cosim warning or reports a failed run.

    A stopped transient still writes its codes, with zeros after the stop.
    """
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no ngspice log")
    text = path.read_text(errors="replace")
    for line in text.splitlines():
        if COSIM_WARNING.search(line):
            raise RunError(f"{path}: co-simulation of the logic failed: {line.strip()}")
    if found := FATAL.search(text):
        raise RunError(f"{path}: the run failed: {found[0].strip()}")


def codes_after_reset(folder, vdd, log="run.log"):
    """(D1, D2) of a run in folder, once its log and its codes show that the logic ran."""
    folder = Path(folder)
    check_log(folder / log)
    d1, d2 = codes.read_codes(folder / "codes.txt", vdd)
    codes.check_moving(d1, d2, RESET_CYCLES + 1)
    return d1, d2


def subcircuits(path):
    """Names of the subcircuits that a netlist defines."""
    return {line.split()[1].lower() for line in Path(path).read_text().splitlines()
            if line.lower().startswith(".subckt") and len(line.split()) > 1}


def inline(path, skip, seen=None):
    """Lines of a SPICE file with its includes expanded, less the subcircuits named in skip."""
    path, seen = Path(path).resolve(), set() if seen is None else seen
    if path in seen:
        return []
    seen.add(path)
    lines, dropping = [], False
    for line in path.read_text().splitlines():
        words = line.lower().split()
        if not dropping and (match := INCLUDE.match(line)):
            lines += inline(path.parent / match[1], skip, seen)
            continue
        if words[:1] == [".subckt"] and len(words) > 1 and words[1] in skip:
            dropping = True
        if not dropping:
            lines.append(line)
        elif words[:1] == [".ends"]:
            dropping = False
    return lines


def link_root_paths(lines, folder):
    """Replace each $ROOT path by a link in the run folder.

    ngspice lowers the case of the d_cosim path, so the link gets a lower-case name.
    """
    def replace(match):
        target = ROOT / match[1]
        if not target.is_file():
            raise RunError(f"{target}: missing (the co-simulated logic is built with iverilog into build/dem)")
        link = folder / re.sub(r"[^a-z0-9_.]", "_", "root_" + match[1].lower())
        if link.is_symlink() or link.exists():
            link.unlink()
        link.symlink_to(target)
        return f"./{link.name}"

    return [ROOT_PATH.sub(replace, line) for line in lines]


def write_deck(path, title, sources, lines):
    """A deck at path: the sign-off header and netlist, the bench files inlined, then lines."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    path.parent.mkdir(parents=True, exist_ok=True)
    skip, seen = subcircuits(netlist), set()
    body = [line for source in sources for line in inline(source, skip, seen)]
    text = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        # Standard cells of the unlisted blocks (quantizer, smash), which the netlist leaves out.
        # ngspice keeps the first definition, so the netlist's own copies stand.
        f'.include "{STDCELLS}"',
        *link_root_paths(body, path.parent),
        *lines,
    ]
    path.write_text("\n".join(text) + "\n")
    return path


def deck(title, folder, params, cycles, lines=()):
    """A transient of the modulator rig, with lines added to the bench, that writes one sample of each code bit a clock."""
    return write_deck(folder / "run.sp", title, [ROOT / "bench" / "rig.sp", ROOT / "bench" / "source_sine.sp"], [
        *(f".param {name}={value}" for name, value in params.items()),
        *lines,
        ".save v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo)",
        f".tran {TS:.8g} {(cycles + 1) * TS:.8g} 0 20n uic",
        ".control",
        "run",
        "linearize v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo)",
        "set wr_singlescale",
        "set wr_vecnames",
        f"wrdata {folder / 'codes.txt'} v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo)",
        ".endc",
        ".end",
    ])


def run_all(decks, outputs=("codes.txt",), jobs=None):
    """Run the decks, one ngspice thread each and at most jobs at a time (all at once by default);
    raise RunError if any fails.

    A deck fails if ngspice fails, its log holds a d_cosim warning, or a file of outputs
    is not written in its folder. outputs may also map each deck to its own files.
    """
    decks = list(decks)
    expected = outputs if isinstance(outputs, dict) else {path: outputs for path in decks}
    jobs = len(decks) if jobs is None else max(1, jobs)
    codes_of = {}
    waiting, running = list(decks), []
    while waiting or running:
        while waiting and len(running) < jobs:
            path = waiting.pop(0)
            for name in expected[path]:
                (path.parent / name).unlink(missing_ok=True)
            with open(path.with_suffix(".log"), "w") as log:
                running.append((path, subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=log,
                                                       stderr=subprocess.STDOUT)))
        path, process = running.pop(0)
        codes_of[path] = process.wait()
    failed = []
    for path in decks:
        code = codes_of[path]
        missing = [name for name in expected[path] if not (path.parent / name).is_file()]
        try:
            check_log(path.with_suffix(".log"))
        except RunError as error:
            failed.append(str(error))
            continue
        if code or missing:
            failed.append(f"{path}: exit {code}" + (f", no {', '.join(missing)}" if missing else ""))
    if failed:
        raise RunError("; ".join(failed))
