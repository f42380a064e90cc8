* MODULATOR RIG
.param ts=488.28125n
.param vin_dc=0 vin_amp=0 fin=2400 reset_cycles=4
.include ../circuit/smash.spice

* SUPPLY AND BIAS
Vdd vdd_source 0 {vdd}
Rsupply vdd_source vdd 2
Vss vss 0 0
Ibias vdd ibias 5u

* CLOCK AND RESET
* Rising edge a quarter clock after each sample instant k*ts, so the codes that
* change on the falling edge are sampled half a clock after they settle.
Vclock clock_source 0 PULSE(0 {vdd} {ts/4} 1n 1n {ts/2-1n} {ts})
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
