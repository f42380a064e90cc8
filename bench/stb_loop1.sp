loop1 stability
.include ../circuit/bias.spice
.include ../circuit/dac_cell.spice
.include ../circuit/loop1.spice
.include ../circuit/loop2.spice
.include ../circuit/quantizer.spice
.param vinj=0 iinj=0 ph=0

* LOOP1 WITH THE PROBE
* These copies of opamp1 and loop1 differ only in the break at the output stage drains, which both the differential loop and the common-mode loop pass through. They must follow any change to circuit/opamp1.spice and circuit/loop1.spice.
.subckt opamp1_stb vdd vss inp inn outp outn vcm bias dp dn

* BIAS
XMb bias bias vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ 5 uA diode, L = 4u keeps DIBL out of the mirrors
XMt tail bias vss vss sg13_lv_nmos w=15u l=4u as=5.1p ad=5.1p ps=30.68u pd=30.68u  $ 20 uA, width trimmed in simulation, 0.15 V saturation under the 0.54 V input CM
cwtail tail vss 5f

* INPUT STAGE
XM1 xp inp tail vss sg13_lv_nmos w=30u l=3u as=10.2p ad=10.2p ps=60.68u pd=60.68u  $ gm 190 uS in weak inversion, 90 um2 for 0.6 mV pair offset sigma
XM2 xn inn tail vss sg13_lv_nmos w=30u l=3u as=10.2p ad=10.2p ps=60.68u pd=60.68u
XM3 xp cmc vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ gm 56 uS, a third of the pair's, so its flicker counts a tenth
XM4 xn cmc vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
cwxp xp vss 5f
cwxn xn vss 5f

* OUTPUT STAGE
XM6p dp xp vdd vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ 30 uA, gm 350 uS puts the second pole near 50 MHz, short L keeps vdd - Vsg high for the first stage
XM6n dn xn vdd vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM7p dp bias vss vss sg13_lv_nmos w=18.4u l=4u as=6.256p ad=6.256p ps=37.48u pd=37.48u  $ 30 uA, width trimmed in simulation, 0.2 V saturation at the lowest output
XM7n dn bias vss vss sg13_lv_nmos w=18.4u l=4u as=6.256p ad=6.256p ps=37.48u pd=37.48u
XRzp xp zp vss rppd w=1u l=15u $ 4k nulling resistor, about 1.5/gm6
XRzn xn zn vss rppd w=1u l=15u
XCcp zp dp cap_cmim w=31.6u l=31.6u $ 1.5 pF for 20 MHz GBW
XCcn zn dn cap_cmim w=31.6u l=31.6u
cwoutp outp vss 10f
cwoutn outn vss 10f

* COMMON-MODE FEEDBACK
XRsp outp cms vss rppd w=0.5u l=1180u $ 600k, light beside the next stage's input resistors
XRsn outn cms vss rppd w=0.5u l=1180u
XCsp outp cms cap_cmim w=11.5u l=11.5u $ 0.2 pF bypasses the sensing resistors above 1.3 MHz
XCsn outn cms cap_cmim w=11.5u l=11.5u
XM8 ct bias vss vss sg13_lv_nmos w=9.4u l=4u as=3.196p ad=3.196p ps=19.48u pd=19.48u  $ 10 uA, width trimmed in simulation so the loads match the tail at balance
XM9 cmc cms ct vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM10 cmd vcm ct vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM11 cmc cmc vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half of a load, so the loads carry 2x its current
XM12 cmd cmd vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
cwcms cms vss 5f
.ends opamp1_stb

.subckt loop1_stb vdd vss inp inn u1p u1n a_hi a_lo b_hi b_lo vcm bias vbp vbn dp dn

* INPUT RESISTORS
XRinp inp sp vss rppd w=0.5u l=177u $ 90k, 100k with the source
XRinn inn sn vss rppd w=0.5u l=177u

* INTEGRATOR
XC1p sp u1n cap_cmim w=71.2u l=71.2u $ 7.6 pF, k1 = 2 Iu Ts / C1 = 0.2 V
XC1n sn u1p cap_cmim w=71.2u l=71.2u
Xop vdd vss sp sn u1p u1n vcm bias dp dn opamp1_stb
cwsp sp vss 20f
cwsn sn vss 20f
cwu1p u1p vss 20f
cwu1n u1n vss 20f

* FEEDBACK DAC
XA vdd vss a_hi a_lo sp sn vcm vbp vbn dac_cell
XB vdd vss b_hi b_lo sp sn vcm vbp vbn dac_cell
.ends loop1_stb

* SUPPLY AND BIAS
Vdd vdd 0 {vdd}
Ibias vdd ibias 5u
Xbias vdd 0 ibias vcm ib_op1 ib_ota2 ib_q1 ib_q2 vbp vbn bias

* CODES HELD AT ZERO
Vah a_hi 0 0
Val a_lo 0 0
Vbh b_hi 0 0
Vbl b_lo 0 0
Veh e_hi 0 0
Vel e_lo 0 0
Vch c_hi 0 0
Vcl c_lo 0 0
Vclk clk 0 0

