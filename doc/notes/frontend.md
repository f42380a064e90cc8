# Front end design notes

The front end contains bias, opamp1, dac_cell and loop1. Every figure here comes from the schematic, simulated with signoff in simulate mode at tt, slow_cold and fast_hot. The noise figures are estimates from .noise.

## Design

- The bias block takes ibias into a reference diode at three times the element length. Two long copies of it sink 6.25 uA each, one from the PMOS line diode and one from a PMOS diode that sources the NMOS line and the current outputs. Each line diode is four separate copies of its element, so both elements carry 1.53 uA to 1.56 uA at every corner.
- opamp1 is a two-stage Miller amplifier with an NMOS pair (30/3) in weak inversion, PMOS loads driven by the CMFB, a PMOS common-source output stage, 1.5 pF Miller capacitors and 3.9 kOhm nulling resistors. The CMFB senses the outputs with 600 kOhm rppd resistors bypassed by 0.2 pF and steers the first-stage loads.
- The DAC cell uses an NMOS element (4/40) and a PMOS element (10/40) at Iu, each steered by three switches. The zero state goes to dump, so the element drains stay near vcm in every state. A phase splitter (an inverter beside a pass gate) puts every switch gate two levels behind the code inputs, so the hi, lo and zero gates of a group move together.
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
| turn-on against turn-off (ps) | 49.8 | 62.4 | 18.6 | dac_match |
| charge error of one pulse (% of Iu Ts) | -0.006 | -0.004 | -0.006 | dac_match |
| opamp1 gain over U1 of +-0.6 V (dB) | 58.3 at 0 V | 56.2 to 58.4 | 56.3 to 57.4 | private gain bench |

Cell A against cell B (mismatch_pct) read -0.21% and +0.23% in the first two fixed-seed samples at tt. Pelgrom figures from the kit's mismatch parameters give 0.15% sigma, so 0.45% at 3 sigma. The input pair's offset sigma is 0.58 mV by the same figures, and 0.68 mV with the loads.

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

## Checks

- rppd makes noise in .noise. An 89 kOhm rppd gave 38.4 nV/rtHz at 1 kHz, which is what 4kTR predicts, and its flicker corner is near 10 Hz.
- ngspice gives inoise_total in V rms, not in V squared.
- The stb_loop1 probe copies of opamp1 and loop1 are written by scripts/probe_copies.py from the circuit files, and are also checked against a real loop1 instance in the operating point, so the bench fails when they differ by more than 20 mV.
