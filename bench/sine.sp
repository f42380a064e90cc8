SMASH modulator, -3 dBFS sine through 10 kOhm
.include rig.sp
.include source_sine.sp
.param vin_amp={0.5*pow(10,-3/20)} fin=2400
.param settle_cycles=42 record=2560
.param cycles={reset_cycles+settle_cycles+record}

.save v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) v(xdut.a_hi) v(xdut.a_lo) v(xdut.b_hi) v(xdut.b_lo)
.save v(xdut.u1p) v(xdut.u1n) v(xdut.u2p) v(xdut.u2n) i(vdd) v(vdd)
.tran {ts} {(cycles+1)*ts} 0 20n uic

.control
run

* POWER AND SWINGS
* The measurements run here, after the analysis. A .meas line in the netlist makes
* batch ngspice run the whole transient a second time, with the co-simulated logic
* already spent. The window is clocks 72 to 2632, after reset and settling.
meas tran supply_current avg i(vdd) from=35.15625u to=1285.15625u
meas tran vdd_v avg v(vdd) from=35.15625u to=1285.15625u
let u1 = v(xdut.u1p) - v(xdut.u1n)
let u2 = v(xdut.u2p) - v(xdut.u2n)
meas tran u1_max max u1 from=35.15625u to=1285.15625u
meas tran u1_min min u1 from=35.15625u to=1285.15625u
meas tran u2_max max u2 from=35.15625u to=1285.15625u
meas tran u2_min min u2 from=35.15625u to=1285.15625u
let power_uw = -supply_current*vdd_v*1e6
let u1_peak_v = (abs(u1_max) + abs(u1_min) + abs(abs(u1_max) - abs(u1_min))) / 2
let u2_peak_v = (abs(u2_max) + abs(u2_min) + abs(abs(u2_max) - abs(u2_min))) / 2
* Linear range taken as the supply less 0.15 V of saturation at each output device.
let swing_range_v = vdd_v - 0.3
print power_uw u1_peak_v u2_peak_v swing_range_v

linearize v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) v(xdut.a_hi) v(xdut.a_lo) v(xdut.b_hi) v(xdut.b_lo)
set wr_singlescale
set wr_vecnames
wrdata codes.txt v(d1_hi) v(d1_lo) v(d2_hi) v(d2_lo) v(xdut.a_hi) v(xdut.a_lo) v(xdut.b_hi) v(xdut.b_lo)
.endc
.end
