SMASH modulator, supply ramp with ibias applied
.param ts=488.28125n tramp=2u
.include ../circuit/smash.spice

* SUPPLY RAMP AND BIAS
* The DC value serves the operating point that gives each node its intended level,
* the ramp serves the transient.
Vdd vdd 0 DC {vdd} PWL(0 0 {tramp} {vdd})
Vss vss 0 0
Ibias vdd ibias 5u

* CLOCK, RESET AND INPUT
* The clock stays low and rst_n holds the codes at zero, so only the bias and
* common-mode loops act during the ramp.
Vclock clock_source 0 0
Rclock clock_source clk 50
Vreset reset_source 0 0
Rreset reset_source rst_n 1k
Vinp inp_source 0 DC {vdd/2} PWL(0 0 {tramp} {vdd/2})
Vinn inn_source 0 DC {vdd/2} PWL(0 0 {tramp} {vdd/2})
Rsourcep inp_source inp 10k
Rsourcen inn_source inn 10k

* MODULATOR
Xdut vdd vss inp inn clk rst_n ibias vcm d1_hi d1_lo d2_hi d2_lo smash
Cvcm vcm 0 1p
Cd1h d1_hi 0 10f
Cd1l d1_lo 0 10f
Cd2h d2_hi 0 10f
Cd2l d2_lo 0 10f

.control
save vcm xdut.ib_op1 xdut.ib_ota2 xdut.ib_q1 xdut.ib_q2 xdut.vbp_dac xdut.vbn_dac xdut.u1p xdut.u1n xdut.u2p xdut.u2n
op
set wr_singlescale
set wr_vecnames
wrdata operating.txt vcm xdut.ib_op1 xdut.ib_ota2 xdut.ib_q1 xdut.ib_q2 xdut.vbp_dac xdut.vbn_dac
tran 20n 30u 0 20n
wrdata startup.txt vcm xdut.ib_op1 xdut.ib_ota2 xdut.ib_q1 xdut.ib_q2 xdut.vbp_dac xdut.vbn_dac xdut.u1p xdut.u1n xdut.u2p xdut.u2n
.endc
.end
