#!/bin/sh
# Usage: scripts/synth_dem.sh OUTDIR
set -eu
cd "$(dirname "$0")/.."

: "${PDK_ROOT:?PDK_ROOT is not set}"
STDCELL=$PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIBERTY=$STDCELL/lib/sg13g2_stdcell_typ_1p20V_25C.lib

OUT=${1:?usage: scripts/synth_dem.sh OUTDIR}
mkdir -p "$OUT"

# The output ports are renamed during mapping so that the DAC ports keep the
# register outputs and d1, d2 are the ones that get a buffer. Yosys keeps the
# alphabetically first name of an aliased net as its driver.
yosys -q -l "$OUT/yosys.log" -p "
read_liberty -lib $LIBERTY
read_verilog -sv rtl/dem.sv
synth -top dem -flatten
cd dem
rename d1_hi zd1_hi
rename d1_lo zd1_lo
rename d2_hi zd2_hi
rename d2_lo zd2_lo
dfflibmap -liberty $LIBERTY
opt
abc -liberty $LIBERTY
opt_clean -purge
insbuf -buf sg13g2_buf_1 A X
rename zd1_hi d1_hi
rename zd1_lo d1_lo
rename zd2_hi d2_hi
rename zd2_lo d2_lo
cd ..
check -assert
tee -o $OUT/stat.txt stat -liberty $LIBERTY
write_verilog -noattr $OUT/dem_gates.v
"
