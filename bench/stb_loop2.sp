loop2 stability, differential and common-mode loop gain
.include ../circuit/loop2.spice
.include ../circuit/quantizer.spice

* PROBE COPIES
* ota2_stb and loop2_stb are ota2 and loop2 with each output split between the cascode drains
* and all they drive, so one break opens the differential and the common-mode loop together.
* They must follow circuit/ota2.spice and circuit/loop2.spice. The operating-point check
* compares them with an instance of the real loop2 and fails the bench when they differ.
.subckt ota2_stb vdd vss inp inn outp outn vcm bias

* BIAS
XMB xb bias vss vss sg13_lv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMBC bias vcm xb vss sg13_lv_nmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMB1 xb1 bias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB1C vbp vcm xb1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPB vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPB2 vbnc vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRN vbnc ncb vss rppd w=0.5u l=233.5u
XMNCB ncb ncb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPCB pcb pcb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XRP pcb vbpc vss rppd w=0.5u l=280.2u
XMB2 xb2 bias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMB2C vbpc vcm xb2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* INPUT PAIR
XMT tail bias vss vss sg13_lv_nmos w=2u l=2u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XM1 foldn inp tail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM2 foldp inn tail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* FOLDED CASCODE
XMP1 foldn vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP2 foldp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMP3 foldn cmfb vdd vdd sg13_lv_pmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMP4 foldp cmfb vdd vdd sg13_lv_pmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMNS1 sinkn bias vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNS2 sinkp bias vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u

* OUTPUT CASCODES
XMNC1 outn_core vbnc sinkn vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMNC2 outp_core vbnc sinkp vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMPC1 outn_core vbpc foldn vdd sg13_lv_pmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPC2 outp_core vbpc foldp vdd sg13_lv_pmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u

* LOOP PROBE
Vprobep outp outp_core dc 0 ac 0
Vproben outn outn_core dc 0 ac 0
Iprobep vss outp dc 0 ac 0
Iproben vss outn dc 0 ac 0

* COMMON-MODE FEEDBACK
XRSp outp sense vss rppd w=0.5u l=1946u
XRSn outn sense vss rppd w=0.5u l=1946u
XCSp outp sense cap_cmim w=9.95u l=9.95u
XCSn outn sense cap_cmim w=9.95u l=9.95u
XMCT1 cmt bias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCT2 cmt bias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMCS cmx sense cmt vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMCR cmfb vcm cmt vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPX cmx cmx vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPY cmfb cmfb vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* LOAD
XCLp outp vss cap_cmim w=16.28u l=16.28u
XCLn outn vss cap_cmim w=16.28u l=16.28u
Cwfoldp foldp vss 5f
Cwfoldn foldn vss 5f
Cwcmfb cmfb vss 5f
Cwsense sense vss 5f
.ends ota2_stb

.subckt loop2_stb vdd vss u1p u1n u2p u2n e_hi e_lo c_hi c_lo vcm bias

* E1 DELAY AND INPUT RESISTORS
XRdp u1p dp vss rppd w=0.5u l=353.8u
XRdn u1n dn vss rppd w=0.5u l=353.8u
XRep dp suma vss rppd w=0.5u l=353.8u
XRen dn sumb vss rppd w=0.5u l=353.8u
XCd1 dp dn cap_cmim w=20.62u l=20.62u
XCd2 dn dp cap_cmim w=20.62u l=20.62u

* INTEGRATOR
XRzp suma midp vss rppd w=0.5u l=467.7u
XRzn sumb midn vss rppd w=0.5u l=467.7u
XC2p midp u2n cap_cmim w=46.91u l=46.91u
XC2n midn u2p cap_cmim w=46.91u l=46.91u
XCzp suma midp cap_cmim w=8.11u l=8.11u
XCzn sumb midn cap_cmim w=8.11u l=8.11u
Xota vdd vss suma sumb u2p u2n vcm bias ota2_stb

* FEEDBACK DACS
XDACe vdd vss e_hi e_lo suma sumb vcm vbp2 vbn2 dac_cell
XDAC2 vdd vss c_hi c_lo suma sumb vcm vbp2 vbn2 dac_cell

