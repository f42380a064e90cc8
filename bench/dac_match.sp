dac cell matching and edges
.include ../circuit/bias.spice
.include ../circuit/dac_cell.spice
.param ts=488.28n iu=1.5625u

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias vcm ib_op1 ib_ota2 ib_q1 ib_q2 vbp vbn bias
Vop1 ib_op1 0 0.4
Vota2 ib_ota2 0 0.4
Vq1 ib_q1 0 0.45
Vq2 ib_q2 0 0.45

* CLOCK AND CODE FLOPS
* The flops take the inverted clock, so the codes change on the falling edge at (k + 0.5) ts as in the loop.
Vclk clk0 0 pulse(0 {vdd} 0 100p 100p {ts/2-100p} {ts})
Xck clkb clk0 vdd 0 sg13g2_inv_1
Vda da 0 pwl(0 0 {0.8*ts} 0 {0.8*ts+100p} {vdd} {1.8*ts} {vdd} {1.8*ts+100p} 0)
Xtl zero vdd 0 sg13g2_tielo
Xth one vdd 0 sg13g2_tiehi
Xfah a_hi a_hib clkb da one vdd 0 sg13g2_dfrbp_1
Xfal a_lo a_lob clkb zero one vdd 0 sg13g2_dfrbp_1
Xfbh b_hi b_hib clkb one one vdd 0 sg13g2_dfrbp_1
Xfbl b_lo b_lob clkb zero one vdd 0 sg13g2_dfrbp_1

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
save i(vap) i(van) i(vbp) i(vbn) a_hi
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

* edges: delay from the falling clock edge to half of the static current
meas tran t_on when ia_n=0.5*ian rise=1 from=684n
meas tran t_off when ia_n=0.5*ian fall=1 from=1172n
let edge_ps = 1e12 * abs((t_on - 732.47e-9) - (t_off - 1220.75e-9))
print edge_ps

* charge_error_pct: charge of the one-period pulse of A's NMOS element, from 1.25 ts to 2.75 ts, against its static current times ts, in percent of Iu ts
meas tran qa integ ia_n from=610n to=1343n
let charge_error_pct = 100 * (qa - ian * 488.28e-9) / (1.5625e-6 * 488.28e-9)
print charge_error_pct
print ian iap ibn ibp t_on t_off
.endc
.end
