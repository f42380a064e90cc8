# SMASH delta-sigma modulator for biosignals (IHP SG13G2)

This is a hard IP block for a wearable biosignal chip: a continuous-time 1-1 sturdy MASH
(SMASH) delta-sigma modulator in IHP SG13G2 at 1.2 V, clocked at 2.048 MHz, for an 8 kHz
band (OSR 128). The electrode and bioimpedance front ends drive it directly through
10 kOhm, and its continuous-time input filter replaces an anti-aliasing filter. It gives
two tri-level codes, D1 and D2. Their five-level sum is the converter output and also
drives the first loop's DAC, so the first loop's quantization error cancels without a
digital cancellation filter. The target is a peak SNDR of 74 dB.

```
 inp/inn ─10k─Rin─► INT1 (opamp1, C1) ──U1──┬─► Q1 ─┐
                      ▲ cell A + cell B      │       ├─► dem (falling edge) ──► D1, D2 out
                      └──── A, B ◄───────────┼───────┤
                                             └─► RC delay τd ─Re─► INT2 (ota2, C2+Rz2) ─U2─► Q2
                                                 DACe(D1) ───────►┘ ▲ DAC2(D2)
```

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices, rppd and
cap_cmim (`circuit/`). The in-loop logic `dem` is SystemVerilog (`rtl/dem.sv`). In every
whole-modulator run it is co-simulated from the RTL under Icarus (d_cosim), with bridges
that read at vdd/2 and drive only the DAC cells' own input gates and the kit buffers of the
output pins (`circuit/dem.spice`). Its gate netlist from Yosys on the kit's standard cells
is checked against the RTL in the logic bench.

## Results

The first integrator (loop1) is drawn (`layout/loop1.tcl`), and every whole-modulator run
simulates its extraction (capacitance only) with the other blocks as schematics. The model
takes its parameters from block benches at each corner, which include the extracted loop1.
Every figure below comes from one run, the `.ci/run` of commit f3ec8da on a fresh clone
with an empty HOME, which took 47 minutes 22 seconds on an 8-core AMD EPYC host
(`doc/runtime.rst`). "CI" names a bench of `signoff run signoff/smash.toml` in that run,
and "loop1" one of `signoff run signoff/loop1.toml`. signoff prints "met on the schematic"
for every row of `signoff/smash.toml`, also where the bench simulated the extracted loop1,
so the last column says what each bench simulated. Noise is an estimate from .noise,
because ngspice devices are silent in transient.

