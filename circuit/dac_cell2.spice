.subckt dac_cell2 vdd vss hi lo outp outn dump vbp vbn

* ELEMENTS
XMn nd vbn vss vss sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ one finger of the bias diode, so the bias lines copy it
XMp pd vbp vdd vdd sg13_lv_pmos w=10u l=40u as=3.4p ad=3.4p ps=20.68u pd=20.68u
cwnd nd vss 3f
cwpd pd vss 3f

* NMOS SWITCHES
XSnp outp h nd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSnn outn l nd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSnz dump z nd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS SWITCHES
* The wells sit on pd, as in dac_cell.
XSpn outn hn pd pd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ first-level inverters drive the PMOS switches
XSpp outp ln pd pd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSpz dump zb pd pd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* DRIVERS
* Two inverter levels and no edge balancing. An edge or charge error of these cells enters
* loop 2 and reaches the output shaped by loop 1, so the balanced network of dac_cell is not
* needed here and would cost four more devices in every simulated clock.
XIhn hn hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIhp hn hi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIln ln lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIlp ln lo vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIhbn h hn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIhbp h hn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIlbn l ln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIlbp l ln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNza z hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR for the dump switches
XNzb z lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNzc zs hi vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XNzd z lo zs vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XIzn zb z vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIzp zb z vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dac_cell2