* DAC BIAS LINES
XMDR xdr bias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XMDRC pu vcm xdr vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XMPU pu pu vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPU2 nref pu vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMND1 nref nref vss vss sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMND2 nref nref vss vss sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMND3 nref nref vss vss sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMND4 nref nref vss vss sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMND5 nref nref vss vss sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNM1 pref nref vss vss sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMNM2 pref nref vss vss sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMPD1 pref pref vdd vdd sg13_lv_pmos w=10u l=40u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XMPD2 pref pref vdd vdd sg13_lv_pmos w=10u l=40u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XRbp pref vbp2 vss rppd w=0.5u l=20u
XRbn nref vbn2 vss rppd w=0.5u l=20u
XCbp vbp2 vdd cap_cmim w=25.8u l=25.8u
XCbn vbn2 vss cap_cmim w=25.8u l=25.8u

* WIRE LOADS
Cwsuma suma vss 15f
Cwsumb sumb vss 15f
Cwdp dp vss 10f
Cwdn dn vss 10f
Cwu2p u2p vss 10f
Cwu2n u2n vss 10f
Cwvbp2 vbp2 vss 10f
Cwvbn2 vbn2 vss 10f
.ends loop2_stb

* SUPPLIES AND REFERENCES
Vdd vdd 0 {vdd}
Vcm vcm_src 0 {vdd/2}
Rcm vcm_src vcm 1k
Ibias vdd bias 5u

* U1 SOURCE WITH DC SERVO
* The servo sets U1 so that U2 sits at balance in the operating point. 1 G and 1 F freeze it at AC.
Eservo sraw 0 u2p u2n -100
Rservo sraw servo 1g
Cservo servo 0 1
Bu1p u1p_src 0 v = v(vcm_src) + 0.5*v(servo)
Bu1n u1n_src 0 v = v(vcm_src) - 0.5*v(servo)
Ru1p u1p_src u1p 300
Ru1n u1n_src u1n 300
Cwu1p u1p 0 30f
Cwu1n u1n 0 30f

* CODES
* Both cells held at +1, so every element conducts into the summing nodes.
Vehi e_hi 0 {vdd}
Velo e_lo 0 0
Vchi c_hi 0 {vdd}
Vclo c_lo 0 0

* LOOP 2 WITH Q2 LOAD
* Q2 is held in its precharge phase with the clock low.
Xloop vdd 0 u1p u1n u2p u2n e_hi e_lo c_hi c_lo vcm bias loop2_stb
Vclk clk 0 0
Iq2 vdd iref_q2 1.5u
Xq2 vdd 0 clk u2p u2n vcm iref_q2 q2_hi q2_lo quantizer
Cwu2p u2p 0 20f
Cwu2n u2n 0 20f

* REFERENCE INSTANCE
* The real loop2 with its own servo, for the comparison with the probe copy.
Ibias_ref vdd bias_ref 5u
Eservo_ref sraw_ref 0 u2p_ref u2n_ref -100
Rservo_ref sraw_ref servo_ref 1g
Cservo_ref servo_ref 0 1
Bu1p_ref u1p_ref_src 0 v = v(vcm_src) + 0.5*v(servo_ref)
Bu1n_ref u1n_ref_src 0 v = v(vcm_src) - 0.5*v(servo_ref)
Ru1p_ref u1p_ref_src u1p_ref 300
Ru1n_ref u1n_ref_src u1n_ref 300
Xref vdd 0 u1p_ref u1n_ref u2p_ref u2n_ref e_hi e_lo c_hi c_lo vcm bias_ref loop2

.control
set num_threads=1
op

* OPERATING POINT CHECK
let ok = 1
let vcm_op = v(vcm)
let u2p_err = v(u2p) - vcm_op
let u2n_err = v(u2n) - vcm_op
let u1_servo = v(servo)
print u2p_err u2n_err u1_servo
if abs(u2p_err) > 0.05
  let ok = 0
  echo "op fail: u2p is more than 50 mV from vcm"
end
if abs(u2n_err) > 0.05
  let ok = 0
  echo "op fail: u2n is more than 50 mV from vcm"
end
* Drain-source margins of the key devices, 0.1 V covers vdsat in weak and moderate inversion
let vds_tail = v(xloop.xota.tail)
let vds_pair = v(xloop.xota.foldp) - v(xloop.xota.tail)
let vsd_source = v(vdd) - v(xloop.xota.foldp)
let vsd_pcasc = v(xloop.xota.foldp) - v(u2p)
let vds_ncasc = v(u2p) - v(xloop.xota.sinkp)
let vds_sink = v(xloop.xota.sinkp)
let vds_cmtail = v(xloop.xota.cmt)
let vds_min = vds_tail
if vds_pair < vds_min
  let vds_min = vds_pair
end
if vsd_source < vds_min
  let vds_min = vsd_source
