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
cap_cmim (`circuit/`). The in-loop logic `dem` is SystemVerilog (`rtl/dem.sv`),
synthesised by Yosys onto the kit's standard cells into `circuit/dem.spice`, which the
modulator simulates at transistor level.

## Results

Every figure is from the schematic (no layout is drawn yet, and the model is not built)
and names the run that made it. "CI" means the bench of `signoff/smash.toml` in
`signoff run`, at the commit that carries this table. Noise is an estimate from .noise,
because ngspice devices are silent in transient.

| figure | tt | slow_cold | fast_hot | limit | source |
| --- | --- | --- | --- | --- | --- |
| first integrator, differential phase margin | 71.6° | 80.2° | 64.5° | ≥ 50° | schematic, CI `stb_loop1` |
| first op-amp, common-mode phase margin | 67.7° | 72.6° | 63.3° | ≥ 50° | schematic, CI `stb_loop1` |
| second integrator, differential phase margin | 95.8° | 97.7° | 95.2° | ≥ 50° | schematic, CI `stb_loop2` |
| second OTA, common-mode phase margin | 83.2° | 85.8° | 80.6° | ≥ 50° | schematic, CI `stb_loop2` |
| start-up, bias and common-mode nodes within 5% | 11.0 us | 14.5 us | 7.1 us | ≤ 20 us | schematic, CI `startup` |
| nodes ending away from their intended level | 0 | 0 | 0 | 0 | schematic, CI `startup` |
| input-referred noise, 1 Hz to 8 kHz, worst of codes +2 and 0 | 25.1 uVrms | 24.5 uVrms | 25.8 uVrms | ≤ 40 uVrms | schematic, .noise estimate, CI `noise` |
| share of the DAC bias lines in that noise | 14.1 uVrms | 14.7 uVrms | 13.0 uVrms | budget 9 uVrms | schematic, .noise estimate, CI `noise` |
| cell A against cell B current, 3 sigma of 12 samples | -0.61% to +0.77% | | | ±1% | schematic, CI `dac_match` |
| DAC turn-on against turn-off | 54 ps | 64 ps | 17 ps | ≤ 100 ps | schematic, CI `dac_match` |
| dem against its reference model, RTL and gates | 0 failures | | | 0 | Icarus, CI `logic` |
| unknown outputs after reset | 0 | | | 0 | Icarus, CI `logic` |
| in-band SQNDR of D1+D2, -3 dBFS | not measured | not measured | not measured | ≥ 74 dB | whole-modulator transient does not finish yet |
| power, running | not measured | | | ≤ 300 uW | from the sine run |
| supply current after start-up, clock stopped | 164 uA (197 uW) | | | | schematic, a 30 us start-up transient with the supply current saved, run once outside CI from a deck that is not in the project (`doc/notes/modulator.md`) |
| offset, nonlinearity, mismatch offset | not measured | | | | `dc_transfer`, `dc_zero` |

The whole-modulator transients (`bench/long.toml`) cost about 15 s a clock on this
machine and stop with "timestep too small" partway (`doc/runtime.rst`), so the rows that
rest on them are not yet measured. Block figures that no row judges, such as the op-amp
gain and the quantizer thresholds, are in `doc/notes/`. Rows of the specification that
are not met or not yet measured are listed, with their reasons, in `signoff/pending`,
which CI prints.

## Ports

| port | direction | description |
| --- | --- | --- |
| vdd, vss | supply | 1.08 V to 1.32 V |
| inp, inn | in | differential input, +-0.5 V peak full scale, driven through 10 kOhm each |
| clk | in | 2.048 MHz, 50% duty, CMOS levels |
| rst_n | in | clears dem's state and holds the codes at zero while low |
| ibias | in | 5 uA into the pin |
| vcm | out | vdd/2 reference for the front end, high impedance |
| d1_hi, d1_lo, d2_hi, d2_lo | out | thermometer codes (hi for +1, lo for -1), change on the falling edge |

## Commands

The two commands below do all the set-up on a fresh machine of this kind (the kit under
`$PDK_ROOT`, ngspice, Yosys, Icarus Verilog and `signoff` on the PATH). They create a
Python environment in `build/venv` from `requirements.txt`.

| command | what it does |
| --- | --- |
| `make sine` | main job: the -3 dBFS sine at typical as eight side-by-side segments of 371 clocks, SQNDR of D1+D2 in 8 kHz, spectrum in `doc/plots/spectrum_tt.png`. At the cost in `doc/runtime.rst` this takes over an hour on 8 cores, and today the segments stop partway (see Results) |
| `make test` | pytest of the measurement code, then `signoff run signoff/smash.toml` |

`make dc-transfer`, `make dc-zero`, `make overload` and `make sine-full` run the other
whole-modulator benches, which are too long for CI (`doc/runtime.rst`).

## Sign-off

The project needs the `signoff` command of this machine, which judges every row of the
locked limits (`signoff/smash.limits.toml`, a copy of the locked file) over the corners
tt, slow_cold and fast_hot. Its last line is the verdict, and only `SIGNOFF PASS` is
signed off. `SIGNOFF OPEN` means that everything that failed is on `signoff/pending`.

## Documents

- `doc/design_review.rst`: the review findings and the run that covers each.
- `doc/runtime.rst`: the simulation cost of the whole modulator.
- `doc/notes/`: block notes with each design failure, its cause and fix.
