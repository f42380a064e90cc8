loop1 common-mode to differential conversion
* SETTINGS OF THE BLOCK BENCHES
.option reltol=1e-4 vntol=1e-4 rshunt=1e9

.include ../circuit/bias.spice
.include ../circuit/loop1.spice

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias vcm ib_op1 ib_ota2 ib_q1 ib_q2 vbp vbn bias

* CODES HELD AT ZERO
Vah a_hi 0 0
Val a_lo 0 0
Vbh b_hi 0 0
Vbl b_lo 0 0

* COMMON-MODE INPUT THROUGH 10 KOHM PER LEG
* The front end drives both legs with the same signal. A common-mode current
* reaches the outputs through C1, so any difference between the legs of C1
* (or of Rin) turns it into a differential signal that the modulator converts.
* A DC servo, open above a nanohertz, holds U1 at balance as the modulator's
* loop does, so the figure is the AC conversion alone.
Vcmin cmin 0 dc {vdd/2} ac 1
Eu uerr 0 u1p u1n 1
Rf uerr uf 1g
Cf uf 0 1
Einp inps cmin uf 0 -500
Einn inns cmin uf 0 500
Rsp inps inp 10k
Rsn inns inn 10k

* DEVICE UNDER TEST
Xdut vdd 0 inp inn u1p u1n a_hi a_lo b_hi b_lo vcm ib_op1 vbp vbn 0 vdd loop1
Cloadp u1p 0 100f
Cloadn u1n 0 100f

.control
set num_threads=1
op
let op_ok = 1
if abs(v(u1p) - v(vcm)) > 0.05
  let op_ok = 0
  echo op check failed: u1p is more than 50 mV from vcm
end
if abs(v(u1n) - v(vcm)) > 0.05
  let op_ok = 0
  echo op check failed: u1n is more than 50 mV from vcm
end
print op_ok
if op_ok > 0
  ac lin 1 8k 8k
  * 1e-10 keeps the figure finite for legs that match exactly
  let ratio = abs(v(u1p) - v(u1n)) / abs(v(cmin)) + 1e-10
  let cm_rejection_db = -20 * log10(ratio)
  print cm_rejection_db
end
.endc
.end
