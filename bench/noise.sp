front end noise
* SETTINGS OF THE BLOCK BENCHES
* The settings under which these benches were designed and their figures recorded.
.option reltol=1e-4 trtol=1 itl4=100 vntol=1e-4 rshunt=1e9

.include ../circuit/bias.spice
.include ../circuit/loop1.spice
.include ../circuit/loop2.spice
.include ../circuit/quantizer.spice
.param code=2 cline=1e-18

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias vcm ib_op1 ib_ota2 ib_q1 ib_q2 vbp vbn bias

* HELD CODES
Vah a_hi 0 {vdd*(code>0)}
Val a_lo 0 {vdd*(code<0)}
Vbh b_hi 0 {vdd*(code>0)}
Vbl b_lo 0 {vdd*(code<0)}
Veh e_hi 0 0
Vel e_lo 0 0
Vch c_hi 0 0
Vcl c_lo 0 0
Vclk clk 0 0

* LINE SILENCER
* With cline at a farad the DAC lines carry no noise in band, which gives the lines' share by difference.
Cqn vbn 0 {cline}
Cqp vbp vdd {cline}

* INPUT WITH DC SERVOS
* The second loop's codes stay at zero, because their +2 would pull U1 off balance. The outer servo sets the U1 target that holds U2 at balance.
Eu2 u2err 0 u2p u2n -10
Ru2 u2err u1t 1g
Cu2 u1t 0 1
Eu uerr 0 u1p u1n 1
Eut uerr2 0 uerr u1t 1
Rf uerr2 uf 1g
Cf uf 0 1
Vcmin cmin 0 {vdd/2}
Einp inps cmin uf 0 -500
Einn inns cmin uf 0 500
Vdiff inpa inps dc 0 ac 1
Rsp inpa inp 10k
Rsn inns inn 10k

* DEVICE UNDER TEST
Xl vdd 0 inp inn u1p u1n a_hi a_lo b_hi b_lo vcm ib_op1 vbp vbn 0 vdd loop1
Xl2 vdd 0 u1p u1n u2p u2n e_hi e_lo c_hi c_lo vcm ib_ota2 0 vdd loop2
Xq1 vdd 0 clk u1p u1n vcm ib_q1 q1_hi q1_lo quantizer
Xq2 vdd 0 clk u2p u2n vcm ib_q2 q2_hi q2_lo quantizer

.control
set num_threads=1
let op_ok = 1
let worst = 0
let full = 0

* code +2, then 0, then +2 with silent lines
foreach run 1 2 3
  if $run = 2
    alterparam code=0
    reset
  end
  if $run = 3
    alterparam code=2
    alterparam cline=1
    reset
  end
  op
  if abs(v(u1p) - v(vcm)) > 0.05
    let op_ok = 0
    echo op check failed: u1p is more than 50 mV from vcm
  end
  if abs(v(u1n) - v(vcm)) > 0.05
    let op_ok = 0
    echo op check failed: u1n is more than 50 mV from vcm
  end
  if v(xl.xop.tail) < 0.1
    let op_ok = 0
    echo op check failed: input tail below 0.1 V
  end
  if v(xl.xa.nd) < 0.3
    let op_ok = 0
    echo op check failed: NMOS DAC element below 0.3 V
  end
  if v(vdd) - v(xl.xa.pd) < 0.3
    let op_ok = 0
    echo op check failed: PMOS DAC element below 0.3 V
  end
  noise v(u1p,u1n) Vdiff dec 20 1 8k
  let vin = inoise_total * 1e6
  print vin
  if $run = 1
    let full = vin
  end
  if $run = 3
    let quiet = vin
  end
  if vin > worst
    let worst = vin
  end
end
print op_ok
if op_ok > 0
  let input_uvrms = worst
  let dacbias_uvrms = sqrt(full^2 - quiet^2)
  print input_uvrms
  print dacbias_uvrms
end
.endc
.end
