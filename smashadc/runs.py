"""Whole-modulator ngspice runs for command benches, through the header and netlist of the sign-off run."""

import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TS = 488.28125e-9
STDCELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk"), "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice")
RESET_CYCLES = 30
FATAL = re.compile(r"^\s*(error|fatal)\b|timestep too small|simulation\(s\) aborted|"
                   r"unable to open|undefined parameter|could not find", re.I | re.M)


class RunError(RuntimeError):
    pass


def deck(title, folder, params, cycles):
    """A transient of the modulator rig that writes one sample of each code bit a clock."""
    header, netlist = os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"]
    lines = [
        title,
        f'.include "{header}"',
        f'.include "{netlist}"',
        # Standard cells of the unlisted blocks (quantizer, smash), which the netlist leaves out.
        f'.include "{STDCELLS}"',
        f'.include "{ROOT / "bench" / "rig.sp"}"',
        f'.include "{ROOT / "bench" / "source_sine.sp"}"',
        *(f".param {name}={value}" for name, value in params.items()),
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
    ]
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "run.sp"
    path.write_text("\n".join(lines) + "\n")
    return path


def run_all(decks):
    """Run the decks side by side, one ngspice thread each; raise RunError if any fails."""
    running = [(path, subprocess.Popen(["ngspice", "-b", path.name], cwd=path.parent, stdout=open(path.with_suffix(".log"), "w"),
                                       stderr=subprocess.STDOUT)) for path in decks]
    failed = []
    for path, process in running:
        code = process.wait()
        text = path.with_suffix(".log").read_text(errors="replace")
        found = FATAL.search(text)
        if code or found or not (path.parent / "codes.txt").is_file():
            failed.append(f"{path}: exit {code}" + (f", '{found[0].strip()}'" if found else ""))
    if failed:
        raise RunError("; ".join(failed))
