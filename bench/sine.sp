SMASH modulator, -3 dBFS sine through 10 kOhm
.include rig.sp
.include source_sine.sp
.param vin_amp={0.5*pow(10,-3/20)} fin=2400
.param settle_cycles=42 record=2560
.param cycles={reset_cycles+settle_cycles+record}

.save v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) v(xdut.a_hi) v(xdut.a_lo) v(xdut.b_hi) v(xdut.b_lo)
.save v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) i(vdd)
.tran {ts} {(cycles+1)*ts} 0 20n uic

* POWER AND SWINGS
.meas tran supply_current avg i(vdd) from={(reset_cycles+settle_cycles)*ts} to={cycles*ts}
.meas tran power_uw param='-supply_current*vdd*1e6'
.meas tran u1_max max v(xdut.u1p,xdut.u1n) from={(reset_cycles+settle_cycles)*ts} to={cycles*ts}
.meas tran u1_min min v(xdut.u1p,xdut.u1n) from={(reset_cycles+settle_cycles)*ts} to={cycles*ts}
.meas tran u2_max max v(xdut.u2p,xdut.u2n) from={(reset_cycles+settle_cycles)*ts} to={cycles*ts}
.meas tran u2_min min v(xdut.u2p,xdut.u2n) from={(reset_cycles+settle_cycles)*ts} to={cycles*ts}
.meas tran u1_peak_v param='max(abs(u1_max),abs(u1_min))'
.meas tran u2_peak_v param='max(abs(u2_max),abs(u2_min))'
* Linear range taken as the supply less 0.15 V of saturation at each output device.
.meas tran swing_range_v param='vdd-0.3'

.control
run
linearize v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) v(xdut.a_hi) v(xdut.a_lo) v(xdut.b_hi) v(xdut.b_lo)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) v(xdut.a_hi) v(xdut.a_lo) v(xdut.b_hi) v(xdut.b_lo)
.endc
.end
