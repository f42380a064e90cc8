# Quantizers, comparator and dem

## Design

Each quantizer holds two four-input StrongARM comparators and a threshold ladder. The hi comparator sees (inp, inn) against (rtop, rbot) and the lo comparator sees the inputs swapped against the same pair, so both trip at a reference difference of +Vth. The ladder is a PMOS source into rtop, two 50 kOhm rppd legs to vcm and an NMOS sink out of rbot. Both transistors mirror half of iref from an NMOS diode on the iref pin, so Vth = iref * 50 kOhm tracks rppd, and the sourced and sunk currents cancel at vcm. The ladder nodes are decoupled with 0.49 pF each. The comparators take clk straight from the clock tree, with no local buffer.

The comparator input pairs are about 4 um / 1 um NMOS devices, sized for a 3.9 mV sigma over the four inputs. The StrongARM resets op and on in the low phase, and dp and dn charge through the latch NMOS to a threshold below vdd. The output latch is a pair of cross-coupled inverters with weak PMOS, set by an NMOS from the inverted op or on, and out is taken straight from it. A comparator has 21 MOS and a quantizer 48, where they had 33 and 76 with the kit-cell SR latch, the switched kickback capacitors and the local clock buffer. These measures keep the thresholds independent of the source impedance and of the previous decision:

- Every gate sits behind its own 10 kOhm rppd and 0.49 pF cap_cmim. During the decision each gate is held by its own capacitor, so the kick scales signal and reference alike.
- The signal pair is 1% wider than the reference pair. With 5 kOhm sources the signal gates recover from the kick more slowly than the reference gates, which sit behind the stiff ladder, and equal pairs widen both thresholds by about 1.2 mV.
- op and on drive the latch through inverters, so their load does not depend on the stored decision.
- dp and dn are not reset to vdd. With a full reset the decisions near a threshold dithered by a millivolt with the previous decision.

A 7.6 fF cap_cmim from clk to each gate lifts the gate as the tail turns on, which halves the common-mode kick at the source. It does not move the thresholds.

Each quantizer input therefore presents two 10 kOhm plus 0.49 pF sections to the integrator output that drives it, about 1 pF at low frequency.

dem is written in rtl/dem.sv. The whole-modulator runs co-simulate it from the RTL, and scripts/synth_dem.sh synthesises it onto the kit's standard cells for the logic bench. Every code is registered on the falling clock edge. Cells A and B take D1 and D2 in the order that keeps the running sum of (B - A) nearest zero, and a tie keeps A = D1. The sum needs three bits because it stays within +-2. The registers of e and c also serve d1 and d2, which are buffered, so the DAC drivers come straight off the flip-flops and the output pins carry their own load.

| item | count |
| --- | --- |
| flip-flops (sg13g2_dfrbpq_1) | 11 |
| clock inverter | 1 |
| output buffers (sg13g2_buf_1) | 4 |
| other cells | 34 |
| total | 50 |

## Ports

| block | port order |
| --- | --- |
| comparator | vdd vss clk inp inn refp refn out |
| quantizer | vdd vss clk inp inn vcm iref hi lo |
| dem | vdd vss clk rst_n q1_hi q1_lo q2_hi q2_lo a_hi a_lo b_hi b_lo e_hi e_lo c_hi c_lo d1_hi d1_lo d2_hi d2_lo |

## Verification

scripts/logic.sh synthesises dem into build/logic, runs tests/logic/dem_tb.sv on the RTL and on the gate netlist with the kit's Verilog models, and checks that the d_cosim instance in circuit/dem.spice binds the module's ports in their declared order. The testbench checks the outputs against its own model of the assignment rule, rebuilds the running sum from the outputs, checks A + B = D1 + D2 every cycle, and applies every pair of codes from every start sum. The reset test asserts rst_n at power-up and twice between clock edges, and counts any unknown output.

## Results

