SMASH modulator, 1.2 times full scale for 100 cycles, then zero
.include rig.sp
.param cycles=331 start_at={reset_cycles*ts} step_at={(reset_cycles+100)*ts}

* OVERLOAD INPUT THROUGH 10 KOHM PER LEG
* 0.6 V differential from the rise of rst_n for 100 clocks, then zero.
Vinp inp_source 0 PWL(0 0 1u {vdd/2} {start_at} {vdd/2} {start_at+20n} {vdd/2+0.3} {step_at} {vdd/2+0.3} {step_at+20n} {vdd/2})
Vinn inn_source 0 PWL(0 0 1u {vdd/2} {start_at} {vdd/2} {start_at+20n} {vdd/2-0.3} {step_at} {vdd/2-0.3} {step_at+20n} {vdd/2})
Rsourcep inp_source inp 10k
Rsourcen inn_source inn 10k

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
