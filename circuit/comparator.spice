.subckt comparator vdd vss clk inp inn refp refn out

* INPUT ISOLATION
* All four gates sit on equal RC sections, so during the decision each gate is held
* by its own 0.5 pF rather than by the source, and a kick that depends on the gate
* voltage scales signal and reference alike, which keeps the threshold in place.
XRip inp gp vss rppd w=0.5u l=19.2u  $ 10 kOhm, 5 ns with XCip
XRin inn gn vss rppd w=0.5u l=19.2u  $ 10 kOhm, 5 ns with XCin
XRrp refp grp vss rppd w=0.5u l=19.2u  $ 10 kOhm, 5 ns with XCrp
XRrn refn grn vss rppd w=0.5u l=19.2u  $ 10 kOhm, 5 ns with XCrn
XCip gp vss cap_cmim w=18u l=18u  $ 0.49 pF, six times the gate and kickback capacitor
XCin gn vss cap_cmim w=18u l=18u  $ 0.49 pF, six times the gate and kickback capacitor
XCrp grp vss cap_cmim w=18u l=18u  $ 0.49 pF, six times the gate and kickback capacitor
XCrn grn vss cap_cmim w=18u l=18u  $ 0.49 pF, six times the gate and kickback capacitor

* STRONGARM STAGE
XMtail tail clk vss vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ switch, keeps tail node near 0 V at 0.54 V CM
XMinp dp gp tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ WL 4 um2, 3.9 mV sigma over four inputs
XMrefn dp grn tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches signal pair
XMinn dn gn tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ WL 4 um2, 3.9 mV sigma over four inputs
XMrefp dn grp tail vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ matches signal pair
XMnp op on dp vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch, 2x min L against mismatch
XMnn on op dn vss sg13_lv_nmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch, 2x min L against mismatch
XMpp op on vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch, 2x min L against mismatch
XMpn on op vdd vdd sg13_lv_pmos w=1u l=0.26u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ latch, 2x min L against mismatch

* PRECHARGE
XMrop op clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets op within the low phase
XMron on clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ resets on within the low phase
XMrdp dp clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears the input drains, no memory
XMrdn dn clk vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u  $ clears the input drains, no memory

* KICKBACK CANCELLATION
* Each gate carries an NMOS capacitor switched by clk. Its channel empties as the
* input device's channel forms, and fills again in precharge, so little of the
* common-mode charge that the StrongARM draws reaches the gates.
XMkinp clk gp clk vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same channel as XMinp
XMkinn clk gn clk vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same channel as XMinn
XMkrefp clk grp clk vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same channel as XMrefp
XMkrefn clk grn clk vss sg13_lv_nmos w=4u l=1u as=1.36p ad=1.36p ps=8.68u pd=8.68u  $ same channel as XMrefn

* SR LATCH
* op and on reach the latch through inverters, so each sees the same load whatever
* the stored decision, which would otherwise give hysteresis. op falls when the
* signal side wins, which sets out.
xbufp opb op vdd vss sg13g2_inv_1
xbufn onb on vdd vss sg13g2_inv_1
xset qb opb q vdd vss sg13g2_nor2_1
xreset q onb qb vdd vss sg13g2_nor2_1
xout out qb vdd vss sg13g2_inv_1
xdummy spare q vdd vss sg13g2_inv_1  $ balances the latch load

* WIRE LOADS
cwop op vss 2f
cwon on vss 2f
cwdp dp vss 2f
cwdn dn vss 2f
cwout out vss 5f
.ends comparator
