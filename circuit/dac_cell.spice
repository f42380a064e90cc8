.subckt dac_cell vdd vss hi lo outp outn dump vbp vbn

* ELEMENTS
XMn nd vbn vss vss sg13_lv_nmos w=4u l=40u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ Iu in strong inversion for low gm, L for 4 uV of flicker
XMp pd vbp vdd vdd sg13_lv_pmos w=10u l=40u as=3.4p ad=3.4p ps=20.68u pd=20.68u  $ Iu in strong inversion for low gm, L for 5 uV of flicker

* NMOS SWITCHES
XSnp outp h nd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 30 mV drop at 0.54 V gate drive
XSnn outn l nd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XSnz dump z nd vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* PMOS SWITCHES
* The wells sit on pd, because a well at vdd leaves these switches almost off at slow_cold.
XSpn outn hb pd pd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u  $ 3x the NMOS width for the same drop
XSpp outp lb pd pd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
XSpz dump zb pd pd sg13_lv_pmos w=3u l=0.13u as=1.02p ad=1.02p ps=6.68u pd=6.68u
cwnd nd vss 3f
cwpd pd vss 3f

* PHASE SPLITTER
* The pass gate delays the true phase by about one inverter, so both phases reach the second level together.
XIh1n hb1 hi vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small inverter, the loads are two gates
XIh1p hb1 hi vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x NMOS for equal edges
XTh1n h1 vdd hi vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pass gate sized as the inverter
XTh1p h1 vss hi vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIl1n lb1 lo vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ small inverter, the loads are two gates
XIl1p lb1 lo vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ 2x NMOS for equal edges
XTl1n l1 vdd lo vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ pass gate sized as the inverter
XTl1p l1 vss lo vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* SWITCH DRIVERS
XIhn h hb1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as the first level
XIhp h hb1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIhbn hb h1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as the first level
XIhbp hb h1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIln l lb1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as the first level
XIlp l lb1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XIlbn lb l1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ as the first level
XIlbp lb l1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XNza z h1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ NOR pull-down as the inverters
XNzb z l1 vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
XNzc zs h1 vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ series pair at twice the width
XNzd z l1 zs vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
XAza zb hb1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ NAND pull-up as the inverters
XAzb zb lb1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
XAzc zbs hb1 vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ series pair at twice the width
XAzd zb lb1 zbs vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends dac_cell
