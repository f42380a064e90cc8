.include bias.spice
.include loop1.spice
.include loop2.spice
.include quantizer.spice
.include dem.spice

.subckt smash vdd vss inp inn clk rst_n ibias vcm d1_hi d1_lo d2_hi d2_lo

* BIAS
Xbias vdd vss ibias vcm ib_op1 ib_ota2 ib_q1 ib_q2 vbp_dac vbn_dac bias

* FIRST LOOP
Xloop1 vdd vss inp inn u1p u1n a_hi a_lo b_hi b_lo vcm ib_op1 vbp_dac vbn_dac clear clear_n loop1
Xq1 vdd vss clk_q u1p u1n vcm ib_q1 q1_hi q1_lo quantizer

* SECOND LOOP
Xloop2 vdd vss u1p u1n u2p u2n e_hi e_lo c_hi c_lo vcm ib_ota2 clear clear_n loop2
Xq2 vdd vss clk_q u2p u2n vcm ib_q2 q2_hi q2_lo quantizer

* CODES
Xdem vdd vss clk_d reset_d q1_hi q1_lo q2_hi q2_lo a_hi a_lo b_hi b_lo e_hi e_lo c_hi c_lo
+ d1_code_hi d1_code_lo d2_code_hi d2_code_lo dem

* OUTPUT PINS
Xpin_d1_hi d1_hi d1_code_hi vdd vss sg13g2_buf_2
Xpin_d1_lo d1_lo d1_code_lo vdd vss sg13g2_buf_2
Xpin_d2_hi d2_hi d2_code_hi vdd vss sg13g2_buf_2
Xpin_d2_lo d2_lo d2_code_lo vdd vss sg13g2_buf_2

* CLOCK AND RESET BUFFERS
* The clock pin drives both buffers directly. A buffer in front of them added two
* switching stages to every clock edge and about 10% of the Newton iterations of a
* whole-modulator clock.
Xclock_q clk_q clk vdd vss sg13g2_buf_2  $ four comparator tails and kickback capacitors, about 185 fF with the wire
Xclock_d clk_d clk vdd vss sg13g2_buf_2  $ dem's clock input and the wire, 30 fF
Xreset_d reset_d rst_n vdd vss sg13g2_buf_2  $ the pin sees one gate, not eleven reset inputs
Xclear clear reset_d vdd vss sg13g2_inv_1  $ integrator reset switches, NMOS gates
Xclear_n clear_n clear vdd vss sg13g2_inv_1  $ PMOS gates, one inverter after the NMOS

* WIRE LOADS
Cwu1p u1p vss 30f
Cwu1n u1n vss 30f
Cwu2p u2p vss 20f
Cwu2n u2n vss 20f
Cwclkq clk_q vss 25f
Cwclkd clk_d vss 25f
Cwreset reset_d vss 25f
Cwclear clear vss 30f
Cwclear_n clear_n vss 30f
Cwvcm vcm vss 40f
.ends smash
