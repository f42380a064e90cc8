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
and names the run that made it. "CI" means a bench of `signoff/smash.toml` in `signoff run`
on a fresh clone of commit d6f2a78; since then only the response pulse of `dc_transfer` and the
documents have changed, and the zero-input point at slow_cold, which that run voided on its
response check, was rerun alone with the present pulse. "make" means a bench of
`bench/long.toml`, run once by its make target with the present circuit and settings; the
sine at tt ran with the bench clock of flat points every 0.5 ns, the cut before the present
one, and the sines with the present clock had not finished when this table was written. Noise is an estimate from .noise, because ngspice devices
are silent in transient.

| figure | tt | slow_cold | fast_hot | limit | source |
| --- | --- | --- | --- | --- | --- |
| first integrator, differential phase margin | 71.5° | 80.0° | 64.5° | ≥ 50° | schematic, CI `stb_loop1` |
| first op-amp, common-mode phase margin | 68.0° | 72.8° | 63.6° | ≥ 50° | schematic, CI `stb_loop1` |
| second integrator, differential phase margin | 95.4° | 97.3° | 94.9° | ≥ 50° | schematic, CI `stb_loop2` |
| second OTA, common-mode phase margin | 83.0° | 85.6° | 80.5° | ≥ 50° | schematic, CI `stb_loop2` |
| start-up from zero, clock held, bias and common-mode nodes within 5% | 14.2 us | 13.7 us | 16.1 us | ≤ 20 us | schematic, CI `startup` |
| nodes ending away from their intended level, clock held | 0 | 0 | 0 | 0 | schematic, CI `startup` |
| start-up from zero with the clock running | 14.2 us | 13.7 us | 16.1 us | ≤ 20 us (own row) | schematic, CI `startup_clocked` |
| input-referred noise, 1 Hz to 8 kHz, worst of codes +2 and 0 | 25.1 uVrms | 24.5 uVrms | 25.8 uVrms | ≤ 40 uVrms | schematic, .noise estimate, CI `noise` |
| share of the DAC bias lines in that noise | 14.1 uVrms | 14.7 uVrms | 13.0 uVrms | budget 9 uVrms | schematic, .noise estimate, CI `noise` |
| cell A against cell B current, 3 sigma of 12 samples | -0.41% to +0.47% | | | ±1% | schematic, CI `dac_match` |
| DAC turn-on against turn-off, from charge | 22 ps | 49 ps | 44 ps | ≤ 100 ps | schematic, CI `dac_match` |
| dem against its reference model, RTL and gates | 0 failures | | | 0 | Icarus, CI `logic` |
| unknown outputs after reset | 0 | | | 0 | Icarus, CI `logic` |
| co-simulation ports out of the module's order | 0 | | | 0 | CI `logic` |
| clocks to recover after 100 clocks at 1.2 times full scale | 0 | 0 (no overload reached) | 9 | ≤ 20 (own row) | schematic, CI `overload` |
| clocks to track after full scale applied through reset | 10 | 8 | no figure (settled means spread 0.109) | ≤ 20 (own row) | schematic, CI `reset_recovery` |
| in-band SQNDR of D1+D2, -3 dBFS | 82.9 dB (clock with flat points every 0.5 ns) | not finished | not finished | ≥ 74 dB | schematic, make `sine` |
| in-band SQNDR of D1 alone, same runs | 29.4 dB |  |  | | schematic, make `sine` |
| in-band SQNDR of D1+D2 at tt, `reltol=1e-4` | 91.4 dB | | | | schematic, make `sine-precise` (clock with flat points every 0.5 ns) |
| offset at zero input | 0.00% of full scale | 0.00% of full scale (zero point rerun alone) | 0.00% of full scale | ±0.5% | schematic, CI `dc_transfer` |
| nonlinearity at ±0.25 of full scale | 0.0070% of full scale | 0.0016% of full scale | 0.0043% of full scale | ≤ 0.3% | schematic, CI `dc_transfer` |
| gain error | 0.59% | -6.0% | 10.8% | | schematic, CI `dc_transfer` |
| offset over 12 mismatch samples | not run | | | ±1.5% | make `dc-zero` |
| power, running | 198 uW (same run) | | | ≤ 300 uW | schematic, make `sine` |

A whole-modulator clock costs 447 Newton iterations at tt, about 1.4 s on one core while
eight runs share the machine, so one continuous sine of 2632 clocks takes about an hour
(`doc/runtime.rst`). The three sines and the mismatch runs of dc_zero therefore run by make,
and their rows stand on `signoff/pending` with the figures above. The "timestep too small"
stops of the earlier runs came from the bench clock (a PULSE source that lost breakpoints)
and from long steps through the comparators' decisions; the rig's clock now has neither
(`doc/runtime.rst`). Block figures that no row judges, such as the op-amp gain and the
quantizer thresholds, are in `doc/notes/`.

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
| `make sine` | main job: one continuous transient of the -3 dBFS sine at typical (30 clocks of reset, 42 of settling, 2560 samples), SQNDR of D1+D2 and of D1 alone in 8 kHz, spectrum in `doc/plots/spectrum_tt.png`. It takes about an hour (57 minutes at tt while seven other runs shared the cores); `CORNER=slow_cold` or `fast_hot` runs another corner |
| `make test` | pytest of the measurement code, then `signoff run signoff/smash.toml` |

`make dc-transfer`, `make dc-zero`, `make overload`, `make reset-recovery` and
`make sine-precise` (the tt sine at `reltol=1e-4`) run the other whole-modulator benches one
at a time.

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
