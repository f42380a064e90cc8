.subckt ota2 vdd vss inp inn outp outn vcm bias

* BIAS
* Mirrors are built from identical unit devices, because the drive of these devices changes
* with width by up to 20%. The reference diode and the NMOS units that feed a PMOS diode are
* cascoded from vcm, so their drains sit at the same voltage. Left open, the output conductance
* of these devices moves the copies by 17%.
XMB xb bias vss vss sg13_lv_nmos w=2u l=2u m=4 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 5 uA in, NMOS unit is 1.25 uA
XMBC bias vcm xb vss sg13_lv_nmos w=1u l=2u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ reference cascode, same unit as the mirror cascodes
XMB1 xb1 bias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one unit into the PMOS diode
XMB1C vbp vcm xb1 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ weak cascode unit, source near the diode voltage
XMPB vbp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS unit, 0.6 uA/sq for 0.12 V vdsat
XMPB2 vbnc vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ one unit into the NMOS cascode bias
XRN vbnc ncb vss rppd w=0.5u l=233.5u  $ 120k, 0.15 V across the NMOS sinks
XMNCB ncb ncb vss vss sg13_lv_nmos w=2u l=1u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ NMOS cascode unit
XMPCB pcb pcb vdd vdd sg13_lv_pmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ PMOS cascode unit
XRP pcb vbpc vss rppd w=0.5u l=280.2u  $ 144k, 0.18 V across the PMOS sources
XMB2 xb2 bias vss vss sg13_lv_nmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ one unit out of the PMOS cascode bias
XMB2C vbpc vcm xb2 vss sg13_lv_nmos w=1u l=2u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ weak cascode unit

* INPUT PAIR
XMT tail bias vss vss sg13_lv_nmos w=2u l=2u m=6 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 7.5 uA tail
XM1 foldn inp tail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ weak inversion, gm about 65 uS at 3.75 uA
XM2 foldp inn tail vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ matched to XM1

* FOLDED CASCODE
XMP1 foldn vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ fixed 1.25 uA
XMP2 foldp vbp vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ fixed 1.25 uA
XMP3 foldn cmfb vdd vdd sg13_lv_pmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 5 uA set by the CMFB, small gates keep the cmfb pole near 50 MHz
XMP4 foldp cmfb vdd vdd sg13_lv_pmos w=1u l=0.5u m=4 as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 5 uA set by the CMFB, range 0 to 10 uA
XMNS1 sinkn bias vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2.5 uA branch
XMNS2 sinkp bias vss vss sg13_lv_nmos w=2u l=2u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 2.5 uA branch

* OUTPUT CASCODES
XMNC1 outn vbnc sinkn vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.6 uA/sq, vdsat near 0.1 V
XMNC2 outp vbnc sinkp vss sg13_lv_nmos w=2u l=1u m=2 as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ 0.6 uA/sq, vdsat near 0.1 V
XMPC1 outn vbpc foldn vdd sg13_lv_pmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ short channel for the fold pole
XMPC2 outp vbpc foldp vdd sg13_lv_pmos w=4u l=1u m=2 as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ short channel for the fold pole

* COMMON-MODE FEEDBACK
* Resistive sensing, because a differential-difference pair runs out of headroom on the low
* output at slow_cold and lets the common mode sag by 0.15 V at full swing. The 1 Mohm sense
* resistors load the outputs and set the DC gain near 37 dB. Cs bypasses them above 1 MHz.
XRSp outp sense vss rppd w=0.5u l=1946u  $ 1 Mohm, gain against resistor size
XRSn outn sense vss rppd w=0.5u l=1946u  $ 1 Mohm
XCSp outp sense cap_cmim w=9.95u l=9.95u  $ 150 fF, sense pole out of the CM loop
XCSn outn sense cap_cmim w=9.95u l=9.95u  $ 150 fF
XMCT cmt bias vss vss sg13_lv_nmos w=4u l=2u ng=2 as=1.36p ad=1.36p ps=9.36u pd=9.36u  $ 2.5 uA tail, two unit fingers
XMCS cmx sense cmt vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ weak inversion, gm about 20 uS
XMCR cmfb vcm cmt vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matched to XMCS
XMPX cmx cmx vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ balances the sense drains
XMPY cmfb cmfb vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 1:4 into XMP3 and XMP4, the gain sets the CM offset

* LOAD
XCLp outp vss cap_cmim w=16.28u l=16.28u  $ 0.4 pF, loop crossover near 7 MHz
XCLn outn vss cap_cmim w=16.28u l=16.28u  $ 0.4 pF
Cwfoldp foldp vss 5f
Cwfoldn foldn vss 5f
Cwcmfb cmfb vss 5f
Cwsense sense vss 5f
.ends ota2
