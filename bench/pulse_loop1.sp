loop1 charge of +1 against -1 DAC pulses
* SETTINGS OF THE BLOCK BENCHES
.option reltol=1e-4 vntol=1e-4 rshunt=1e9 method=gear

.include ../circuit/bias.spice
.include ../circuit/loop1.spice

.param ts=488.28125n

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias vcm ib_op1 ib_ota2 ib_q1 ib_q2 vbp vbn bias

* INPUTS AT REST THROUGH 10 KOHM PER LEG
Rsp vcm inp 10k
Rsn vcm inn 10k

* RESET, THEN THREE BURSTS OF ALTERNATE +1 AND -1 CODES
* Cell A alone from clock 12, cell B alone from clock 56, both from clock 100, twenty
* pairs each with the edges 2 ns after the clock. The integrator returns to where it
* started after each pair, unless a +1 pulse carries another charge than a -1 pulse:
* a logic edge coupled into nd or pd unequally from the two sides does that.
Vclear clear 0 PWL(0 {vdd} {6*ts} {vdd} {6*ts+0.1n} 0)
Vclear_n clear_n 0 PWL(0 0 {6*ts} 0 {6*ts+0.1n} {vdd})
Vah1 a_hi ah PULSE(0 {vdd} {12*ts+2n} 0.1n 0.1n {ts-0.1n} {2*ts} 20)
Vah2 ah 0 PULSE(0 {vdd} {100*ts+2n} 0.1n 0.1n {ts-0.1n} {2*ts} 20)
Val1 a_lo al PULSE(0 {vdd} {13*ts+2n} 0.1n 0.1n {ts-0.1n} {2*ts} 20)
Val2 al 0 PULSE(0 {vdd} {101*ts+2n} 0.1n 0.1n {ts-0.1n} {2*ts} 20)
Vbh1 b_hi bh PULSE(0 {vdd} {56*ts+2n} 0.1n 0.1n {ts-0.1n} {2*ts} 20)
Vbh2 bh 0 PULSE(0 {vdd} {100*ts+2n} 0.1n 0.1n {ts-0.1n} {2*ts} 20)
Vbl1 b_lo bl PULSE(0 {vdd} {57*ts+2n} 0.1n 0.1n {ts-0.1n} {2*ts} 20)
Vbl2 bl 0 PULSE(0 {vdd} {101*ts+2n} 0.1n 0.1n {ts-0.1n} {2*ts} 20)

* DEVICE UNDER TEST
Xdut vdd 0 inp inn u1p u1n a_hi a_lo b_hi b_lo vcm ib_op1 vbp vbn clear clear_n loop1
Cloadp u1p 0 100f
Cloadn u1n 0 100f

.control
set num_threads=1
save u1p u1n
tran 1n 70.3125u 0 10n
let u1 = v(u1p) - v(u1n)
let ts = 488.28125e-9

* Each burst: the drift of U1 over its twenty pairs against twenty times the step of its
* first pulse, both read half a clock into the rest before and after it. A burst that
* can't be read keeps 1000%.
let start = vector(3)
let start[0] = 12
let start[1] = 56
let start[2] = 100
let asymmetry = vector(3)
let asymmetry[0] = 1000
let asymmetry[1] = 1000
let asymmetry[2] = 1000
let k = 0
while k < 3
  let t_before = (start[k] - 0.5) * ts
  let t_step = (start[k] + 1) * ts + 2e-9
  let t_after = (start[k] + 40.5) * ts
  meas tran u_before find u1 at=$&t_before
  meas tran u_step find u1 at=$&t_step
  meas tran u_after find u1 at=$&t_after
  let asymmetry[k] = 100 * abs(u_after - u_before) / (20 * abs(u_step - u_before))
  let k = k + 1
end
let asymmetry_a_pct = asymmetry[0]
let asymmetry_b_pct = asymmetry[1]
let asymmetry_ab_pct = asymmetry[2]
let pulse_asymmetry_pct = vecmax(asymmetry)
print asymmetry_a_pct asymmetry_b_pct asymmetry_ab_pct pulse_asymmetry_pct
.endc
.end
