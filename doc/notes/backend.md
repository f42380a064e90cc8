# Loop 2 and ota2

## Design

Loop 2 takes U1 from the first integrator through a passive RC delay and Re into the summing nodes of ota2, with C2 and Rz2 in series as feedback. DACe (driven by e = D1) and DAC2 (driven by c = D2) are two dac_cell2 cells on the same summing nodes. The DAC bias lines are made inside loop2 from one 1.25 uA unit of the ota2 reference, through a diode of five DAC NMOS element fingers and one of two PMOS element fingers.

dac_cell2 has the elements and switches of the loop-1 dac_cell, but drives them through two inverter levels with no edge balancing (22 MOS against 26). An edge or charge error of these cells enters loop 2 and reaches the output shaped by loop 1, so the balanced network that R7 asks of cells A and B is not needed here, and every device removed saves time in each simulated clock. The first-level inverters drive the PMOS switches directly.

The unit current I2 is 0.275 uA. The bias lines are set for 0.25 uA per element, and the cells deliver about 10% more at typical because their elements sit at the summing-node voltage while the diodes sit at their own gate voltage. The passive values are sized for the current the cells deliver:

| item | value | set by |
| --- | --- | --- |
| Rd, Re | 181.8 kOhm each | Rd + Re = 0.1 V / I2 |
| Cd | 1.34 pF across the legs, with resistor capacitance | (Rd \|\| Re) * 2 * Cd = Ts/2 |
| C2 | 3.31 pF | 2 * I2 * Ts / C2 = 0.075 V, trimmed |
| Rz2 | 240 kOhm | 2 * I2 * Rz2 = 0.1125 V, trimmed |
| Cz | 100 fF across Rz2 | flattens the feedback factor against the summing-node pole |

The bare equations give C2 = 3.58 pF and Rz2 = 204.5 kOhm. The OTA needs 2 * I2 / gm (about 8 mV) across its inputs to deliver the feedback current, so a share of each DAC pulse goes into Re, and half of that charge leaves through Rd. We trimmed C2 and Rz2 in the transient bench at typical to hold k2 and a2.

ota2 is a folded cascode with an NMOS input pair (7.5 uA tail) and a continuous-time CMFB that senses the outputs through two 1 Mohm rppd resistors, bypassed by 150 fF, and trims 5 uA of each 6.25 uA fold current. The sense resistors set the DC gain. A 0.4 pF cap_cmim on each output sets the loop crossover near 7 MHz, which settles the DAC and Rz2 steps (time constant near 23 ns) well within half a clock. The whole OTA with its reference draws 24.4 uA at typical.

## Ports

| block | port order |
| --- | --- |
| ota2 | vdd vss inp inn outp outn vcm bias |
| loop2 | vdd vss u1p u1n u2p u2n e_hi e_lo c_hi c_lo vcm bias |

The bias pin of both takes 5 uA sourced into an NMOS diode. In loop2, u1p feeds the summing node on ota2's inp, whose feedback comes from u2n, so U2 rises for positive delayed U1. The dac_cell outp pins sit on that node, so U2 falls for positive codes.

## Results

All figures are from the schematic, with the real dac_cell. stb_loop2 loads U2 with the real quantizer (clock held low) and holds both codes at +1. The coefficients come from a transient bench kept outside the project tree, which measures the integrator steps in units of the corner's dq2 (a replica of the Q2 ladder) and takes the loop-2 pole magnitude from z^2 + (a2 + k2/2 - 1) z + (k2/2 - a2) = 0.

| figure | tt | slow_cold | fast_hot | target |
| --- | --- | --- | --- | --- |
| pm_diff_deg (stb_loop2) | 91.7 | 92.2 | 91.8 | 60 |
| differential crossover, MHz | 6.7 | 8.0 | 5.9 | |
| pm_cm_deg (stb_loop2) | 77.6 | 77.8 | 77.3 | 60 |
| CM crossover, MHz | 6.3 | 7.4 | 5.5 | |
| U2 outputs against vcm, mV | -9, -5 | -13, -9 | -6, -2 | within 50 |
| k2 (DAC2 pulse) | 0.499 | 0.409 | 0.642 | 0.5 |
| k2 (DACe pulse) | 0.509 | 0.414 | 0.663 | 0.5 |
| a2 | 0.752 | 0.750 | 0.783 | 0.75 |
| tau_d, ns | 249 | 293 | 210 | 244 (0.3 to 1.6 Ts) |
| U1 unit against DAC unit | 0.985 | 1.037 | 0.893 | 1 |
| loop-2 pole magnitude | 0.710 | 0.762 | 0.734 | 0.8 or less |
| ota2 DC gain, dB | 37.4 | 39.7 | 35.0 | 35 to 45 |
| ota2 current with reference, uA | 24.4 | 24.7 | 25.4 | 25 |
| integrator step at the ends of the swing bench, of the step near zero | 0.974 | 0.982 | 0.96 | |
| U2 at those ends, V | +-0.53 | +-0.49 | +-0.60 | +-0.45 |
| largest CM deviation from vcm over that sweep, mV | 16 | 18 | 13 | |