All figures are from the schematic in ngspice, through signoff sim with the kit's corner models. The benches live in the working folder and are not part of the project. The threshold bench ramps the differential input by 1 mV a clock through 5 kOhm sources into two quantizers (iref 2.0 uA and 1.5 uA), rising in q_up and falling in q_down, so thresholds are resolved to 1 mV. Its clock has 0.1 ns edges and passes a buf_1 and a buf_2 with 25 fF, as in the modulator. The ladder figure is the mean of rtop - rbot, and the kick on the ladder is the spread of rtop - rbot at the rising clock edges. The thresholds below come from the rising ramp. On the falling ramp every comparator flipped within the same 1 mV at every corner, so any hysteresis is below the resolution of the bench. q_delay toggles a Q1 quantizer between +200 mV and -200 mV every clock. The supplies include the bench's clock buffers, which now charge the comparator clock pins.

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Q1 thresholds, mV | +99.75, -99.25 | +102.75, -103.25 | +93.75, -93.25 |
| Q1 ladder, mV | 99.23 | 103.88 | 93.37 |
| Q2 thresholds, mV | +75.75, -76.25 | +78.75, -78.25 | +71.75, -71.25 |
| Q2 ladder, mV | 75.83 | 79.07 | 71.58 |
| decision delay at 1 mV overdrive, ns | 0.57 to 1.11 | 0.89 to 1.66 | 0.44 to 0.84 |
| decision delay at 200 mV overdrive, ns | 0.36 to 0.91 | 0.52 to 1.37 | 0.30 to 0.69 |
| out rise and fall, 10% to 90%, ns | 1.18, 0.16 | 1.55, 0.22 | 0.98, 0.12 |
| kickback at the 5 kOhm source, differential peak, mV | 5.8 | 4.8 | 6.9 |
| kickback at the 5 kOhm source, common-mode peak, mV | 8.3 | 7.5 | 18.1 |
| kick on the ladder, Q1, mV | 0.17 | 0.22 | 0.13 |
| residual differential error at the end of the clock, uV | 21 | 23 | 22 |
| two quantizers, supply without iref, uA | 5.13 | 4.63 | 5.72 |
| one Q1 quantizer toggling every clock, supply without iref, uA | 3.00 | 2.73 | 3.33 |
| DC current into vcm, two quantizers, nA | 42 | -10 | 80 |
| dem errors over 18 clocks | 0 | 0 | 0 |
| dem clock to a_hi, ns | 0.57 | 0.84 | 0.41 |
| dem clock to d1_hi, ns | 0.69 | 1.03 | 0.49 |
| dem supply, uA | 1.42 | 1.16 | 2.45 |

The thresholds follow the ladder within the 1 mV step at tt and fast_hot. At slow_cold they sit up to 1.1 mV inside it (Q1 hi), because the kick and the recovery of the gates change with the corner and the 1% width trim is set at tt. The ladder follows rppd, so Vth rises 4.7% at slow_cold and falls 5.9% at fast_hot, as Rz2 and Re do.

Comparator offset from four fixed-seed mismatch samples (threshold minus ladder, per comparator), measured on the earlier comparator with the same input devices and not yet repeated:

| corner | Q1 hi, sigma mV | Q1 lo, sigma mV | Q2 hi, sigma mV | Q2 lo, sigma mV |
| --- | --- | --- | --- | --- |
| tt | 6.8 | 6.7 | 10.1 | 9.4 |
| slow_cold | 6.2 | 6.3 | 8.3 | 8.4 |

Four samples give a sigma to within about 40%. The offsets are above the 5 mV aim. The four input devices alone account for 3.9 mV, so the latch and the current factor of the input devices add the rest. Larger input devices would need larger isolation capacitors in step.

The power of the four comparators with both ladders is 5.1 uA at typical, their clock pins included, plus the 3.5 uA of iref that the bias block sources. dem adds 1.4 uA, so the quantizers and dem use about 10.0 uA of the 15 uA budget.

The transistor-level dem netlist (620 transistors in 50 cells) took 178 s for 19 clocks in ngspice with a 1 ns step limit.

### Simulation cost

The soak deck holds the bias block, the clock buffers of the modulator (a buf_1, then a buf_2 for each of the quantizers and dem) and two quantizers, whose inputs are slow sines through 300 Ohm and 3 kOhm. It runs 100 us (200 clocks) at tt with the modulator's bench clock (0.1 ns edges with flat vertices after each edge) and trtol=50, which is what xtrtol=50 gives in the co-simulated runs.

| quantizers | MOS in two quantizers | Newton iterations a clock | timepoints a clock | rejected timepoints | time |
| --- | --- | --- | --- | --- | --- |
| earlier design (kit-cell SR latch, switched kickback capacitors, local clock buffer) | 152 | 354 | 99.5 | 574 | 135 s |
| present design | 96 | 322 | 95.6 | 212 | 96 s |

Most of the remaining timepoints fall at the clock edges and the flat vertices of the bench clock, so fewer devices rather than fewer timepoints account for most of the saving.

The modulator rig with the same bench clock and xtrtol=50 ran a -3 dBFS sine for 70 clocks, 40 of them after reset, with no stop and with the codes moving, at every corner and at four phases of the sine at tt (mod). At tt it took 371 Newton iterations and 95 timepoints a clock, and 1.53 s a clock on one core against 1.86 s with the earlier quantizers. Those stopped with "timestep too small" in two of the six runs, at 17.2 us at tt and at the first clock edge at fast_hot.

