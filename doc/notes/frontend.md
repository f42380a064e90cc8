# Front end design notes

The front end contains bias, opamp1, dac_cell and loop1. Every figure here comes from the schematic, simulated with signoff in simulate mode at tt, slow_cold and fast_hot. The noise figures are estimates from .noise.

## Design

- The bias block takes ibias into a reference diode at three times the element length. Two long copies of it sink 6.25 uA each, one from the PMOS line diode and one from a PMOS diode that sources the NMOS line and the current outputs. Each line diode is four separate copies of its element, so both elements carry 1.53 uA to 1.56 uA at every corner.
- opamp1 is a two-stage Miller amplifier with an NMOS pair (30/3) in weak inversion, PMOS loads driven by the CMFB, a PMOS common-source output stage, 1.5 pF Miller capacitors and 3.9 kOhm nulling resistors. The CMFB senses the outputs with 600 kOhm rppd resistors bypassed by 0.2 pF and steers the first-stage loads.
- The DAC cell uses an NMOS element (4/40) and a PMOS element (10/40) at Iu, each steered by three switches of its own type. The zero state goes to dump, so the element drains stay near vcm in every state. The code inputs come from the dac_bridge of dem and see only gates: an inverter each and a NOR of both. Each element's dump switch is driven one gate ahead of its hi and lo switches (NMOS dump on the NOR, NMOS hi and lo two inverters in; PMOS dump one inverter behind the NOR, PMOS hi and lo three inverters in), so the dump switch leaves first on every code edge. The cell has 26 MOS.
- loop1 holds Rin (90 kOhm rppd), C1 (7.6 pF cap_cmim), opamp1 and cells A and B, with each cell's outp on the summing node fed from inp.

## Results

| figure | tt | slow_cold | fast_hot | bench |
| --- | --- | --- | --- | --- |
| differential phase margin (deg) | 77.2 | 85.9 | 70.1 | stb_loop1 |
| differential unity-gain frequency (MHz) | 17.1 | 19.1 | 15.2 | stb_loop1 |
| CMFB phase margin (deg) | 73.1 | 78.1 | 68.4 | stb_loop1 |
| CMFB unity-gain frequency (MHz) | 6.40 | 6.90 | 5.75 | stb_loop1 |
| input-referred noise, worst code (uVrms) | 25.1 | 24.5 | 25.8 | noise |
| DAC line share at code +2 (uVrms) | 14.1 | 14.7 | 13.0 | noise |
| NMOS and PMOS element current (uA) | 1.556, 1.548 | 1.530, 1.537 | 1.533, 1.531 | dac_match |
| turn-on against turn-off, worse element (ps) | 21.9 | 48.6 | 44.4 | dac_match |
| charge error of one pulse, NMOS and PMOS element (% of Iu Ts) | 0.0008, -0.0045 | 0.0097, -0.0046 | -0.0089, -0.0025 | dac_match |
| opamp1 gain over U1 of +-0.6 V (dB) | 58.3 at 0 V | 56.2 to 58.4 | 56.3 to 57.4 | private gain bench |

Over the 12 fixed-seed samples at tt, cell A against cell B (mismatch_pct) ran from -0.18% to +0.39%, which is -0.41% to +0.47% at 3 sigma about the mean. Pelgrom figures from the kit's mismatch parameters give 0.15% sigma, so 0.45% at 3 sigma. The input pair's offset sigma is 0.58 mV by the same figures, and 0.68 mV with the loads.

dac_match drives the cells from logic-level sources with 0.1 ns ramps, which is what the dac_bridge of dem delivers in the modulator. Each edge delay is taken from the charge of its half of a one-clock pulse against the static current, so 100 ps of turn-on against turn-off is a charge error of 0.02% of Iu Ts. The delays themselves read 0.56 ns to 0.64 ns for the NMOS element and 1.2 ns to 1.5 ns for the PMOS element, because they include the gate feedthrough charge of the switches, which cancels between the two edges. At reltol=1e-5 with a 10 ps step the edge figures move by up to 20 ps (NMOS element -35 ps at slow_cold and 56 ps at fast_hot). Over the 12 mismatch samples at tt the edge figure spread from 4 ps to 87 ps (sigma 27 ps), against 22 ps without mismatch.

At tt, opamp1 draws 91.8 uA, the bias block 21.6 uA from vdd besides the 5 uA at ibias, and each DAC cell 1.55 uA from vdd. The output common mode sits 3.7 mV below vcm.

## Misses

- opamp1 gain is 56 dB to 58 dB against a target of 70 dB. The kit's NMOS reaches a gm/gds of only 30 to 45 at these currents even with L = 3u to 8u, so the input pair's gds sets the first stage. A cascode does not fit, because at slow_cold the first-stage outputs sit at 0.50 V and the tail at 0.27 V.
- The DAC line share is 13.0 uV to 14.7 uV against 9 uV, though the total stays under the 28 uV budget at every corner. By hand estimate, the PMOS diode and mirror that feed the NMOS line add about 7 uV between them, and the reference reaches all four elements at once.
- The bias block draws 26.6 uA with ibias against about 20 uA. The second 6.25 uA branch buys element currents that hold within 2% over the corners.

## Design failures

