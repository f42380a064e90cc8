* MODULATOR RIG
.param ts=488.28125n
.param vin_dc=0 vin_amp=0 fin=2400 reset_cycles=30
.include ../circuit/smash.spice
.option klu

* SUPPLY AND BIAS
* Runs start with every node at zero (uic) and ramp the supply. The operating
* point of the clocked loops needs minutes of source stepping and lands with the
* integrators at their rails.
Vdd vdd 0 PWL(0 0 1u {vdd})
Vss vss 0 0
Ibias vdd ibias 5u

* CLOCK AND RESET
* rst_n holds the codes at zero until the bias and common-mode loops have
* settled (11 us at typical in the startup bench). The clock starts once the
* supply is up. Its rising edge crosses vdd/2 a quarter clock plus 0.5 ns after
* each sample instant k*ts, so the codes that change on the falling edge are
* sampled half a clock after they settle.
* The clock pin is driven by a core buffer, so its edges take 0.1 ns. The clock is
* a repeating PWL, and each of its points is a breakpoint of the simulator:
* - its period starts in the low phase, a quarter clock before the rising edge.
*   ngspice's PULSE source loses the breakpoint at the end of a rising edge
*   whenever floor((t - td)/per) rounds down at the start of a period, about half
*   the edges beyond 2^-11 s (scripts/pulse_breakpoints.py), and one step then
*   spans the switching of the clock buffers (doc/runtime.rst);
* - the flat points every 0.25 ns for 1.5 ns after the end of the rising edge, and
*   2 ns and 2.5 ns after it, restart the step while the comparators integrate and
*   regenerate. Steps of 0.15 ns to 0.25 ns there made Newton diverge at slow_cold.
Vclock clock_source 0 PWL(0 0 {0.25*ts+0.45n} 0 {0.25*ts+0.55n} {vdd} {0.25*ts+0.8n} {vdd} {0.25*ts+1.05n} {vdd}
+ {0.25*ts+1.3n} {vdd} {0.25*ts+1.55n} {vdd} {0.25*ts+1.8n} {vdd} {0.25*ts+2.05n} {vdd} {0.25*ts+2.55n} {vdd}
+ {0.25*ts+3.05n} {vdd} {0.75*ts+0.45n} {vdd} {0.75*ts+0.55n} 0 {ts} 0) r=0 td={4*ts}
Rclock clock_source clk 50
Vreset reset_source 0 PWL(0 0 {reset_cycles*ts} 0 {reset_cycles*ts+1n} {vdd})
Rreset reset_source rst_n 1k

* MODULATOR
Xdut vdd vss inp inn clk rst_n ibias vcm d1_hi d1_lo d2_hi d2_lo smash
Cvcm vcm 0 1p
Cd1h d1_hi 0 10f
Cd1l d1_lo 0 10f
Cd2h d2_hi 0 10f
Cd2l d2_lo 0 10f
