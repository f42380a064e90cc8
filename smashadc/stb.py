"""The loop-1 stability command bench, with its probe copy made from the loop1 that the sign-off run simulates."""

import os
import re
import sys
from pathlib import Path

from . import runs

BENCH = runs.ROOT / "bench" / "stb_loop1.sp"
SECTION = re.compile(r"(?ms)^\* PROBE COPIES, generated.*?^\* END OF PROBE COPIES[^\n]*")
FIGURE = re.compile(r"^\s*(op_ok|pm_diff_deg|pm_cm_deg|ugf_diff_hz|ugf_cm_hz)\s*=\s*(\S+)", re.M)
MOS = {"sg13_lv_nmos", "sg13_lv_pmos"}
CAPACITORS = {"cap_cmim"}

# The break sits at the output stage of opamp1, which both the differential and the
# common-mode loop pass through: its driver transistors (gates on the first-stage
# outputs or on the bias line) and its Miller capacitors (to the nulling resistors)
# move from the outputs to dp and dn, while the common-mode sensing, C1 and the load stay.
DRIVER_GATES = ("xp", "xn")
BIAS = "bias"  # a port of both opamp1 and loop1, so a flat loop1 keeps its name
MILLER_PLATES = ("zp", "zn")


class ProbeError(ValueError):
    pass


def statements(text):
    """SPICE lines with continuations joined, comments and inline comments dropped."""
    joined = []
    for line in text.splitlines():
        line = re.sub(r"\s+\$.*$", "", line).rstrip()
        if line.startswith("+") and joined:
            joined[-1] += " " + line[1:].strip()
        elif line and not line.startswith("*"):
            joined.append(line)
    return joined


def subcircuit(text, name):
    """(ports, element lines) of .subckt name in text, or None."""
    lines, body = statements(text), None
    for line in lines:
        words = line.split()
        low = [word.lower() for word in words]
        if body is None and low[:1] == [".subckt"] and len(low) > 1 and low[1] == name:
            ports, body = [word for word in words[2:] if "=" not in word], []
        elif body is not None and low[:1] == [".ends"]:
            return ports, body
        elif body is not None and not low[0].startswith(".inc"):
            body.append(line)
    return None


def terminals(words):
    """Indices of the terminal words of an instance line, and its model or subcircuit name."""
    plain = [index for index, word in enumerate(words) if "=" not in word]
    return plain[1:-1], words[plain[-1]].lower()


def break_output_stage(elements, outputs, prefix=""):
    """Elements with the output stage moved from outputs {node: new node}; prefix names opamp1's own nets.

    Each output must lose at least one driver transistor of each polarity and one Miller
    capacitor, or the copy would measure a loop that the circuit does not have.
    """
    gates = {prefix + name for name in DRIVER_GATES} | {BIAS}
    plates = {prefix + name for name in MILLER_PLATES}
    outputs = {node.lower(): new for node, new in outputs.items()}
    moved = {(node, kind): 0 for node in outputs for kind in ("sg13_lv_nmos", "sg13_lv_pmos", "miller")}
    copy = []
    for line in elements:
        words = line.split()
        if not words[0].lower().startswith("x"):
            copy.append(line)
            continue
        places, model = terminals(words)
        nets = [words[index].lower() for index in places]
        if model in MOS and len(nets) == 4 and nets[1] in gates:
            kind, reach = model, (0, 2)
        elif model in CAPACITORS and len(nets) == 2 and set(nets) & plates:
            kind, reach = "miller", (0, 1)
        else:
            copy.append(line)
            continue
        for position in reach:
            node = nets[position]
            if node in outputs:
                words[places[position]] = outputs[node]
                moved[(node, kind)] += 1
        copy.append(" ".join(words))
    missing = [f"{kind} on {node}" for (node, kind), count in moved.items() if count == 0]
    if missing:
        raise ProbeError("the output stage has no " + ", ".join(missing))
    return copy


def probe_copies(netlist_text, loop1_text, opamp1_text):
    """The probe section for bench/stb_loop1.sp.

    A drawn loop1 comes from the extraction as one flat subcircuit, in which opamp1's nets
    carry the instance name (xop_xp). A schematic loop1 keeps opamp1 as a subcircuit.
    """
    drawn = subcircuit(netlist_text, "loop1")
    lines = ["* PROBE COPIES, made by smashadc.stb from the loop1 of this run"]
    if drawn:
        ports, elements = drawn
        body = break_output_stage(elements, {"u1p": "dp", "u1n": "dn"}, prefix="xop_")
        lines += [f".subckt loop1_stb {' '.join(ports)} dp dn", *body, ".ends loop1_stb"]
    else:
        opamp = subcircuit(netlist_text, "opamp1") or subcircuit(opamp1_text, "opamp1")
        loop = subcircuit(loop1_text, "loop1")
        if not opamp or not loop:
            raise ProbeError("neither the netlist nor the circuit files define loop1 and opamp1")
        ports, elements = opamp
        body = break_output_stage(elements, {"outp": "dp", "outn": "dn"})
        lines += [f".subckt opamp1_stb {' '.join(ports)} dp dn", *body, ".ends opamp1_stb", ""]
        ports, elements = loop
        instances = []
        for line in elements:
            words = line.split()
            if words[0].lower() == "xop":
                places, _ = terminals(words)
                words = [words[0], *(words[index] for index in places), "dp", "dn", "opamp1_stb"]
            instances.append(" ".join(words))
        if not any(line.split()[0].lower() == "xop" for line in elements):
            raise ProbeError("loop1 has no instance Xop of opamp1")
        lines += [f".subckt loop1_stb {' '.join(ports)} dp dn", *instances, ".ends loop1_stb"]
    lines.append("* END OF PROBE COPIES")
    return "\n".join(lines)


def main(argv=()):
    folder = Path(os.environ["SIGNOFF_DIR"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
    circuit = runs.ROOT / "circuit"
    try:
        section = probe_copies(netlist, (circuit / "loop1.spice").read_text(), (circuit / "opamp1.spice").read_text())
        title = BENCH.read_text().split("\n", 1)[0]
        deck = runs.write_deck(folder / "run.sp", title, [BENCH], [])
        text = deck.read_text()
        if not SECTION.search(text):
            raise ProbeError(f"{BENCH} has no probe section")
        # The bench's own title line comes through the inlining as an element line.
        head, body = text.split("\n", 1)
        body = body.replace(title + "\n", "* " + title + "\n", 1)
        deck.write_text(head + "\n" + SECTION.sub(lambda _: section, body))
        runs.run_all([deck], outputs=())
        log = deck.with_suffix(".log").read_text(errors="replace")
    except (ProbeError, runs.RunError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    figures = dict(FIGURE.findall(log))
    if "op_ok" not in figures:
        print("error: the bench printed no op_ok", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
