.subckt loop1 vdd vss inp inn u1p u1n a_hi a_lo b_hi b_lo vcm bias vbp vbn clear clear_n
.include opamp1.spice
.include dac_cell.spice

* INPUT RESISTORS
* Each leg is six segments in series, interleaved with the other leg's. They add up to
* 175.7 um, because the five inner pairs of heads count as about 1.3 um of body, so a leg
* keeps the 90k of one 177 um strip.
XRinp1 inp sp1 vss rppd w=0.5u l=29.28u $ 90k, 100k with the source
XRinp2 sp1 sp2 vss rppd w=0.5u l=29.28u
XRinp3 sp2 sp3 vss rppd w=0.5u l=29.28u
XRinp4 sp3 sp4 vss rppd w=0.5u l=29.28u
XRinp5 sp4 sp5 vss rppd w=0.5u l=29.28u
XRinp6 sp5 sp vss rppd w=0.5u l=29.28u
XRinn1 inn sn1 vss rppd w=0.5u l=29.28u
XRinn2 sn1 sn2 vss rppd w=0.5u l=29.28u
XRinn3 sn2 sn3 vss rppd w=0.5u l=29.28u
XRinn4 sn3 sn4 vss rppd w=0.5u l=29.28u
XRinn5 sn4 sn5 vss rppd w=0.5u l=29.28u
XRinn6 sn5 sn vss rppd w=0.5u l=29.28u

* INTEGRATOR
* Sixteen 17.76 um units a leg give the 7.6 pF of one 71.2 um plate, edges included.
XC1p sp u1n cap_cmim w=17.76u l=17.76u m=16 $ 7.6 pF, k1 = 2 Iu Ts / C1 = 0.2 V
XC1n sn u1p cap_cmim w=17.76u l=17.76u m=16
Xop vdd vss sp sn u1p u1n vcm bias opamp1

* RESET SWITCHES
* Both ends sit near vcm, which leaves a single device almost off at slow_cold, so each switch
* is a transmission gate. On each leg one of its devices has its source pulled away from vcm by
* the input current and turns on harder. Off, every gate is at least 0.3 V beyond its channel
* over the U1 range, and the leak stays below 0.1 nA at fast_hot.
XSnp sp clear u1n vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 55 mV at 5 uA with the PMOS at slow_cold, so U1 starts within the Q1 dead zone
XSpp sp clear_n u1n vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u  $ 2x the NMOS, below 0.1 nA off at fast_hot against 5 uA of input
XSnn sn clear u1p vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ channel charge and gate kick below 0.3 mV on C1 at release
XSpn sn clear_n u1p vdd sg13_lv_pmos w=8u l=0.13u as=2.72p ad=2.72p ps=16.68u pd=16.68u

* FEEDBACK DAC
XA vdd vss a_hi a_lo sp sn vcm vbp vbn dac_cell
XB vdd vss b_hi b_lo sp sn vcm vbp vbn dac_cell
.ends loop1
