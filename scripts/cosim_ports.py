"""Checks that the d_cosim instance of dem lists its ports in the order of the module's declaration."""

import re
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


class PortError(ValueError):
    pass


def module_ports(verilog, module):
    """(inputs, outputs) of a module with ANSI port declarations, in declaration order."""
    match = re.search(rf"\bmodule\s+{re.escape(module)}\s*\((.*?)\);", verilog, re.S)
    if not match:
        raise PortError(f"no module {module}")
    inputs, outputs = [], []
    for declaration in re.sub(r"//[^\n]*", "", match[1]).split(","):
        words = declaration.split()
        if not words:
            raise PortError(f"module {module}: an empty port declaration")
        if words[0] not in ("input", "output"):
            raise PortError(f"module {module}: cannot read the port declaration {declaration.strip()!r}")
        (inputs if words[0] == "input" else outputs).append(words[-1])
    return inputs, outputs


def instance_ports(spice, instance):
    """(inputs, outputs) of a d_cosim instance line, with continuation lines joined."""
    text = re.sub(r"\n\+", " ", spice)
    match = re.search(rf"(?im)^{re.escape(instance)}\s+\[([^\]]*)\]\s*\[([^\]]*)\]\s*(\S+)\s+(\S+)", text)
    if not match:
        raise PortError(f"no instance {instance} with an input and an output vector")
    return match[1].split(), match[2].split()


def bridge_problems(spice, instance, suffix, reading):
    """Lines naming each bridge position whose logic-side node is not its analog node's name plus suffix."""
    analog, logic = instance_ports(spice, instance)
    if not reading:
        analog, logic = logic, analog
    problems = [f"{instance}: {len(analog)} analog and {len(logic)} logic nodes"] if len(analog) != len(logic) else []
    problems += [f"{instance} {position}: {node} is bridged to {bridged}"
                 for position, (node, bridged) in enumerate(zip(analog, logic))
                 if bridged.lower() != (node + suffix).lower()]
    return problems


def compare(verilog, spice, module="dem", instance="Alogic", suffix="_l"):
    """Lines naming each position where the instance, its bridges and the module disagree."""
    inputs, outputs = module_ports(verilog, module)
    instance_inputs, instance_outputs = instance_ports(spice, instance)
    problems = bridge_problems(spice, "Aread", suffix, True) + bridge_problems(spice, "Adrive", suffix, False)
    for kind, declared, bound in (("input", inputs, instance_inputs), ("output", outputs, instance_outputs)):
        if len(declared) != len(bound):
            problems.append(f"{kind}s: the module has {len(declared)}, the instance {len(bound)}")
        for position, (name, node) in enumerate(zip(declared, bound)):
            if node.lower() != (name + suffix).lower():
                problems.append(f"{kind} {position}: the module has {name}, the instance binds {node}")
    return problems


def main():
    try:
        problems = compare((ROOT / "rtl" / "dem.sv").read_text(), (ROOT / "circuit" / "dem.spice").read_text())
    except (OSError, PortError) as error:
        print(f"error: {error}", file=sys.stderr)
        return 2
    for line in problems:
        print(line)
    print(f"port_mismatches = {len(problems)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
