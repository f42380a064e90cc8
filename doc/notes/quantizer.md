# Quantizers, comparator and dem

## Design

Each quantizer holds two four-input StrongARM comparators and a threshold ladder. The hi comparator sees (inp, inn) against (rtop, rbot) and the lo comparator sees the inputs swapped against the same pair, so both trip at a reference difference of +Vth. The ladder is a PMOS source into rtop, two 50 kOhm rppd legs to vcm and an NMOS sink out of rbot. Both transistors mirror half of iref from an NMOS diode on the iref pin, so Vth = iref * 50 kOhm tracks rppd, and the sourced and sunk currents cancel at vcm. The ladder nodes are decoupled with 0.49 pF each. A local clock buffer (inv_2 into inv_8) drives the comparators of one quantizer.

The comparator input pairs are 4 um / 1 um NMOS devices, sized for a 3.9 mV sigma over the four inputs. Three measures keep the thresholds independent of the source impedance and of the previous decision:

- Every gate sits behind its own 10 kOhm rppd and 0.49 pF cap_cmim. During the decision each gate is held by its own capacitor, so the kick scales signal and reference alike.
- An NMOS capacitor of the input device's size on each gate, switched by clk, returns the channel charge that the input device draws.
- op and on drive the NOR latch through inverters, so their load does not depend on the stored decision.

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

All figures are from the schematic in ngspice, through signoff sim with the kit's corner models. The benches live in the working folder and are not part of the project. The threshold bench ramps the differential input by 1 mV a clock through 5 kOhm sources into two quantizers (iref 2.0 uA and 1.5 uA), so thresholds are resolved to 1 mV. The ladder figure is the mean of rtop - rbot.

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| Q1 thresholds, mV | +99.5, -98.5 | +103.5, -102.5 | +92.5, -93.5 |
| Q1 ladder, mV | 99.2 | 103.9 | 93.4 |
| Q2 thresholds, mV | +76.5, -75.5 | +79.5, -78.5 | +70.5, -71.5 |
| Q2 ladder, mV | 75.8 | 79.1 | 71.6 |
| decision delay at 1 mV overdrive, ns | 1.03 | 1.80 | 0.70 |
| decision delay at 200 mV overdrive, ns | 0.73 to 0.80 | 1.07 to 1.18 | 0.56 to 0.61 |
| kickback at the 5 kOhm source, differential peak, mV | 11.3 | 8.9 | 12.9 |
| kickback at the 5 kOhm source, common-mode peak, mV | 15.3 | 9.3 | 23.5 |
| kickback on the ladder, mV | 0.28 | 0.32 | 0.27 |
| residual differential error at the end of the clock, uV | 1.3 | 0.16 | 11 |
| two quantizers, supply without iref, uA | 5.80 | 5.05 | 6.92 |
| one Q1 quantizer toggling every clock, supply without iref, uA | 3.29 | 2.91 | 3.85 |
| DC current into vcm, two quantizers, nA | 41 | -11 | 78 |
| dem errors over 18 clocks | 0 | 0 | 0 |
| dem clock to a_hi, ns | 0.57 | 0.84 | 0.41 |
| dem clock to d1_hi, ns | 0.69 | 1.03 | 0.49 |
| dem supply, uA | 1.42 | 1.16 | 2.45 |

The thresholds follow the ladder within the 1 mV step at every corner. The ladder follows rppd, so Vth rises 4.7% at slow_cold and falls 5.9% at fast_hot, as Rz2 and Re do. A rising and a falling ramp gave the same thresholds at tt.

Comparator offset from four fixed-seed mismatch samples (threshold minus ladder, per comparator):

| corner | Q1 hi, sigma mV | Q1 lo, sigma mV | Q2 hi, sigma mV | Q2 lo, sigma mV |
| --- | --- | --- | --- | --- |
| tt | 6.8 | 6.7 | 10.1 | 9.4 |
| slow_cold | 6.2 | 6.3 | 8.3 | 8.4 |

Four samples give a sigma to within about 40%. The offsets are above the 5 mV aim. The four input devices alone account for 3.9 mV, so the latch and the current factor of the input devices add the rest. Larger input devices would need larger isolation capacitors in step.

The power of the four comparators with both ladders is 5.8 uA at typical, plus the 3.5 uA of iref that the bias block sources. dem adds 1.4 uA, so the quantizers and dem use about 10.7 uA of the 15 uA budget.

The transistor-level dem netlist (620 transistors in 50 cells) took 178 s for 19 clocks in ngspice with a 1 ns step limit.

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
