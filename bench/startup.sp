* START-UP RIG
* smashadc/startup.py runs the operating point and the supply ramp of this circuit
* in separate ngspice runs, because the co-simulated logic loads once a run.
.param ts=488.28125n tramp=2u reset_cycles=30 vin_dc=0.25 clock_on=1
.include ../circuit/smash.spice
.option klu

* SUPPLY RAMP AND BIAS
* The DC values give the operating point that sets each node's intended level. The
* ramp starts with every node at zero (uic).
Vdd vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vss vss 0 0
Ibias vdd ibias 5u

* CLOCK, RESET AND INPUT
* The clock is that of the modulator rig (bench/rig.sp): it starts once the supply is
* up, with 0.1 ns edges, and rst_n rises after 30 clocks. A DC input of half full scale starts with rst_n, so the bias and
* common-mode loops settle while the codes and DACs switch. At zero input the codes
* can stay at zero, which would hide a logic that failed to load. The operating
* point has the clock and rst_n low and no differential input. With clock_on=0
* the clock and rst_n stay low through the ramp, which shows the bias and
* common-mode loops starting alone.
Vclock clock_source 0 PWL(0 0 {0.25*ts+0.45n} 0 {0.25*ts+0.55n} {clock_on*vdd} {0.25*ts+0.8n} {clock_on*vdd}
+ {0.25*ts+1.05n} {clock_on*vdd} {0.25*ts+1.3n} {clock_on*vdd} {0.25*ts+1.55n} {clock_on*vdd}
+ {0.25*ts+1.8n} {clock_on*vdd} {0.25*ts+2.05n} {clock_on*vdd} {0.25*ts+2.55n} {clock_on*vdd}
+ {0.25*ts+3.05n} {clock_on*vdd} {0.75*ts+0.45n} {clock_on*vdd} {0.75*ts+0.55n} 0 {ts} 0) r=0 td={4*ts}
Rclock clock_source clk 50
Vreset reset_source 0 PWL(0 0 {reset_cycles*ts} 0 {reset_cycles*ts+1n} {clock_on*vdd})
Rreset reset_source rst_n 1k
Vinp inp_source 0 DC {vdd/2} PWL(0 0 {tramp} {vdd/2} {reset_cycles*ts} {vdd/2} {reset_cycles*ts+20n} {vdd/2+clock_on*vin_dc/2})
Vinn inn_source 0 DC {vdd/2} PWL(0 0 {tramp} {vdd/2} {reset_cycles*ts} {vdd/2} {reset_cycles*ts+20n} {vdd/2-clock_on*vin_dc/2})
Rsourcep inp_source inp 10k
Rsourcen inn_source inn 10k

* MODULATOR
Xdut vdd vss inp inn clk rst_n ibias vcm d1_hi d1_lo d2_hi d2_lo smash
Cvcm vcm 0 1p
Cd1h d1_hi 0 10f
Cd1l d1_lo 0 10f
Cd2h d2_hi 0 10f
Cd2l d2_lo 0 10f
