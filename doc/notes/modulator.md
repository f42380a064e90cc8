# Whole modulator

The top level `circuit/smash.spice` joins bias, loop1, loop2, the two quantizers and dem,
buffers the clock once for the quantizers and once for dem, and carries estimated wire
loads on U1, U2, the clock lines and vcm. The whole-modulator benches share
`bench/rig.sp` (supply ramp, bias current, clock and reset through source resistors) and
`bench/source_sine.sp` (input through 10 kOhm per leg).

## First conversion

A 150-clock run at tt (-3 dBFS at 2.4 kHz, input from the rise of rst_n, gear with
`reltol=1e-4` and `itl4=100`) converted for 36 clocks before it stopped with "timestep too
small" at 32 us. Over those clocks U1 stayed within +-0.21 V and U2 within +-0.14 V (three
steps are 0.6 V and 0.45 V), the output common modes sat within 15 mV of vcm, and the
mean of D1+D2 was 0.39 against 0.39 for the input code. This shows the loops closing with
the right signs; it is far too short for a spectrum.

## Design failures

- The first whole-modulator run did not get past its operating point in useful time
  (smoke run, tt). Dynamic and true gmin stepping failed, and source stepping took three
  minutes, because C1 and C2 leave the integrators open at DC and the comparators latch.
  The runs now start from zero with `uic` and ramp the supply over 1 us.
- With the supply ramping, the runs stopped with "timestep too small" at 0.3 us to 0.6 us
  (full-circuit runs with loose tolerances, tt). The bench's clock already swung to 1.2 V
  while vdd was near 0.4 V. The clock now starts after the ramp, at 4.25 clocks.
- A 2 Ohm supply resistor with 200 pF of decoupling made vdd the node where the step
  collapsed (smoke runs, tt). The rig now drives vdd from the source directly.
- After reset the first codes were wrong and U1's common mode stood near 0.9 V (24-clock
  run, tt). rst_n rose at 3.9 us, before the bias and common-mode loops had settled, and
  the comparators decide wrongly far from vcm. The startup bench showed settling at 11 us
  (startup, tt), so rst_n now rises after 30 clocks (14.6 us).
- With the sine applied from time zero, U1 reached 0.58 V and U2 1.1 V before rst_n rose,
  and D2 then stuck at +1 for a dozen clocks (function check, tt). The integrators run
  open while the codes are held at zero. The bench input now starts when rst_n rises, which keeps the measurements clean but leaves the recovery from a reset with the input applied untested; it stands on `signoff/pending` as `reset_recovery`.
- Runs of the whole modulator, of dem alone and of four kit flip-flops alone stop with
  "timestep too small" at clock or data edges under most simulator settings (runs in
  `doc/runtime.rst`). No setting tried makes every run finish. This is open and blocks
  the long benches.
- The generated dem netlist drove the clocks of all eleven flip-flops from one inv_1,
  and several stopped runs named that inverter's output (dem-alone runs, tt). The
  synthesis script now upsizes the clock inverter to inv_4. The stops at that node did
  not go away, so the inverter was not their cause, but the edge into the flip-flops is
  now sharp.
- The stability benches broke the loops in hand-made copies of opamp1, loop1, ota2 and
  loop2, so a change to the AC path of a real block would not have reached them. The
  copies are now written by `scripts/probe_copies.py` from the circuit files, and a test
  fails when the decks are stale. The phase margins at tt were unchanged (stb_loop1,
  stb_loop2, tt).
- The operating point of the whole modulator with the clock stopped draws 379 uA, while
  the same circuit after the supply ramp draws 164 uA (startup deck with .op, then with
  a 30 us transient, tt). The .op lands with the open integrators at their rails. The
  startup bench therefore takes only the bias lines from .op and holds the common-mode
  nodes to vdd/2, and power is taken from transients.
- Most stopped runs named rst_n, which the pin fed straight into the eleven reset inputs
  of dem through the bench's 1 kOhm (sine_split segments, tt). rst_n now goes through a
  buffer first, which a pad input wants anyway. A 150-clock run with the buffer still
  stopped at 20 us naming rst_n, so the node is where a failing Newton step shows first,
  being the most weakly driven, and not the cause.
- With dem co-simulated from its RTL, the first 150-clock run at tt finished without a
  stop, but D1 and D2 stayed at zero for every clock (150-clock run, tt, reltol=1e-3, gear, KLU).
  d_cosim had loaded and reported no port-count warning. rtl/dem.sv had no `timescale`,
  so Icarus ran it in units of 1 s and rounded every bridge event of the transient to time
  zero. The RTL now sets 1 ns units with 1 ps precision. A unit deck of the wrapper alone,
  with pulse sources on its inputs, showed the registers following the codes afterwards.
- In a 45-clock run at tt without the 20 ns step limit, D2's pins read +1 and -1 at once
  six clocks after the release of rst_n (45-clock run, tt). Both comparators of Q2 had fired
  (why was not traced), and dem copied the raw comparator bits into
  the DAC2 registers, so DAC2 also had its hi and lo switches on together. dem now decodes
  each quantizer first and registers the decoded code, so such a pair reads as code 0.
  The logic bench drives such pairs and failed 3 checks on the old RTL.
- With full scale applied through reset, the codes took 27 clocks after the release of
  rst_n to track the input (reset_recovery, tt, 159 clocks), against 20. The codes are
  held at zero during reset, so both integrators run open into their rails (U1 at 1.17 V,
  U2 at 1.12 V at the release), and U1 then unwinds at 0.4 units a clock. We let the DACs
  follow the quantizers directly while rst_n was low, with A = D1 and B = D2, to keep the
  loops closed. That read 28 clocks at tt and 26 at slow_cold, with U2 still at 1.13 V at
  the release. In that mode the DACs switch half a clock early, a timing loop 2 was not
  designed for, which we take to be why U2 still railed; this was not traced further. The
  change was taken back. The row stays open on `signoff/pending`.
- The first start-up bench ran its transient from the operating point, not from zero,
  so its 11 us was not a cold start, and an operating point followed by a transient in one
  ngspice run leaves d_cosim with "This VVP simulation has already run" and every code at
  zero (startup runs, tt). The operating point and the ramp now run as separate ngspice
  runs, and the ramp starts from zero. The bench with the clock held reads 13.7 us to
  16.1 us over the corners. With the clock running it stopped with "timestep too small"
  at fast_hot.
- At zero input and without mismatch the codes of a healthy run can stay at zero for the
  whole record, because U1 stays inside the Q1 dead zone, so the guard against a logic
  that failed to load would fail it (dc_zero, tt). A half-scale pulse of 12 clocks now
  follows the measured window in the zero-input runs, and it moved D1 and D2 in both runs.
- One reset_recovery run at fast_hot logged "XSPICE time is behind vtime" and "time
  reversal in Icarus Shim VPI" after ngspice rejected a timestep past an event that the
  logic had already taken. The measurement code fails any run with such a message. The
  cause is open.