k2 follows C2 and rppd, which both rise at slow_cold and fall at fast_hot, so it moves by -18% and +28%. a2 stays within 5%, because the Q2 ladder tracks rppd. The poles stay inside 0.8 at every corner.

## Design failures

- The first operating point had both outputs at 20 mV (op bench, tt). A 12u/2u NMOS mirrored 1.78 times an 8u/2u diode instead of 1.5 times, so the fold currents did not balance. Every mirror now uses one unit device with m copies.
- After that the PMOS fold sources gave 5.9 uA for 5 uA and left the CMFB 0.3 uA of range (op bench, tt). The NMOS unit that feeds the PMOS diode sat at 0.73 V against 0.27 V on the reference, and its output conductance added 17%. The NMOS units that feed PMOS diodes are now cascoded from vcm.
- I2 moved with the corner: 1.10 uA in the reference unit at slow_cold (-12%) and 1.37 uA at fast_hot (+10%), which gave k2 = 0.365, a2 = 0.664 and a pole of 0.775 at slow_cold (tran bench). The vcm cascode did not track the reference diode. We cascoded the reference diode with the same weak unit, which brought slow_cold to 1.25 uA. fast_hot still runs 8% high.
- a2 read 0.678 instead of 0.75 at typical (tran bench, tt). The summing nodes carried 7 mV during a DAC pulse, the I2 / gm error of a single-stage OTA, so part of the pulse went into Re. We raised Rz2. With the real dac_cell, k2 also read 7.5% low, because half of the diverted charge leaves through Rd, and we trimmed C2 as well.
- With a differential-difference CMFB the output common mode sat 30 mV low at typical and 40 mV low at slow_cold (op bench). The CMFB pairs needed an input offset to supply the fold current that the mirrors missed. A 1:4 mirror into the CMFB-controlled sources cut this to 20 mV, but the CM phase margin fell to 62 degrees (stb_loop2, tt), which smaller CMFB PMOS gates brought back to 77 degrees.
- At full swing the common mode sagged by 0.15 V (swing bench, slow_cold). The NMOS sense pair on the low output ran out of headroom and the CMFB lost its gain. We replaced it with resistive sensing, which holds the common mode within 18 mV of vcm over a +-0.5 V sweep and costs DC gain (37 dB at typical).
- A loop probe placed in ota2 behind a subcircuit parameter and .if worked when the deck included the file, but failed when ota2 was a listed cell ("device already exists", stb_loop2, tt), because the cell netlist loses the .if structure. The probe now lives in copies of ota2 and loop2 inside bench/stb_loop2.sp, which scripts/probe_copies.py writes from the circuit files. The bench also simulates the real loop2 and fails its operating-point check when the copies differ from it, which we confirmed by changing one device in a hand-made copy.
- The real dac_cell delivered 0.276 uA per element at typical against the 0.25 uA set by the bias lines, and the U1 servo in stb_loop2 settled 10% away from the stand-in cell's value. We resized Rd, Re, Cd, C2 and Rz2 for I2 = 0.275 uA.

## Open items

- I2 is 9% above typical at fast_hot, which puts the U1-to-DAC unit ratio at 0.89 there. It acts as a gain of the combined quantizer in loop 1 and does not leak E1, but it is not yet checked in the whole modulator.
- The bias-line diodes copy the dac_cell element sizes (NMOS 4u/40u, PMOS 10u/40u). A change of those sizes must be followed in loop2.
- The sense resistors take 2 x 1.9 mm of rppd. More DC gain would need longer resistors or more input-pair current.
