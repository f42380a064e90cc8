# Output logic

## Design

`rtl/smash_out.sv` captures the macro's codes on the rising clock edge, half a clock after
dem has changed them on the falling edge. D1 and D2 come out as 2-bit two's complement,
y = D1 + D2 as 3 bits, and ovf is asserted from the 16th clock on which D2 holds the same
nonzero value, for as long as it holds it. A saturating 5-bit count sets ovf. hi and lo both
high is not a legal code and reads as 0, as dem reads it. rst_n clears every register
asynchronously.

`rtl/smash_logic.sv` joins dem and smash_out for the flow.

## Checks

The logic bench (`scripts/logic.sh`) runs two self-checking Icarus testbenches against
reference models written apart from the RTL, for dem and for smash_out, at RTL and on the
Yosys gate netlist, and a reset test that counts unknown outputs after reset. The smash_out
testbench drives every code pair, legal or not, holds of D2 at -1, 0 and +1 for 14 to 18
clocks, and 1,500 random runs, with a reset in the middle. Before the planted fault was
written, six edited copies of the RTL (ovf at 15 and at 17 clocks and a missing reset among
them) were each caught, the missing reset as unknown outputs.

`flow/run.sh` takes smash_logic through the stock OpenROAD-flow-scripts flow of the kit at
the 2.048 MHz clock, then times the routed design in a fresh OpenROAD session at the slow
(1.08 V, 125 C) and at the fast (1.32 V, -40 C) Liberty with a 5% derate on cells and
nets. The flow bench of the CI run of f3ec8da gave:

| figure | slow | fast |
| --- | --- | --- |
| setup slack | 144.9 ns | 145.7 ns |
| hold slack | 0.319 ns | 0.091 ns |
| router violations | 0 | |

The worst hold path is the removal check of rst_n into a smash_out register at the fast
corner, with the minimum input delay at 0. Without the derate that slack was 0.107 ns in a
run outside CI.
Both corners use the flow's nominal extraction with the derate, not a separate minimum and
maximum RC. The flow's own gate netlist is not simulated, and its GDS is not checked for
DRC or LVS.

## Planted fault

`tests/faults/smash_out_unsigned_sum.patch` zero-extends D2 into y, so a D2 of -1 adds +3.
The logic bench reads 4996 failures on it.

## Design failures

- The first flow run stopped at synthesis with STA-0171, a syntax error in the Yosys
  netlist. Cause: output ports declared `signed`, which OpenROAD's timer cannot read there.
  Fix: plain port vectors, with the two's complement stated in the comments (`flow/run.sh`).
