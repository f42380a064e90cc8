#!/bin/sh
# Usage: scripts/logic.sh   (from anywhere; results go to build/logic)
set -eu
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT is not set}"
MODELS=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog
OUT=build/logic
rm -rf "$OUT"
mkdir -p "$OUT"

for tool in yosys iverilog vvp python3; do
    command -v $tool >/dev/null || { echo "logic.sh: $tool is not on PATH" >&2; exit 2; }
done

# SYNTHESIS
scripts/synth_dem.sh "$OUT" || { echo "logic.sh: synthesis of dem failed" >&2; exit 2; }
scripts/synth_smash_out.sh "$OUT" || { echo "logic.sh: synthesis of smash_out failed" >&2; exit 2; }

# COMPILE
# The kit's models make Icarus print "sorry" for ifnone timing paths, which it
# ignores, so the compiler output goes to a log and only its status is used.
for block in dem smash_out; do
    iverilog -g2012 -o "$OUT/${block}_rtl.vvp" "tests/logic/${block}_tb.sv" "rtl/$block.sv" \
        >"$OUT/${block}_rtl_compile.log" 2>&1 || { cat "$OUT/${block}_rtl_compile.log" >&2; exit 2; }
    iverilog -g2012 -o "$OUT/${block}_gates.vvp" "tests/logic/${block}_tb.sv" "$OUT/${block}_gates.v" \
        "$MODELS/sg13g2_stdcell.v" "$MODELS/sg13g2_udp.v" \
        >"$OUT/${block}_gates_compile.log" 2>&1 ||
        { grep -v "^.*: sorry: ifnone" "$OUT/${block}_gates_compile.log" >&2; exit 2; }
done

# SIMULATION
failures=0
unknowns=0
for block in dem smash_out; do
    block_failures=0
    block_unknowns=0
    for netlist in rtl gates; do
        run=${block}_$netlist
        vvp -n "$OUT/$run.vvp" >"$OUT/$run.log" 2>&1 || { tail "$OUT/$run.log" >&2; exit 2; }
        count=$(sed -n "s/^${block}_tb: failures = \([0-9][0-9]*\)\$/\1/p" "$OUT/$run.log")
        unknown=$(sed -n "s/^${block}_tb: reset_unknowns = \([0-9][0-9]*\)\$/\1/p" "$OUT/$run.log")
        if [ -z "$count" ] || [ -z "$unknown" ]; then
            echo "logic.sh: the $run run printed no result" >&2
            exit 2
        fi
        grep "^${block}_tb: [0-9]" "$OUT/$run.log" | sed "s/^/$netlist: /" || true
        block_failures=$((block_failures + count))
        block_unknowns=$((block_unknowns + unknown))
    done
    echo "${block}_failures = $block_failures"
    echo "${block}_reset_unknowns = $block_unknowns"
    failures=$((failures + block_failures))
    unknowns=$((unknowns + block_unknowns))
done

# CO-SIMULATION PORTS
# The modulator benches bind dem's d_cosim instance by position, so an instance
# whose order differs from the module's cross-wires the codes without an error.
ports=$(python3 scripts/cosim_ports.py) || { echo "logic.sh: the port check did not run" >&2; exit 2; }
mismatches=$(printf '%s\n' "$ports" | sed -n 's/^port_mismatches = \([0-9][0-9]*\)$/\1/p')
[ -n "$mismatches" ] || { echo "logic.sh: the port check printed no result" >&2; exit 2; }
printf '%s\n' "$ports" | grep -v "^port_mismatches" || true
echo "port_mismatches = $mismatches"
failures=$((failures + mismatches))

echo "failures = $failures"
echo "reset_unknowns = $unknowns"
