.subckt dac_cell vdd vss hi lo outp outn dump vbp vbn

* ELEMENTS
* Each element is two series halves, drawn in common centroid with the other cell's, so the
* width stays that of the bias diode's fingers.
XMn1 nd vbn mn vss sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ Iu in strong inversion for low gm, 4u x 40u in all for 4 uV of flicker
XMn2 mn vbn vss vss sg13_lv_nmos w=4u l=20u as=1.36p ad=1.36p ps=8.68u pd=8.68u
XMp1 pd vbp mp vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Iu in strong inversion for low gm, 10u x 40u in all for 5 uV of flicker
XMp2 mp vbp vdd vdd sg13_lv_pmos w=10u l=20u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* NMOS SWITCHES
XSnp outp h nd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 30 mV drop at 0.54 V gate drive
XSnn outn l nd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSnz dump z nd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS SWITCHES
* The wells sit on pd, because a well at vdd leaves these switches almost off at slow_cold.
XSpn outn hb pd pd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 3x the NMOS width for the same drop
XSpp outp lb pd pd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSpz dump zb pd pd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u

* INPUT GATES
* hi and lo drive only these gates. Each element's dump switch is driven one gate ahead of its
* hi and lo switches, so that it turns off first on a code edge. The NOR pull-up sets when the
* NMOS dump switch turns back on, and its width balances turn-off against turn-on at slow_cold
* and fast_hot.
XIhn hn hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small inverter, the loads are two gates
XIhp hn hi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x NMOS for equal edges
XIln ln lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIlp ln lo vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNza z hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR pull-down as the inverters
XNzb z lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNzc zs hi vdd vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u  $ series pair, trimmed for equal edges at the corners
XNzd z lo zs vdd sg13_lv_pmos w=2.5u l=0.13u as=0.85p ad=0.85p ps=5.68u pd=5.68u

* SWITCH DRIVERS
XIhbn h hn vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as the input inverters
XIhbp h hn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIlbn l ln vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIlbp l ln vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIzn zb z vss vss sg13_lv_nmos w=1.5u l=0.13u as=0.51p ad=0.51p ps=3.68u pd=3.68u  $ fast rise, so the PMOS dump switch is off before hb falls
XIzp zb z vdd vdd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XIhpn hb h vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ third level, behind zb
XIhpp hb h vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIlpn lb l vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XIlpp lb l vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dac_cell