| figure | tt | slow_cold | fast_hot | limit | source |
| --- | --- | --- | --- | --- | --- |
| in-band SQNDR of D1+D2, -3 dBFS, 2560 samples | 84.4 dB | 76.8 dB | 81.6 dB | ≥ 74 dB | extracted loop1, CI `sine` |
| second harmonic, same runs | -88.7 dBc | -77.3 dBc | -92.1 dBc | | extracted loop1, CI `sine` |
| third harmonic, same runs | -86.4 dBc | -86.2 dBc | -82.0 dBc | | extracted loop1, CI `sine` |
| in-band SQNDR of D1 alone, same runs | 31.8 dB | 27.8 dB | 23.9 dB | | extracted loop1, CI `sine` |
| power, running | 197.4 uW | 180.5 uW | 212.2 uW | ≤ 300 uW at tt | extracted loop1, CI `sine` |
| peak of U1 and U2 in the sine | 0.51 V, 0.30 V | 0.48 V, 0.28 V | 0.56 V, 0.41 V | 0.6 V, 0.45 V (stretch) | extracted loop1, CI `sine` |
| running sum of B - A in dem | 2 | 2 | 2 | ≤ 2 (own row) | extracted loop1, CI `sine` |
| offset at zero input | 0.00% of full scale | 0.00% | 0.00% | ±0.5% | extracted loop1, CI `dc_transfer` |
| nonlinearity at ±0.25 of full scale | 0.0051% of full scale | 0.0097% | 0.0039% | ≤ 0.3% | extracted loop1, CI `dc_transfer` |
| gain error | +0.60% | -6.24% | +10.92% | | extracted loop1, CI `dc_transfer` |
| offset over 12 mismatch samples | -0.19% to +0.15% of full scale | | | ±1.5% | extracted loop1, CI `dc_zero` |
| model against transistors, largest difference of the five DC means | 0.051% of full scale | 0.128% | 0.026% | ≤ 0.5% | model and extracted loop1, CI `dc_transfer` |
| model, peak SNDR in 8 kHz over input level | 80.3 dB at -3 dBFS | 80.6 dB at -2 dBFS | 79.6 dB at -2 dBFS | ≥ 74 dB | model, CI `model` |
| model, SFDR at -3 dBFS | 93.6 dBc | 78.2 dBc | 88.8 dBc | ≥ 82 dBc (stretch, missed at slow_cold) | model, CI `model` |
| model, dynamic range | 81.8 dB | 82.0 dB | 81.8 dB | ≥ 80 dB (stretch) | model, CI `model` |
| model, largest loop-2 pole magnitude | 0.708 | 0.758 | 0.627 | ≤ 0.8 (the model stops above) | model, CI `model` |
| first integrator, differential phase margin | 70.1° | 78.4° | 63.4° | ≥ 50° | extracted loop1, CI `stb_loop1` and loop1 |
| first op-amp, common-mode phase margin | 69.2° | 74.0° | 64.8° | ≥ 50° | extracted loop1, CI `stb_loop1` |
| common-mode input at 8 kHz against the differential U1 it gives | 66.7 dB | 67.5 dB | 65.8 dB | ≥ 60 dB (own row) | extracted loop1, loop1 `cm_loop1` |
| charge of a +1 against a -1 DAC pulse | 0.057% | 0.042% | 0.079% | ≤ 0.2% (own row) | extracted loop1, loop1 `pulse_loop1` |
| second integrator, differential phase margin | 96.0° | 97.9° | 95.3° | ≥ 50° | schematic, CI `stb_loop2` |
| second OTA, common-mode phase margin | 83.3° | 85.8° | 80.9° | ≥ 50° | schematic, CI `stb_loop2` |
| start-up from zero, clock held, bias-block outputs and integrator common modes within 5% (loop 2's DAC bias lines settle later) | 13.7 us | 13.7 us | 16.1 us | ≤ 20 us | extracted loop1, CI `startup` |
| the same with the clock running | 13.7 us | 13.7 us | 16.1 us | ≤ 20 us (own row) | extracted loop1, CI `startup_clocked` |
| watched nodes ending away from their intended level, clock held and running | 0 | 0 | 0 | 0 | extracted loop1, CI `startup` and `startup_clocked` |
| input-referred noise, 1 Hz to 8 kHz, worst of codes +2 and 0 | 25.3 uVrms | 24.7 uVrms | 26.0 uVrms | ≤ 40 uVrms | extracted loop1, .noise estimate, CI `noise` |
| share of the DAC bias lines in that noise | 14.2 uVrms | 14.9 uVrms | 13.1 uVrms | budget 9 uVrms | extracted loop1, .noise estimate, CI `noise` |
| cell A against cell B current, mean ± 3 sigma of 12 samples | -0.38% to +0.34% | | | ±1% | schematic, CI `dac_match` |
| DAC turn-on against turn-off, from charge | 20 ps | 38 ps | 64 ps | ≤ 100 ps | schematic, CI `dac_match` |
| clocks to recover after 100 clocks at 1.2 times full scale | 0 | 0 (no overload reached) | 11 | ≤ 20 (own row) | extracted loop1, CI `overload` |
| clocks to track after full scale applied through reset | 10 | 0 | 20 | ≤ 20 (own row) | extracted loop1, CI `reset_recovery` |
| the same at ff, 85 C, bcs passives and 1.08 V | | | 24 | ≤ 20 (own row, missed) | extracted loop1, CI `reset_recovery` |

The output logic (dem and smash_out) was checked in the same run:

| figure | value | limit | source |
| --- | --- | --- | --- |
| failures against the reference models, RTL and gates | 0 | 0 | Icarus, CI `logic` |
| unknown outputs after reset | 0 | 0 | Icarus, CI `logic` |
| setup slack, routed, slow and fast Liberty with a 5% derate | 144.9 ns, 145.7 ns | ≥ 0 | OpenROAD, CI `flow` |
| hold slack, same corners | 0.319 ns, 0.091 ns | ≥ 0 | OpenROAD, CI `flow` |
| router violations | 0 | 0 | OpenROAD, CI `flow` |

The run ended `SIGNOFF OPEN` for `signoff/smash.toml`. Every row was met except recovery
from reset at ff, 85 C, bcs passives and 1.08 V, which stands on `signoff/pending` with the
parts not built yet, and the stretch row of the model's SFDR at slow_cold, which gates
nothing. `signoff/loop1.toml` ended `SIGNOFF PASS`. The sine meets 74 dB at every corner,
with the least margin at slow_cold, where the second harmonic sets it. The crossed corners
(`doc/notes/corners.md`) ran on the first drawn core and are not yet repeated on the
present one.

The drawn core covers 70,255 um2 (0.070 mm2, against a plan of 0.1 mm2), with no DRC
violation in the kit's KLayout deck, an LVS match of 137 devices and 16 ports, and 2.3 pF
of extracted wiring (loop1, `doc/notes/layout.md`).

![loop1 layout](doc/plots/loop1_layout.png)

Block figures that no row judges, such as the op-amp gain and the quantizer thresholds, are
in `doc/notes/`.

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | in | differential input, +-0.5 V peak full scale, driven through 10 kOhm each |
| clk | in | 2.048 MHz, 50% duty, CMOS levels |
| rst_n | in | while low, holds the codes at zero, clears dem's state and shorts both integrators |
| ibias | in | 5 uA into the pin |
| vcm | out | vdd/2 reference for the front end, high impedance |
| d1_hi, d1_lo, d2_hi, d2_lo | out | thermometer codes (hi for +1, lo for -1), change on the falling edge |

## Commands

The two commands below do all the set-up on a fresh machine of this kind (the kit under
`$PDK_ROOT`, OpenROAD-flow-scripts under `$FLOW_HOME`, ngspice, Yosys, Icarus Verilog,
Magic, OpenROAD, KLayout, `$PYTHON_EXE` with the klayout module and `signoff` on the PATH).
They create a Python environment in `build/venv` from `requirements.txt`, compile the
co-simulated logic into `build/dem/dem.vvp` and draw the first integrator into
`build/layout/loop1.gds`.

| command | what it does |
| --- | --- |
| `make sine` | main job: one continuous transient of the -3 dBFS sine at typical (30 clocks of reset, 42 of settling, 2560 samples), SQNDR of D1+D2 and of D1 alone in 8 kHz, spectrum in `doc/plots/spectrum_tt.png`. The tt sine of the CI run of f3ec8da took 39.5 minutes beside seven other runs on the 8-core AMD EPYC host, and slower hosts take more than twice as long; `CORNER=slow_cold` or `fast_hot` runs another corner |
| `make test` | pytest of the measurement code, then `signoff run signoff/smash.toml` and `signoff run signoff/loop1.toml` |

`make dc-transfer`, `make dc-zero`, `make overload`, `make reset-recovery` and
`make sine-precise` (the sine at `reltol=1e-4`, `CORNER` as for `make sine`) run the other
whole-modulator benches one at a time, with the settings of the sign-off run. `make layout`
draws the core, `make layout-png` renders its plot, and `make crossed` runs the block
benches at the crossed corners of `bench/crossed.toml`. `make logic` runs the logic bench
of dem and smash_out, and `make flow` takes them through the OpenROAD flow
(`flow/run.sh`). `make plots-model` and `make plots-dc` draw the model and DC plots of
`doc/plots` from the folders of a sign-off run.

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the
locked limits (`signoff/smash.limits.toml`, a copy of the locked file, and
`signoff/loop1.limits.toml`, whose configuration comes with the drawn core) over the corners
tt, slow_cold and fast_hot. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review findings and the run that covers each.
- `doc/runtime.rst`: the simulation cost of the whole modulator, and the causes of the stops.
- `scripts/pulse_breakpoints.py`: the breakpoint arithmetic of ngspice's PULSE and PWL sources for the bench clock.
- `doc/notes/`: block notes with each design failure, its cause and fix.
- `doc/plots/`: the generated plots, with their generator.