* INPUT WITH DC SERVOS
* The outer servo sets the U1 target that holds U2 at balance, and the inner one sets the input so that U1 meets it. Both are open above a nanohertz, so they are absent from the loop gain.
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
Rsp inps inp 10k
Rsn inns inn 10k

* DEVICE UNDER TEST
Xl vdd 0 inp inn u1p u1n a_hi a_lo b_hi b_lo vcm ib_op1 vbp vbn dp dn loop1_stb
Xl2 vdd 0 u1p u1n u2p u2n e_hi e_lo c_hi c_lo vcm ib_ota2 loop2
Xq1 vdd 0 clk u1p u1n vcm ib_q1 q1_hi q1_lo quantizer
Xq2 vdd 0 clk u2p u2n vcm ib_q2 q2_hi q2_lo quantizer

* REFERENCE INSTANCE
* The real loop1 with its own servo. The operating-point check fails the bench when the probe copy drifts from it.
Ibr vdd bias_ref 5u
Eur uerr_ref 0 u1p_ref u1n_ref 1
Rfr uerr_ref uf_ref 1g
Cfr uf_ref 0 1
Einpr inps_ref cmin uf_ref 0 -500
Einnr inns_ref cmin uf_ref 0 500
Rspr inps_ref inp_ref 10k
Rsnr inns_ref inn_ref 10k
Xref vdd 0 inp_ref inn_ref u1p_ref u1n_ref a_hi a_lo b_hi b_lo vcm bias_ref vbp vbn loop1

* LOOP-GAIN PROBE
Vprp u1p dp dc 0 ac {vinj}
Vprn u1n dn dc 0 ac {vinj} {ph}
Iprp 0 u1p dc 0 ac {iinj}
Iprn 0 u1n dc 0 ac {iinj} {ph}

.control
set num_threads=1
op
let vcm0 = v(vcm)
let vdd0 = v(vdd)
let op_ok = 1
if abs(v(u1p) - vcm0) > 0.05
  let op_ok = 0
  echo op check failed: u1p is more than 50 mV from vcm
end
if abs(v(u1n) - vcm0) > 0.05
  let op_ok = 0
  echo op check failed: u1n is more than 50 mV from vcm
end
if v(xl.xop.tail) < 0.1
  let op_ok = 0
  echo op check failed: input tail below 0.1 V
end
if v(xl.xop.xp) - v(xl.xop.tail) < 0.1
  let op_ok = 0
  echo op check failed: input pair below 0.1 V
end
if vdd0 - v(xl.xop.xp) < 0.25
  let op_ok = 0
  echo op check failed: first-stage load below 0.25 V
end
if abs(v(xl.xop.xp) - v(xref.xop.xp)) > 0.02
  let op_ok = 0
  echo op check failed: the probe copy differs from loop1
end
if abs(v(xl.xop.cmc) - v(xref.xop.cmc)) > 0.02
  let op_ok = 0
  echo op check failed: the probe copy differs from loop1
end
if v(xl.xa.nd) < 0.3
  let op_ok = 0
  echo op check failed: NMOS DAC element below 0.3 V
end
if vdd0 - v(xl.xa.pd) < 0.3
  let op_ok = 0
  echo op check failed: PMOS DAC element below 0.3 V
end
print op_ok

if op_ok > 0
  * differential loop, voltage then current injection
  alterparam ph=180
  alterparam vinj=1
  alterparam iinj=0
  reset
  ac dec 20 1k 1g
  let tv = -(v(dp) - v(dn)) / (v(u1p) - v(u1n))
  set plotv = $curplot
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 20 1k 1g
  let ix = -(i(vprp) - i(vprn))
  let ti = -ix / (ix + 2)
  let tdm = ({$plotv}.tv * ti - 1) / ({$plotv}.tv + ti + 2)
  let mag_dm = abs(tdm)
  let ph_dm = 180 / pi * cph(tdm)
  meas ac ugf_diff_hz when mag_dm = 1
  meas ac phase_at_ugf find ph_dm when mag_dm = 1
  let pm_diff_deg = 180 + phase_at_ugf
  print pm_diff_deg

  * common-mode loop
  alterparam ph=0
  alterparam vinj=1
  alterparam iinj=0
  reset
  ac dec 20 1k 1g
  let tvc = -(v(dp) + v(dn)) / (v(u1p) + v(u1n))
  set plotc = $curplot
  alterparam vinj=0
  alterparam iinj=1
  reset
  ac dec 20 1k 1g
  let ixc = -(i(vprp) + i(vprn))
  let tic = -ixc / (ixc + 2)
  let tcm = ({$plotc}.tvc * tic - 1) / ({$plotc}.tvc + tic + 2)
  let mag_cm = abs(tcm)
  let ph_cm = 180 / pi * cph(tcm)
  meas ac ugf_cm_hz when mag_cm = 1
  meas ac phase_cm_at_ugf find ph_cm when mag_cm = 1
  let pm_cm_deg = 180 + phase_cm_at_ugf
  print pm_cm_deg
end
.endc
.end
