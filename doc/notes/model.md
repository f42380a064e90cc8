# Model of the modulator

## Design

`smashadc/model.py` steps the modulator one clock at a time. Within each clock the
continuous-time loop filter is discretised exactly (a matrix exponential) over two pieces,
split at the DAC edge, which comes half a clock plus the measured DAC delay after the
sampling edge. The input sine runs as an oscillator inside the state equations, so it is
exact at every step, and the input noise is held over each piece. The state holds U1 with
opamp1's finite gain and unity-gain frequency, the E1 delay node, U2 with ota2's leak and
the Rz2 term at the sample, and the two tri-level quantizers with their comparator offsets.
dem's assignment rule picks cell A or B for each unit of D1+D2, so the cell mismatch is
shaped as in the circuit.

Its parameters are a JSON file that `smashadc/blocks.py` writes from block benches at the
corner of the run: the DC balance of loop1 (input volts per DAC unit, offset), the pulse
response of loop1 (k1, opamp1 gain and unity-gain frequency), the E1 path (delay and gain,
fitted to a first-order response), the loop-2 pulse response (k2, a2, leak), the Q1 and Q2
thresholds, dac_match (cell A against B, edge charge), the kit's Pelgrom figures for the DAC
elements and the comparator pairs (a fixed seed), and the input-referred noise of the noise
bench. A key that is missing, unknown, not a finite number or of the wrong sign stops the
model with an error. The model refuses to run when a loop-2 pole from these figures
exceeds 0.8 in magnitude.

The `model` bench prints the peak SNDR in 8 kHz over a sweep of -20 dBFS to 0 dBFS
(2^16 clocks a level), the SFDR of a -3 dBFS tone and the dynamic range (the SNDR of a
-60 dBFS tone plus 60 dB). `dc_transfer` runs the same block benches after its five
transistor points, runs the model at the same five inputs and prints the largest difference
of the weighted means in % of full scale.

## Results

Model bench of the CI run of f3ec8da (`signoff run signoff/smash.toml`), with parameters
from block benches that simulate the extracted loop1 and the other blocks as schematics,
about 3 minutes a corner:

| corner | peak SNDR | SFDR at -3 dBFS | DR | largest loop-2 pole | E1 fit error |
| --- | --- | --- | --- | --- | --- |
| tt | 80.3 dB at -3 dBFS | 93.6 dBc | 81.8 dB | 0.708 | 8.9% |
| slow_cold | 80.6 dB at -2 dBFS | 78.2 dBc | 82.0 dB | 0.758 | 10.1% |
| fast_hot | 79.6 dB at -2 dBFS | 88.8 dBc | 81.8 dB | 0.627 | 7.5% |

The peak SNDR is set by the 25 uVrms noise estimate, not by quantization. With every error
source set to zero the model read 91.1 dB and 93.9 dBc at -3 dBFS (tt parameters, outside
CI). At slow_cold the sweep dips to 70.2 dB and 70.8 dB at -8 and -6 dBFS, and the SFDR
misses the stretch row (82 dBc). Both look like tones at those levels and are not looked
into yet (pending as model_sfdr_slow_cold).

In the same run the five model means lie within 0.051%, 0.128% and 0.026% of full scale of
the transistor means at tt, slow_cold and fast_hot (row model_agreement, `dc_transfer`).

## What the model leaves out

- The build-up of loop 2's proportional path (about 120 ns) and the DAC current that flows
  back through Re, so the first-order E1 fit is off by 7.5% to 10%. The blocks step fails
  above 12%.
- Slew and nonlinearity of opamp1 and ota2, so the slow_cold third harmonic of the
  transistor sine is not reproduced.
- Clock jitter, comparator hysteresis, metastability and kickback, and timing differences
  between cells A and B.
- Flicker noise enters only through the white in-band level of the .noise estimate.
- Cell mismatch is the kit's Pelgrom 3 sigma with a gm/Id of 8 per volt, not a measured
  figure. The comparator offsets are a fixed-seed draw with 3.9 mV sigma, against 6.8 mV to
  10 mV in the quantizer notes.

## Planted fault

`tests/faults/model_dace_sign.patch` adds the DACe code to loop 2's input instead of
subtracting it. In the CI run of f3ec8da it brought the peak SNDR to 64.9 dB to 67.9 dB
over the corners, which fails model_sndr at every corner.
