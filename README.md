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

Every figure is from the schematic (no layout is drawn yet, and the model is not built)
and names the run that made it. "CI" means a bench of `signoff/smash.toml` in the
`signoff run` of `.ci/run` on a fresh clone of commit 545cd27 with an empty HOME (80 minutes
19 seconds, `SIGNOFF OPEN`, `doc/runtime.rst`). The commits after it add a test and
documents. Every whole-modulator figure was the same in the earlier run of 3865e89. Noise
is an estimate from .noise, because ngspice devices are silent in transient.

| figure | tt | slow_cold | fast_hot | limit | source |
| --- | --- | --- | --- | --- | --- |
| in-band SQNDR of D1+D2, -3 dBFS, 2560 samples | 84.6 dB | 82.8 dB | 89.1 dB | ≥ 74 dB | schematic, CI `sine` |
| in-band SQNDR of D1 alone, same runs | 33.5 dB | 27.1 dB | 26.1 dB | | schematic, CI `sine` |
| SFDR, same runs | 84.6 dBc | 83.3 dBc | 90.2 dBc | | schematic, CI `sine` |
| power, running | 197.8 uW | 180.9 uW | 212.5 uW | ≤ 300 uW at tt | schematic, CI `sine` |
| peak of U1 and U2 in the sine | 0.52 V, 0.35 V | 0.47 V, 0.33 V | 0.60 V, 0.51 V | 0.6 V, 0.45 V (stretch) | schematic, CI `sine` |
| running sum of B - A in dem | 2 | 2 | 2 | ≤ 2 (own row) | schematic, CI `sine` |
| in-band SQNDR of D1+D2 at `reltol=1e-4` | 91.4 dB (clock of d6f2a78) | 75.7 dB (f4f59ff) | | | schematic, make `sine-precise` (see below) |
| offset at zero input | 0.00% of full scale | 0.00% | 0.00% | ±0.5% | schematic, CI `dc_transfer` |
| nonlinearity at ±0.25 of full scale | 0.0066% of full scale | 0.0031% | 0.0043% | ≤ 0.3% | schematic, CI `dc_transfer` |
| gain error | 0.59% | -6.01% | 10.84% | | schematic, CI `dc_transfer` |
| offset over 12 mismatch samples | -0.27% to +0.34% of full scale | | | ±1.5% | schematic, CI `dc_zero` |
| first integrator, differential phase margin | 71.5° | 80.0° | 64.5° | ≥ 50° | schematic, CI `stb_loop1` |
| first op-amp, common-mode phase margin | 68.0° | 72.8° | 63.6° | ≥ 50° | schematic, CI `stb_loop1` |
| second integrator, differential phase margin | 95.4° | 97.3° | 94.9° | ≥ 50° | schematic, CI `stb_loop2` |
| second OTA, common-mode phase margin | 83.0° | 85.6° | 80.5° | ≥ 50° | schematic, CI `stb_loop2` |
| start-up from zero, clock held, bias and common-mode nodes within 5% | 14.2 us | 13.7 us | 16.1 us | ≤ 20 us | schematic, CI `startup` |
| nodes ending away from their intended level, clock held | 0 | 0 | 0 | 0 | schematic, CI `startup` |
| start-up from zero with the clock running | 14.2 us | 13.7 us | 16.1 us | ≤ 20 us (own row) | schematic, CI `startup_clocked` |
| input-referred noise, 1 Hz to 8 kHz, worst of codes +2 and 0 | 25.1 uVrms | 24.5 uVrms | 25.8 uVrms | ≤ 40 uVrms | schematic, .noise estimate, CI `noise` |
| share of the DAC bias lines in that noise | 14.1 uVrms | 14.7 uVrms | 13.0 uVrms | budget 9 uVrms | schematic, .noise estimate, CI `noise` |
| cell A against cell B current, mean ± 3 sigma of 12 samples | -0.54% to +0.44% | | | ±1% | schematic, CI `dac_match` |
| DAC turn-on against turn-off, from charge | 22 ps | 49 ps | 45 ps | ≤ 100 ps | schematic, CI `dac_match` |
| dem against its reference model, RTL and gates | 0 failures | | | 0 | Icarus, CI `logic` |
| unknown outputs after reset | 0 | | | 0 | Icarus, CI `logic` |
| co-simulation ports out of the module's order | 0 | | | 0 | CI `logic` |
| clocks to recover after 100 clocks at 1.2 times full scale | 0 | 0 (no overload reached) | 9 | ≤ 20 (own row) | schematic, CI `overload` |
| clocks to track after full scale applied through reset | 10 | 8 | 21 | ≤ 20 (own row) | schematic, CI `reset_recovery` |

The slow_cold sine at `reltol=1e-4` ran on commit f4f59ff, before the trims of loop 2 and
the co-simulation delays, and read 75.7 dB with HD3 at -75.9 dBc, against 79.25 dB under
the sign-off settings on that commit and 82.8 dB in the CI run. The step error of the
sign-off settings therefore hides distortion that the circuit has at slow_cold, and the
margin to 74 dB there is about 1.7 dB, not 9 dB (`doc/runtime.rst`). The source of that
HD3 is left to the corners work. reset_recovery misses at fast_hot by one clock, because U2
rails after the release, and stands on `signoff/pending`.

A whole-modulator clock costs about 449 Newton iterations at tt, 1.4 s to 1.5 s of CPU
while eight runs share the machine, so the sign-off run with its three continuous sines
takes about 80 minutes on 8 cores, against a budget of 75 (`doc/runtime.rst`). Block figures that no row judges,
such as the op-amp gain and the quantizer thresholds, are in `doc/notes/`.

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
`$PDK_ROOT`, ngspice, Yosys, Icarus Verilog and `signoff` on the PATH). They create a
Python environment in `build/venv` from `requirements.txt` and compile the co-simulated
logic into `build/dem/dem.vvp`.

| command | what it does |
| --- | --- |
| `make sine` | main job: one continuous transient of the -3 dBFS sine at typical (30 clocks of reset, 42 of settling, 2560 samples), SQNDR of D1+D2 and of D1 alone in 8 kHz, spectrum in `doc/plots/spectrum_tt.png`. It takes about 70 minutes (the tt sine of the CI run, beside seven other runs); `CORNER=slow_cold` or `fast_hot` runs another corner |
| `make test` | pytest of the measurement code, then `signoff run signoff/smash.toml` |

`make dc-transfer`, `make dc-zero`, `make overload`, `make reset-recovery` and
`make sine-precise` (the sine at `reltol=1e-4`, `CORNER` as for `make sine`) run the other
whole-modulator benches one at a time, with the settings of the sign-off run.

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
