dac cell matching and edges
.include ../circuit/bias.spice
.include ../circuit/dac_cell.spice
.param ts=488.28125n iu=1.5625u
* The edge figures need tighter settings than the whole-modulator runs.
.option reltol=1e-4

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias vcm ib_op1 ib_ota2 ib_q1 ib_q2 vbp vbn bias
Vop1 ib_op1 0 0.4
Vota2 ib_ota2 0 0.4
Vq1 ib_q1 0 0.45
Vq2 ib_q2 0 0.45

* CODES
* Logic-level sources with 0.1 ns ramps stand in for the dac_bridge of dem. The codes change
* on the falling clock edges at (k + 0.5) ts. Cell A is +1 for one clock from 1.5 ts, cell B
* is +1 from 0.5 ts on.
Vahi a_hi 0 pwl(0 0 {1.5*ts} 0 {1.5*ts+100p} {vdd} {2.5*ts} {vdd} {2.5*ts+100p} 0)
Valo a_lo 0 0
Vbhi b_hi 0 pwl(0 0 {0.5*ts} 0 {0.5*ts+100p} {vdd})
Vblo b_lo 0 0

* CELLS INTO AMMETERS AT VCM
Vap ap 0 {vdd/2}
Van an 0 {vdd/2}
Vad ad 0 {vdd/2}
Vbp bp 0 {vdd/2}
Vbn bn 0 {vdd/2}
Vbd bd 0 {vdd/2}
XA vdd 0 a_hi a_lo ap an ad vbp vbn dac_cell
XB vdd 0 b_hi b_lo bp bn bd vbp vbn dac_cell

.control
set num_threads=1
save i(vap) i(van) i(vbp) i(vbn)
tran 50p 1953n
* signs chosen so that a conducting element reads positive
let ia_n = -i(vap)
let ia_p = i(van)
let ib_n = -i(vbp)
let ib_p = i(vbn)
meas tran ian find ia_n at=1123n
meas tran iap find ia_p at=1123n
meas tran ibn find ib_n at=1123n
meas tran ibp find ib_p at=1123n
* mismatch: cell A minus cell B, each the mean of its two elements, over Iu
let mismatch_pct = 100 * ((ian + iap) - (ibn + ibp)) / 2 / 1.5625e-6
print mismatch_pct

* charge of the one-clock pulse of each element of A against its static current times ts, in percent of Iu ts
meas tran qn_on integ ia_n from=610.3515625n to=976.5625n
meas tran qn_off integ ia_n from=976.5625n to=1342.7734375n
meas tran qp_on integ ia_p from=610.3515625n to=976.5625n
meas tran qp_off integ ia_p from=976.5625n to=1342.7734375n
let charge_error_n_pct = 100 * (qn_on + qn_off - ian * 488.28125e-9) / (1.5625e-6 * 488.28125e-9)
let charge_error_p_pct = 100 * (qp_on + qp_off - iap * 488.28125e-9) / (1.5625e-6 * 488.28125e-9)
let charge_error_pct = (charge_error_n_pct + charge_error_p_pct) / 2

* edges: each delay is taken from the charge of its half of the pulse, so that the gate feedthrough
* spikes of the switches, which are ten times the element current, cancel between turn-on and turn-off
let delay_n_on_ps = 1e12 * (244.140625e-9 - qn_on / ian)
let delay_n_off_ps = 1e12 * (qn_off / ian - 244.140625e-9)
let delay_p_on_ps = 1e12 * (244.140625e-9 - qp_on / iap)
let delay_p_off_ps = 1e12 * (qp_off / iap - 244.140625e-9)
let edge_n_ps = delay_n_on_ps - delay_n_off_ps
let edge_p_ps = delay_p_on_ps - delay_p_off_ps
let edge_ps = (abs(edge_n_ps) + abs(edge_p_ps) + abs(abs(edge_n_ps) - abs(edge_p_ps))) / 2
print delay_n_on_ps delay_n_off_ps delay_p_on_ps delay_p_off_ps
print edge_n_ps edge_p_ps edge_ps
print charge_error_n_pct charge_error_p_pct charge_error_pct
print ian iap ibn ibp
.endc
.end
