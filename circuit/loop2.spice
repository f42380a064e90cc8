.include ota2.spice
.include dac_cell2.spice

.subckt loop2 vdd vss u1p u1n u2p u2n e_hi e_lo c_hi c_lo vcm bias clear clear_n

* E1 DELAY AND INPUT RESISTORS
* I2 is 0.275 uA. The DAC bias lines are set for 0.25 uA per element, and the cells deliver
* 10% more at typical because their elements sit at the summing-node voltage.
* Each leg is Rd into the delay node, Cd across the legs, then Re into the virtual ground.
* Unit scale: U1 of 0.2 V drives 0.1 V / (Rd + Re) = I2 per leg.
* Delay: tau_d = (Rd || Re) * 2 * Cd = 90.9k * 2.68 pF = 244 ns = Ts/2.
XRdp u1p dp vss rppd w=0.5u l=353.8u  $ Rd 181.8k, Rd + Re = 0.1 V / I2
XRdn u1n dn vss rppd w=0.5u l=353.8u  $ Rd 181.8k
XRep dp suma vss rppd w=0.5u l=353.8u  $ Re 181.8k, Rd = Re gives the smallest Cd
XRen dn sumb vss rppd w=0.5u l=353.8u  $ Re 181.8k
XCd1 dp dn cap_cmim w=20.62u l=20.62u  $ 0.64 pF, the pair gives 1.28 pF, 1.34 pF less the resistor capacitance
XCd2 dn dp cap_cmim w=20.62u l=20.62u  $ other half, plates swapped for symmetry

* INTEGRATOR
* k2: 2 * I2 * Ts / C2, a2: 2 * I2 * Rz2, both over the Q2 step, Rz2 * C2 = 1.5 Ts.
* The OTA needs 2 * I2 / gm (about 8 mV) across its inputs to deliver the feedback current,
* which pushes a share of each DAC pulse into Re, and half of that charge leaves through Rd.
* The proportional step also builds over about 120 ns. The sampled pulse response at
* typical therefore gives k2 = 0.44 and a2 = 0.61 steps, with poles at 0.72 and -0.54.
* The Q2 step is iref * rppd, so k2 goes as 1 / (rppd * cap_cmim) and moves -15% and +26%
* over the corners, while a2 holds. The poles stay within 0.78 at every corner.
XRzp suma midp vss rppd w=0.5u l=387.1u  $ Rz2 197k
XRzn sumb midn vss rppd w=0.5u l=387.1u  $ Rz2 197k
XC2p midp u2n cap_cmim w=51.56u l=51.56u  $ C2 4.0 pF, U2 of 0.45 V is three Q2 steps of 0.15 V
XC2n midn u2p cap_cmim w=51.56u l=51.56u  $ C2 4.0 pF
XCzp suma midp cap_cmim w=8.91u l=8.91u  $ 120 fF lead across Rz2 against the summing node pole
XCzn sumb midn cap_cmim w=8.91u l=8.91u  $ 120 fF, Rz2 * Cz = 24 ns
Xota vdd vss suma sumb u2p u2n vcm bias ota2

* RESET SWITCHES
* Each gate shorts Rz2 and C2 together, so C2 empties through Rz2 (1.5 Ts) while rst_n is low.
* During reset only the U1 residue reaches the summing nodes through Rd and Re, well below 1 uA.
XSnp suma clear u2n vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 22 mV at 0.3 uA at slow_cold
XSpp suma clear_n u2n vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ small gates, below 0.2 mV on C2 at release
XSnn sumb clear u2p vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSpn sumb clear_n u2p vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u

* FEEDBACK DACS
XDACe vdd vss e_hi e_lo suma sumb vcm vbp2 vbn2 dac_cell2
XDAC2 vdd vss c_hi c_lo suma sumb vcm vbp2 vbn2 dac_cell2

* DAC BIAS LINES
* The NMOS diode is five fingers of the DAC element, 0.25 uA each from one 1.25 uA unit. The PMOS
* line is copied by two NMOS element fingers, which sit at about the drain voltage of the cells, so
* the PMOS and NMOS elements carry the same current.
XMDR xdr bias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 1.25 uA, unit of the ota2 reference
XMDRC pu vcm xdr vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ same cascode as the ota2 reference, equal drain voltages
XMPU pu pu vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS unit of ota2
XMPU2 nref pu vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ 1.25 uA into the NMOS diodes
XMND nref nref vss vss sg13_lv_nmos w=20u l=40u ng=5 as=6.8p ad=6.8p ps=43.4u pd=43.4u  $ five NMOS element fingers at 0.25 uA each
XMNM pref nref vss vss sg13_lv_nmos w=8u l=40u ng=2 as=2.72p ad=2.72p ps=17.36u pd=17.36u  $ two NMOS element fingers, copy into the PMOS diode
XMPD pref pref vdd vdd sg13_lv_pmos w=20u l=40u ng=2 as=6.8p ad=6.8p ps=41.36u pd=41.36u  $ two PMOS element fingers at the element current
XRbp pref vbp2 vss rppd w=0.5u l=20u  $ 10k, keeps switching kicks on the line off the diodes
XRbn nref vbn2 vss rppd w=0.5u l=20u  $ 10k
XCbp vbp2 vdd cap_cmim w=25.8u l=25.8u  $ 1 pF
XCbn vbn2 vss cap_cmim w=25.8u l=25.8u  $ 1 pF

* WIRE LOADS
Cwsuma suma vss 15f
Cwsumb sumb vss 15f
Cwdp dp vss 10f
Cwdn dn vss 10f
Cwu2p u2p vss 10f
Cwu2n u2n vss 10f
Cwvbp2 vbp2 vss 10f
Cwvbn2 vbn2 vss 10f
.ends loop2