end
if vsd_pcasc < vds_min
  let vds_min = vsd_pcasc
end
if vds_ncasc < vds_min
  let vds_min = vds_ncasc
end
if vds_sink < vds_min
  let vds_min = vds_sink
end
if vds_cmtail < vds_min
  let vds_min = vds_cmtail
end
print vds_min
if vds_min < 0.1
  let ok = 0
  echo "op fail: a key device has less than 0.1 V across it"
  print vds_tail vds_pair vsd_source vsd_pcasc vds_ncasc vds_sink vds_cmtail
end
let copy_diff = abs(v(servo) - v(servo_ref))
let copy_diff_node = abs(v(xloop.xota.foldp) - v(xref.xota.foldp))
if abs(v(xloop.xota.cmfb) - v(xref.xota.cmfb)) > copy_diff_node
  let copy_diff_node = abs(v(xloop.xota.cmfb) - v(xref.xota.cmfb))
end
if abs(v(xloop.vbp2) - v(xref.vbp2)) > copy_diff_node
  let copy_diff_node = abs(v(xloop.vbp2) - v(xref.vbp2))
end
if abs(v(u2p) - v(u2p_ref)) > copy_diff_node
  let copy_diff_node = abs(v(u2p) - v(u2p_ref))
end
print copy_diff copy_diff_node
if copy_diff > 0.002
  let ok = 0
  echo "op fail: the probe copy of loop2 no longer matches circuit/loop2.spice"
end
if copy_diff_node > 0.002
  let ok = 0
  echo "op fail: the probe copy of ota2 no longer matches circuit/ota2.spice"
end
let op_ok = ok
print op_ok

if op_ok > 0
  * DIFFERENTIAL LOOP
  alter @v.xloop.xota.vprobep[acmag] = 1
  alter @v.xloop.xota.vproben[acmag] = -1
  ac dec 20 1k 1g
  let tv = -(v(xloop.xota.outp_core) - v(xloop.xota.outn_core))/(v(u2p) - v(u2n))
  alter @v.xloop.xota.vprobep[acmag] = 0
  alter @v.xloop.xota.vproben[acmag] = 0
  alter @i.xloop.xota.iprobep[acmag] = 1
  alter @i.xloop.xota.iproben[acmag] = -1
  ac dec 20 1k 1g
  let icore = i(v.xloop.xota.vprobep) - i(v.xloop.xota.vproben)
  let ti = icore/(2 - icore)
  let tdiff = (ac1.tv*ti - 1)/(ac1.tv + ti + 2)
  let tdiff_db = db(tdiff)
  let tdiff_ph = 180*cph(tdiff)/pi
  meas ac ugf_diff when tdiff_db=0 fall=1
  meas ac ph_diff find tdiff_ph at=ugf_diff
  meas ac gain_diff_db max tdiff_db from=1k to=1g
  let pm_diff_deg = 180 + ph_diff
  let ugf_diff_mhz = ugf_diff/1e6
  print pm_diff_deg ugf_diff_mhz gain_diff_db

  * COMMON-MODE LOOP
  alter @i.xloop.xota.iprobep[acmag] = 0
  alter @i.xloop.xota.iproben[acmag] = 0
  alter @v.xloop.xota.vprobep[acmag] = 1
  alter @v.xloop.xota.vproben[acmag] = 1
  ac dec 20 1k 1g
  let tv = -(v(xloop.xota.outp_core) + v(xloop.xota.outn_core))/(v(u2p) + v(u2n))
  alter @v.xloop.xota.vprobep[acmag] = 0
  alter @v.xloop.xota.vproben[acmag] = 0
  alter @i.xloop.xota.iprobep[acmag] = 1
  alter @i.xloop.xota.iproben[acmag] = 1
  ac dec 20 1k 1g
  let icore = (i(v.xloop.xota.vprobep) + i(v.xloop.xota.vproben))/2
  let ti = icore/(1 - icore)
  let tcm = (ac3.tv*ti - 1)/(ac3.tv + ti + 2)
  let tcm_db = db(tcm)
  let tcm_ph = 180*cph(tcm)/pi
  meas ac ugf_cm when tcm_db=0 fall=1
  meas ac ph_cm find tcm_ph at=ugf_cm
  meas ac gain_cm_db max tcm_db from=1k to=1g
  let pm_cm_deg = 180 + ph_cm
  let ugf_cm_mhz = ugf_cm/1e6
  print pm_cm_deg ugf_cm_mhz gain_cm_db
end
.endc
.end
