.subckt opamp1 vdd vss inp inn outp outn vcm bias

* BIAS
XMb bias bias vss vss sg13_lv_nmos w=5u l=4u as=1.7p ad=1.7p ps=10.68u pd=10.68u  $ 5 uA diode, L = 4u keeps DIBL out of the mirrors
XMt tail bias vss vss sg13_lv_nmos w=15u l=4u as=5.1p ad=5.1p ps=30.68u pd=30.68u  $ 20 uA, width trimmed in simulation, 0.15 V saturation under the 0.54 V input CM

* INPUT STAGE
* The pair is drawn as two fingers a side in common centroid, and the fingers are simulated
* as they are drawn, because the models shift the threshold with the finger width.
XM1a xp inp tail vss sg13_lv_nmos w=15u l=3u as=5.1p ad=5.1p ps=30.68u pd=30.68u  $ gm 190 uS in weak inversion, 90 um2 for 0.6 mV pair offset sigma
XM1b xp inp tail vss sg13_lv_nmos w=15u l=3u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM2a xn inn tail vss sg13_lv_nmos w=15u l=3u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM2b xn inn tail vss sg13_lv_nmos w=15u l=3u as=5.1p ad=5.1p ps=30.68u pd=30.68u
XM3 xp cmc vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ gm 56 uS, a third of the pair's, so its flicker counts a tenth
XM4 xn cmc vdd vdd sg13_lv_pmos w=4u l=2u as=1.36p ad=1.36p ps=8.68u pd=8.68u

* OUTPUT STAGE
XM6p outp xp vdd vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ 30 uA, gm 350 uS puts the second pole near 50 MHz, short L keeps vdd - Vsg high for the first stage
XM6n outn xn vdd vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM7p outp bias vss vss sg13_lv_nmos w=18.4u l=4u as=6.256p ad=6.256p ps=37.48u pd=37.48u  $ 30 uA, width trimmed in simulation, 0.2 V saturation at the lowest output
XM7n outn bias vss vss sg13_lv_nmos w=18.4u l=4u as=6.256p ad=6.256p ps=37.48u pd=37.48u
XRzp xp zp vss rppd w=1u l=15u $ 4k nulling resistor, about 1.5/gm6
XRzn xn zn vss rppd w=1u l=15u
XCcp zp outp cap_cmim w=15.77u l=15.77u m=4 $ 1.5 pF for 20 MHz GBW, four units as one 31.6 um plate with its edges
XCcn zn outn cap_cmim w=15.77u l=15.77u m=4

* COMMON-MODE FEEDBACK
* Each sensing resistor is twenty segments in series, interleaved with the other's. They add
* up to 1174.8 um, because the inner pairs of heads count as about 5.1 um of body.
XRsp1 outp rsp1 vss rppd w=0.5u l=58.74u $ 600k, light beside the next stage's input resistors
XRsp2 rsp1 rsp2 vss rppd w=0.5u l=58.74u
XRsp3 rsp2 rsp3 vss rppd w=0.5u l=58.74u
XRsp4 rsp3 rsp4 vss rppd w=0.5u l=58.74u
XRsp5 rsp4 rsp5 vss rppd w=0.5u l=58.74u
XRsp6 rsp5 rsp6 vss rppd w=0.5u l=58.74u
XRsp7 rsp6 rsp7 vss rppd w=0.5u l=58.74u
XRsp8 rsp7 rsp8 vss rppd w=0.5u l=58.74u
XRsp9 rsp8 rsp9 vss rppd w=0.5u l=58.74u
XRsp10 rsp9 rsp10 vss rppd w=0.5u l=58.74u
XRsp11 rsp10 rsp11 vss rppd w=0.5u l=58.74u
XRsp12 rsp11 rsp12 vss rppd w=0.5u l=58.74u
XRsp13 rsp12 rsp13 vss rppd w=0.5u l=58.74u
XRsp14 rsp13 rsp14 vss rppd w=0.5u l=58.74u
XRsp15 rsp14 rsp15 vss rppd w=0.5u l=58.74u
XRsp16 rsp15 rsp16 vss rppd w=0.5u l=58.74u
XRsp17 rsp16 rsp17 vss rppd w=0.5u l=58.74u
XRsp18 rsp17 rsp18 vss rppd w=0.5u l=58.74u
XRsp19 rsp18 rsp19 vss rppd w=0.5u l=58.74u
XRsp20 rsp19 cms vss rppd w=0.5u l=58.74u
XRsn1 outn rsn1 vss rppd w=0.5u l=58.74u
XRsn2 rsn1 rsn2 vss rppd w=0.5u l=58.74u
XRsn3 rsn2 rsn3 vss rppd w=0.5u l=58.74u
XRsn4 rsn3 rsn4 vss rppd w=0.5u l=58.74u
XRsn5 rsn4 rsn5 vss rppd w=0.5u l=58.74u
XRsn6 rsn5 rsn6 vss rppd w=0.5u l=58.74u
XRsn7 rsn6 rsn7 vss rppd w=0.5u l=58.74u
XRsn8 rsn7 rsn8 vss rppd w=0.5u l=58.74u
XRsn9 rsn8 rsn9 vss rppd w=0.5u l=58.74u
XRsn10 rsn9 rsn10 vss rppd w=0.5u l=58.74u
XRsn11 rsn10 rsn11 vss rppd w=0.5u l=58.74u
XRsn12 rsn11 rsn12 vss rppd w=0.5u l=58.74u
XRsn13 rsn12 rsn13 vss rppd w=0.5u l=58.74u
XRsn14 rsn13 rsn14 vss rppd w=0.5u l=58.74u
XRsn15 rsn14 rsn15 vss rppd w=0.5u l=58.74u
XRsn16 rsn15 rsn16 vss rppd w=0.5u l=58.74u
XRsn17 rsn16 rsn17 vss rppd w=0.5u l=58.74u
XRsn18 rsn17 rsn18 vss rppd w=0.5u l=58.74u
XRsn19 rsn18 rsn19 vss rppd w=0.5u l=58.74u
XRsn20 rsn19 cms vss rppd w=0.5u l=58.74u
XCsp outp cms cap_cmim w=11.5u l=11.5u $ 0.2 pF bypasses the sensing resistors above 1.3 MHz
XCsn outn cms cap_cmim w=11.5u l=11.5u
XM8 ct bias vss vss sg13_lv_nmos w=9.4u l=4u as=3.196p ad=3.196p ps=19.48u pd=19.48u  $ 10 uA, width trimmed in simulation so the loads match the tail at balance
XM9 cmc cms ct vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM10 cmd vcm ct vss sg13_lv_nmos w=10u l=1u as=3.4p ad=3.4p ps=20.68u pd=20.68u
XM11 cmc cmc vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ half of a load, so the loads carry 2x its current
XM12 cmd cmd vdd vdd sg13_lv_pmos w=2u l=2u as=0.68p ad=0.68p ps=4.68u pd=4.68u
.ends opamp1
