.include comparator.spice

.subckt quantizer vdd vss clk inp inn vcm iref hi lo

* COMPARATORS
* The comparators take clk from the clock tree with no local buffer. The pin carries
* about 80 fF, 60 fF of it the kickback capacitors, and a buf_2 driving two quantizers
* gives edges near 0.6 ns. A local buffer adds two switching stages inside the edge,
* and in the threshold bench a transient step that spanned such an edge left most
* comparators on a wrong decision.
xhi vdd vss clk inp inn rtop rbot hi comparator
xlo vdd vss clk inn inp rtop rbot lo comparator

* LADDER CURRENT
* The ladder runs at half of iref through twice the resistance, which keeps
* Vth = iref * 50 kOhm at half the current.
XMdiode iref iref vss vss sg13_lv_nmos w=2u l=4u ng=2 as=0.68p ad=0.68p ps=5.36u pd=5.36u  $ two 1 uA unit fingers at Q1, 0.16 V overdrive
XMsink rbot iref vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one unit, half of iref out of the ladder
XMcopy pgate iref vss vss sg13_lv_nmos w=1u l=4u as=0.34p ad=0.34p ps=2.68u pd=2.68u  $ one unit, feeds the PMOS diode
XMpdiode pgate pgate vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ same current as the sink, 0.22 V overdrive
XMsource rtop pgate vdd vdd sg13_lv_pmos w=2u l=4u as=0.68p ad=0.68p ps=4.68u pd=4.68u  $ sources what XMsink takes, so no DC into vcm
XCiref iref vss cap_cmim w=10u l=10u  $ 0.15 pF, quiets the mirror gate line

* THRESHOLD LADDER
XRtop rtop vcm vss rppd w=0.5u l=92u  $ 47.4 kOhm, trims the 4.6% excess of the ladder current at Q1
XRbot vcm rbot vss rppd w=0.5u l=92u  $ 47.4 kOhm, trims the 4.6% excess of the ladder current at Q1
XCtop rtop vss cap_cmim w=18u l=18u  $ 0.49 pF, holds kickback off the reference
XCbot rbot vss cap_cmim w=18u l=18u  $ 0.49 pF, holds kickback off the reference

* WIRE LOADS
cwclk clk vss 5f
cwiref iref vss 10f
cwtop rtop vss 5f
cwbot rbot vss 5f
cwhi hi vss 10f
cwlo lo vss 10f
.ends quantizer