## Failures and fixes
- Both comparators of a quantizer gave the same decision at every input, the one that favours the reference side (q_ramp, tt). With 5 kOhm sources the StrongARM pulled the signal gates down by about 250 mV during the decision, while the decoupled ladder moved by 50 mV, so the reference pair outweighed the signal pair. We added an NMOS capacitor on every gate, switched by clk, and a stronger clock buffer (inv_2 into inv_8) so that the capacitors and the tail switch turn on together.
- The thresholds then read +49.5 mV and -28.5 mV for a ladder of 104.6 mV (q_ramp, tt). The capacitors now overshot and the signal gates were kicked up, again by an amount set by the source. We put each of the four gates behind an equal 10 kOhm and 0.49 pF section, so that every gate is held by its own capacitor during the decision and a kick scales signal and reference alike.
- The thresholds came out 13 mV high on a rising ramp and 13 mV low on a falling one, with the spacing right (q_ramp and q_ramp_down, tt). The NAND latch on op and on loaded them according to the stored decision, which gave the comparator hysteresis. We drive a NOR latch through one inverter on each side.
- The thresholds read 104.5 mV and 80 mV at tt, following a ladder 4.6% (Q1) and 6.6% (Q2) above iref * 50 kOhm (q_ramp, tt). The mirrors deliver more than half of iref because the sink and source run at a larger drain voltage than the diode. We shortened the ladder legs to 47.4 kOhm, which centres Q1 and leaves Q2 1% high.
- The ramp stopped with "timestep too small" on the iref node (q_ramp, tt), where an ideal bench source met four gates and nothing else. A 0.15 pF cap_cmim on the mirror gate line, which we kept because it filters the ladder current, did not move the failure. It fell on a rising clock edge, and a 20 fF wire load on the bench clock cured it, as in the dem bench below.
- The dem netlist stopped with "timestep too small" on the clock node at a falling edge (dem_tran, tt). The clock pin had a 50 Ohm source and one inverter gate. We gave the bench clock a 20 fF wire load.
- Yosys put one clock inverter in front of each of the 11 falling-edge flip-flops. An opt pass after dfflibmap merges them into one.
- With e and d1 (and c and d2) on shared registers, Yosys kept the alphabetically first name as the driver, so e was buffered and c was not. The synthesis script renames d1 and d2 during mapping so that a, b, c and e come straight off the flip-flops and only d1 and d2 are buffered.
- In the logic bench the RTL outputs stayed unknown while reset was held, because rst_n started at 0 and never had a falling edge. The testbench now starts rst_n unknown and asserts it at time zero, as a power-up does. In the same bench Icarus returned "unknown" from $isunknown inside a function for known values, so the check uses a reduction XOR compared with x.
- Whole-modulator transients stop with "timestep too small" at rising clock edges where
  the quantizers decide, in six of eight runs of a soak at tt (eight phases of the -3 dBFS
  sine, bench clock edges of 2 ns, to 50 us). The working explanation is that a transient
  step spanning an edge of the upstream clock buffers can leave Newton iterates of the
  clock net far outside the rails, which the StrongARM latch amplifies until the PSP gate
  current model returns NaN. We tried a comparator with each quantizer's clock buffer fed
  through a 10 kOhm rppd and 0.15 pF low-pass, a latch set by one PMOS gate on each of op
  and on with weak keepers in place of the kit-cell NOR latch, a 1 um / 1 um tail switch
  and no switched kickback capacitors. The soak then ran all eight phases to 50 us with no
  stop (soak, tt), but a clean sign-off run of it stopped in reset_recovery at tt at
  2.1 us, in overload at slow_cold at 12.3 us and in the clocked start-up at tt. It was
  not taken, and the stops stay open on `signoff/pending`.
- A latch set by one PMOS gate on each of op and on, with cross-coupled keepers, made the decisions near each threshold alternate over 4 mV (q_up and q_down, tt). The channel of the set PMOS, and so its load on op or on, depended on the stored decision. We went back to an inverter on each of op and on, which now drive NMOS set devices on a cross-coupled inverter pair.
- With the local clock buffer (inv_1 into inv_2) most comparators gave a wrong decision at the same clock, more than 10 mV from their thresholds, where one transient step spanned the whole clock edge (q_up, tt, at 30.4 us). The earlier quantizer with inv_2 into inv_8 did the same at 31.9 us and 122 us to 124 us. We removed the local buffer, so the comparators take the tree's clock with an edge near 0.6 ns.
- With dp and dn reset to vdd the Q1 hi decision dithered for one step at its threshold (q_up, tt). We removed the two reset devices.
- Without the switched kickback capacitors the thresholds widened by about 1.2 mV at tt (q_up, tt). Capacitors of 4 fF and 7.6 fF from clk to each gate cut the common-mode kick by a third and by half but left the thresholds where they were. Switched NMOS capacitors of 3 um / 1 um centred the lo thresholds, but the ramp stopped with "timestep too small" 1.5 ns after a rising edge at 85.6 us (q_up, tt), before it reached the hi thresholds. The earlier comparator stopped in the same bench at 107 us with 1 ns clock edges. We kept the 7.6 fF capacitors and widened the signal pair by 1%.
