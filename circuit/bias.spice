.subckt bias vdd vss ibias vcm ib_op1 ib_ota2 ib_q1 ib_q2 vbp_dac vbn_dac

* REFERENCE
* The reference and its two copies are three times the element length, because their flicker reaches all four elements at once.
XMNref ibias ibias vss vss sg13_lv_nmos w=26.3u l=120u as=8.942p ad=8.942p ps=53.28u pd=53.28u  $ 5 uA, a third of the element's relative flicker
XMNfp vbp_dac ibias vss vss sg13_lv_nmos w=31.8u l=120u as=10.81p ad=10.81p ps=64.28u pd=64.28u  $ 6.25 uA into the PMOS line
XMNfa pa ibias vss vss sg13_lv_nmos w=31.8u l=120u as=10.81p ad=10.81p ps=64.28u pd=64.28u  $ 6.25 uA into the PMOS copy
XCref ibias vss cap_cmim w=20u l=20u $ 0.6 pF against pin noise

* DAC LINES
* Each line diode is four fingers of its element's size, drawn as the element is, so the ratio
* holds over corners, R6. The models move the current of two series 20u halves by up to 6.5% from one 40u
* device, so a diode of one 40u device would not copy the element.
* A multi-finger device has the mismatch of the averaged elements and is one device to evaluate.
XMPdp1 vbp_dac vbp_dac pdm vdd sg13_lv_pmos w=40u l=20u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u  $ four fingers of a PMOS element, two series halves as drawn
XMPdp2 pdm vbp_dac vdd vdd sg13_lv_pmos w=40u l=20u ng=4 as=13.6p ad=13.6p ps=82.72u pd=82.72u
XMPa pa pa vdd vdd sg13_lv_pmos w=54.2u l=40u as=18.43p ad=18.43p ps=109.1u pd=109.1u  $ 6.25 uA diode for the NMOS line and the outputs
XMPn vbn_dac pa vdd vdd sg13_lv_pmos w=54.2u l=40u as=18.43p ad=18.43p ps=109.1u pd=109.1u  $ 6.25 uA into the NMOS line
XMNdn1 vbn_dac vbn_dac ndm vss sg13_lv_nmos w=16u l=20u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u  $ four fingers of an NMOS element, two series halves as drawn
XMNdn2 ndm vbn_dac vss vss sg13_lv_nmos w=16u l=20u ng=4 as=5.44p ad=5.44p ps=34.72u pd=34.72u
XCvbn vbn_dac vss cap_cmim w=40u l=40u $ 2.4 pF against DAC kickback
XCvbp vdd vbp_dac cap_cmim w=40u l=40u $ 2.4 pF against DAC kickback
cwvbn vbn_dac vss 20f
cwvbp vbp_dac vss 20f

* CURRENT OUTPUTS
XMPop1 ib_op1 pa vdd vdd sg13_lv_pmos w=39.2u l=40u as=13.33p ad=13.33p ps=79.08u pd=79.08u  $ 5 uA, width trimmed in simulation
XMPota2 ib_ota2 pa vdd vdd sg13_lv_pmos w=39.2u l=40u as=13.33p ad=13.33p ps=79.08u pd=79.08u  $ 5 uA
XMPq1 ib_q1 pa vdd vdd sg13_lv_pmos w=15.7u l=40u as=5.338p ad=5.338p ps=32.08u pd=32.08u  $ 2.0 uA
XMPq2 ib_q2 pa vdd vdd sg13_lv_pmos w=9.4u l=40u as=3.196p ad=3.196p ps=19.48u pd=19.48u  $ 1.5 uA, width trimmed in simulation, sets the Q2 step

* VCM DIVIDER
XRvcm1 vdd vcm vss rppd w=0.5u l=394u $ 200k, 3 uA
XRvcm2 vcm vss vss rppd w=0.5u l=394u
XCvcm1 vdd vcm cap_cmim w=55u l=55u
XCvcm2 vcm vss cap_cmim w=55u l=55u $ 100k x 9 pF filters supply noise above 180 kHz
cwvcm vcm vss 30f
.ends bias
