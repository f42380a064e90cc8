.subckt comparator vdd vss clk inp inn refp refn out

* INPUT ISOLATION
* All four gates sit on equal RC sections, so during the decision each gate is held
* by its own 0.5 pF rather than by the source, and a kick that depends on the gate
* voltage scales signal and reference alike, which keeps the threshold in place.
XRip inp gp vss rppd w=0.5u l=19.2u  $ 10 kOhm, 5 ns with XCip
XRin inn gn vss rppd w=0.5u l=19.2u  $ 10 kOhm, 5 ns with XCin
XRrp refp grp vss rppd w=0.5u l=19.2u  $ 10 kOhm, 5 ns with XCrp
XRrn refn grn vss rppd w=0.5u l=19.2u  $ 10 kOhm, 5 ns with XCrn
XCip gp vss cap_cmim w=18u l=18u  $ 0.49 pF, eight times the input gate
XCin gn vss cap_cmim w=18u l=18u  $ 0.49 pF, eight times the input gate
XCrp grp vss cap_cmim w=18u l=18u  $ 0.49 pF, eight times the input gate
XCrn grn vss cap_cmim w=18u l=18u  $ 0.49 pF, eight times the input gate

* KICKBACK CANCELLATION
* A capacitor from clk to each gate lifts the gate as the tail turns on and the input
* device pulls it down, which halves the common-mode kick at the source.
XCkip gp clk cap_cmim w=2.2u l=2.2u  $ 7.6 fF
XCkin gn clk cap_cmim w=2.2u l=2.2u  $ 7.6 fF
XCkrp grp clk cap_cmim w=2.2u l=2.2u  $ 7.6 fF
XCkrn grn clk cap_cmim w=2.2u l=2.2u  $ 7.6 fF

* STRONGARM STAGE
* The signal pair is 1% wider than the reference pair. The signal gates recover from
* the kick through their source, which the other comparators kick as well, and the
* reference gates through the stiffer ladder, so with equal pairs and 5 kOhm sources
* the reference side wins and the thresholds widen by about 1.2 mV.
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ switch, keeps tail node near 0 V at 0.54 V CM
XMinp dp gp tail vss sg13_lv_nmos w=4.04u l=1u as=1.37p ad=1.37p ps=8.76u pd=8.76u  $ WL 4 um2, 3.9 mV sigma over four inputs, 1% wide
XMrefn dp grn tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches signal pair
XMinn dn gn tail vss sg13_lv_nmos w=4.04u l=1u as=1.37p ad=1.37p ps=8.76u pd=8.76u  $ WL 4 um2, 3.9 mV sigma over four inputs, 1% wide
XMrefp dn grp tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches signal pair
XMnp op on dp vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch, 2x min L against mismatch
XMnn on op dn vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch, 2x min L against mismatch
XMpp op on vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch, 2x min L against mismatch
XMpn on op vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch, 2x min L against mismatch

* PRECHARGE
* dp and dn have no reset devices. In the low phase they charge to a threshold below
* vdd through XMnp and XMnn whatever the last decision was. A full reset to vdd made
* the thresholds dither by a millivolt with the previous decision.
XMrop op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets op within the low phase
XMron on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets on within the low phase

* OUTPUT LATCH
* op and on reach the latch through inverters, so each sees the same load whatever
* the stored decision, which would otherwise give hysteresis. op falls when the
* signal side wins, which sets out.
XMbufpn opb op vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ small load on op
XMbufpp opb op vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 1.7 times the NMOS, switches near half supply
XMbufnn onb on vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ small load on on
XMbufnp onb on vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ 1.7 times the NMOS, switches near half supply
XMsetp outb opb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ several times the keeper PMOS current
XMsetn out onb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ several times the keeper PMOS current
XMkn out outb vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ keeper, small load on outb
XMkp out outb vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ weak keeper, loses to XMsetn, drives the rising out edge in about 1 ns
XMknb outb out vss vss sg13_lv_nmos w=0.3u l=0.13u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ keeper, small load on out
XMkpb outb out vdd vdd sg13_lv_pmos w=0.3u l=0.26u as=0.1p ad=0.1p ps=1.28u pd=1.28u  $ weak keeper, loses to XMsetp

* WIRE LOADS
cwop op vss 2f
cwon on vss 2f
cwdp dp vss 2f
cwdn dn vss 2f
cwopb opb vss 1f
cwonb onb vss 1f
cwout out vss 5f
cwoutb outb vss 2f
.ends comparator
