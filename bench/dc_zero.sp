SMASH modulator, zero input, weighted mean over 400 cycles after 50
.include rig.sp
.include source_sine.sp
.param record=481 check_cycles=12
.param cycles={record+check_cycles}

* RESPONSE CHECK
* At zero input the codes can stay at zero through the whole record, as they do when
* the logic fails to load. A pulse of three quarters of full scale after the record must
* move them, and leaves the weighted mean alone. Its code of 1.2 is more than D1 alone
* can carry, so D2 must move too. 18.75 uA into 10 kOhm is 0.1875 V on each leg.
Icheck inn inp PULSE(0 18.75u {record*ts} 1n 1n {check_cycles*ts} 1)

.save v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo)
.tran {ts} {(cycles+1)*ts} 0 20n uic

.control
run
linearize v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo)
.endc
.end