- **Stage currents 1.6x to 2.5x too high.** The op-amp's 5 uA bias diode and its mirrors had L = 1u and sat in weak inversion, where DIBL made the current follow the drain voltage. The output stage ran at 76 uA instead of 30 uA and the tail at 36 uA. We moved every NMOS source in opamp1 to L = 4u and trimmed the widths against the simulated currents. Seen in the private operating-point bench at tt.
- **Outputs railed at 1.16 V.** The private next-stage stand-in returned its 200 kOhm legs to the vcm net, so the railed outputs pushed 2.8 uA into the 100 kOhm VCM divider and the CMFB reference moved with them. The stand-in was changed to end on a bench source. Seen in the private operating-point bench at tt.
- **VCM 40 mV to 300 mV high with both cells dumping.** The DAC line diodes had a different L from the elements (80u against 40u for NMOS, 60u against 40u for PMOS), and the elements carried 1.06 uA and 2.14 uA instead of 1.56 uA. The difference flows into vcm through the dump switches. We trimmed the diode widths against the element currents, and we check both currents in every corner of dac_match. Seen in the private operating-point bench at tt.
- **Output CM 30 mV above vcm.** The CMFB drives the first-stage loads, so its error is the load-to-tail current mismatch divided by the CMFB pair's gm, with no loop gain in front of it. We trimmed the CMFB tail so the loads match the tail at balance, and the error fell to 3.5 mV at tt. Seen in the private operating-point bench at tt.
- **Loop-gain runs returned nothing.** Negative AC magnitudes on the n-side probe were not accepted, so the differential run was a common-mode run. The n-side probe now takes a 180 degree phase. Seen in stb_loop1 at tt.
- **Phase margin fell to 55 degrees with a longer input pair.** An input pair of 60/6 meant to raise the gain added 1 pF to each summing node and a slow pole of its own. We went back to 30/3. Seen in stb_loop1 at tt.
- **Output stage at 42 uA and the input pair at 67 mV.** A wider, longer output PMOS (80/1) raised its Vsg at slow_cold and pulled the first-stage outputs down to 0.33 V. We went back to 20/0.5. Seen in the private operating-point bench at slow_cold.
- **DAC line share 14.6 uV with the reference as the vbn line.** The vbn line diode at element length, and a 10 kOhm resistor between the pin and the line, both act on all four elements at once. A diode three times longer with a short link brought the share to 9.9 uV at tt (noise, tt), but see the next item.
- **NMOS elements 13% low at slow_cold.** The long reference diode drove the elements directly, and their ratio moved with the corner, so the NMOS element carried 1.36 uA against 1.60 uA for the PMOS one and the dump current pulled vcm up. A 13.9 um line diode at element length still lost 6%, from the width difference. We now feed both line diodes from long copies of the reference, and each line diode is four copies of its element. Seen in dac_match and the private operating-point bench at slow_cold.
- **Edge figure read the charge-injection glitch.** The element currents read negative, so the rising crossing used for turn-on was the glitch after the real edge, and the turn-off measure found nothing at slow_cold. The bench now flips the signs so a conducting element reads positive. Seen in dac_match at slow_cold.
- **Code inputs on pass-gate channels, and edges out of limit.** The phase splitter put hi and lo on the channels of pass gates, which a dac_bridge may not drive. Driven as the bridge drives them, that cell's PMOS element also gained 0.063% of Iu Ts a pulse at fast_hot, 316 ps of turn-on against turn-off by charge, where the 50% crossing read 13 ps. The driver was redesigned with gates only. Seen in dac_match with logic-level sources at fast_hot.
- **Mixed switch types at 14 MOS.** PMOS hi and lo switches on the NMOS element, with NMOS dump pairs on both elements, let every switch run from two inverters. Switches of opposite type inject channel charge of the same sign into the element drain, so the errors added to 0.50% and -0.46% of Iu Ts a pulse at tt, and at slow_cold the NMOS dump pair on the PMOS element left pd at 1.04 V. Each element keeps switches of its own type. Seen in dac_match at tt and slow_cold.
- **PMOS dump switch behind its hi switch at 22 MOS.** With the PMOS hi and lo switches on the input inverters, the PMOS dump switch turned off one gate after the hi switch turned on, and the PMOS element gained 0.088% of Iu Ts a pulse at tt and 0.145% at fast_hot. A third inverter level for the PMOS hi and lo switches puts the dump switch first. Seen in dac_match at tt and fast_hot.
- **NOR pull-up on h and l.** A NOR pull-up driven from h and l, which holds the NMOS dump switch off until both have fallen, gave the NMOS element 0.028% of Iu Ts a pulse at slow_cold (138 ps by charge). The pull-up is on hi and lo, sized at 2.5u to balance slow_cold against fast_hot. Seen in dac_match at slow_cold.
- **Edge figure read the switch feedthrough.** The gate feedthrough of the switches reaches 26 uA against the 1.5 uA element for about 20 ps, and the 50% crossing of the NMOS element fell inside it at 106 ps to 118 ps at fast_hot for sizes whose NMOS charge error was 80 ps or less. The bench now takes each delay from charge. Seen in dac_match at fast_hot.

## Checks

- rppd makes noise in .noise. An 89 kOhm rppd gave 38.4 nV/rtHz at 1 kHz, which is what 4kTR predicts, and its flicker corner is near 10 Hz.
- ngspice gives inoise_total in V rms, not in V squared.
- The stb_loop1 probe copies of opamp1 and loop1 are written by scripts/probe_copies.py from the circuit files, and are also checked against a real loop1 instance in the operating point, so the bench fails when they differ by more than 20 mV.
