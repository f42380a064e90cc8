.subckt opamp1 vdd vss inp inn outp outn vcm bias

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
XM6p outp xp vdd vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u  $ 30 uA, gm 350 uS puts the second pole near 50 MHz, short L keeps vdd - Vsg high for the first stage
XM6n outn xn vdd vdd sg13_lv_pmos w=20u l=0.5u as=6.8p ad=6.8p ps=40.68u pd=40.68u
XM7p outp bias vss vss sg13_lv_nmos w=18.4u l=4u as=6.256p ad=6.256p ps=37.48u pd=37.48u  $ 30 uA, width trimmed in simulation, 0.2 V saturation at the lowest output
XM7n outn bias vss vss sg13_lv_nmos w=18.4u l=4u as=6.256p ad=6.256p ps=37.48u pd=37.48u
XRzp xp zp vss rppd w=1u l=15u $ 4k nulling resistor, about 1.5/gm6
XRzn xn zn vss rppd w=1u l=15u
XCcp zp outp cap_cmim w=31.6u l=31.6u $ 1.5 pF for 20 MHz GBW
XCcn zn outn cap_cmim w=31.6u l=31.6u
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
.ends opamp1
