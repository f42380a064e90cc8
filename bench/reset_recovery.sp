SMASH modulator, full scale applied through reset
.include rig.sp
.param vin_fs=0.5
.param record=128
.param cycles={reset_cycles+1+record}

* FULL-SCALE INPUT THROUGH 10 KOHM PER LEG
* The front end drives the input from the start, and both legs follow the supply
* ramp. While rst_n is low the codes stay at zero and the input current flows
* through the reset switches, which hold U1 and U2 near zero.
Vinp inp_source 0 PWL(0 0 1u {vdd/2+vin_fs/2})
Vinn inn_source 0 PWL(0 0 1u {vdd/2-vin_fs/2})
Rsourcep inp_source inp 10k
Rsourcen inn_source inn 10k

* TRACKING
* The codes track the input from clock n after the release of rst_n when every
* 16-clock running mean of D1+D2 from n on lies within the tolerance of the mean of
* the last 64 clocks, and U1 and U2 stay within 0.6 V and 0.45 V from n on. The
* tolerance is the largest distance from that mean of a running mean starting in
* those 64 clocks, and no less than 0.1. A distance beyond 3 codes in 16 clocks means
* the codes never settled, and gives no figure.

.save v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n)
.tran {ts} {(cycles+1)*ts} 0 20n uic

.control
run
let u1 = v(xdut.u1p) - v(xdut.u1n)
let u2 = v(xdut.u2p) - v(xdut.u2n)
linearize v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) u1 u2
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) u1 u2
.endc
.end
