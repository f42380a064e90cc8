SMASH modulator, zero input, weighted mean over 400 cycles after 50
.include rig.sp
.include source_sine.sp
.param cycles=481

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
