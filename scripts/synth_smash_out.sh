#!/bin/sh
# Usage: scripts/synth_smash_out.sh OUTDIR
set -eu
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT is not set}"
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY=$STDCELL/lib/sg13g2_stdcell_typ_1p20V_25C.lib

OUT=${1:?usage: scripts/synth_smash_out.sh OUTDIR}
mkdir -p "$OUT"

yosys -q -l "$OUT/smash_out_yosys.log" -p "
read_liberty -lib $LIBERTY
read_verilog -sv rtl/smash_out.sv
synth -top smash_out -flatten
dfflibmap -liberty $LIBERTY
opt
abc -liberty $LIBERTY
opt_clean -purge
check -assert
tee -o $OUT/smash_out_stat.txt stat -liberty $LIBERTY
write_verilog -noattr $OUT/smash_out_gates.v
"
