# Whole modulator

The top level `circuit/smash.spice` joins bias, loop1, loop2, the two quantizers and dem,
buffers the clock once for the quantizers and once for dem, and carries estimated wire
loads on U1, U2, the clock lines and vcm. The whole-modulator benches share
`bench/rig.sp` (supply ramp, bias current, clock and reset through source resistors) and
`bench/source_sine.sp` (input through 10 kOhm per leg).

## Reset

The buffered rst_n also drives an inverter pair, whose outputs clear and clear_n gate the
reset switches of both integrators. While rst_n is low, a transmission gate across each
integrating branch holds the integrator at zero: across C1 in loop1, and across Rz2 in
series with C2 in loop2, so that C2 empties through Rz2. The codes are held at zero as
before, so the input current flows through the loop1 switches. Both ends of every switch
sit near vcm, where a single NMOS or PMOS is almost off at slow_cold. In a transmission
gate, the device whose source the input current pulls away from vcm turns on harder, which
keeps the drop small on both legs.

| switch | NMOS | PMOS | drop, slow_cold | charge at release | leak off, fast_hot |
| --- | --- | --- | --- | --- | --- |
| loop1, across C1 | 4 um / 0.13 um | 8 um / 0.13 um | 55 mV at 5 uA | below 0.3 mV on C1 | below 0.07 nA at 0.3 V |
| loop2, across Rz2 and C2 | 1 um / 0.13 um | 2 um / 0.13 um | 22 mV at 0.3 uA | below 0.2 mV on C2 | below 0.07 nA at 0.3 V |

The drops, charges and leaks come from a private bench of the switches alone, with the far
end of each held by a source at vcm. Off, every gate is at least 0.3 V beyond its channel
over the U1 and U2 ranges. The leak is near 1e-5 of the full-scale input current, and the
charge at release is 0.15% of a Q1 step, a starting state that the loop absorbs. The
switches moved the phase margins of both loops by less than 0.3 degrees and left the
input-referred noise at 25.8 uVrms at fast_hot (stb_loop1 and stb_loop2 at slow_cold,
stb_loop1 at tt and fast_hot, noise at fast_hot, with the benches given the new ports).

## First conversion

A 150-clock run at tt (-3 dBFS at 2.4 kHz, input from the rise of rst_n, gear with
`reltol=1e-4` and `itl4=100`) converted for 36 clocks before it stopped with "timestep too
small" at 32 us. Over those clocks U1 stayed within +-0.21 V and U2 within +-0.14 V (three
steps are 0.6 V and 0.45 V), the output common modes sat within 15 mV of vcm, and the
mean of D1+D2 was 0.39 against 0.39 for the input code. This shows the loops closing with
the right signs; it is far too short for a spectrum.

## Loop 2 coefficients

Loop 2 is checked at every corner from its own sampled pulse response, in units of the Q2
step. A deck of loop2 with the bias block and a Q2 quantizer as load (clock held low) holds
U1 at vcm, releases the reset switches and drives DAC2 with one clock of +1 and, ten clocks
later, one clock of -1, each starting half a clock plus 1 ns after a sample instant. U2 at
the following sample instants, over the Q2 step (twice the ladder voltage in the same deck),
gives g1 = a2 + k2/2 at the first sample and g2 = k2 after it, followed by a leak of 0.25% a
clock. The poles are the roots of 1 + sum(g[n] z^-n) with that tail. An operating-point deck
with DAC2 held at +1 and a DC servo on U1 gives I2 from the currents in Re, and C2 and Rz2
from .ac and .op of the same devices alone. All figures below are from the schematic.

| figure | tt | slow_cold | fast_hot |
| --- | --- | --- | --- |
| I2, mean of the NMOS and PMOS element (uA) | 0.289 | 0.280 | 0.306 |
| C2 (pF) | 4.00 | 4.39 | 3.60 |
| Rz2 (kOhm) | 196.6 | 214.8 | 179.0 |
| Q2 step in the modulator (mV) | 150.3 | 159.3 | 137.0 |
| k2 and a2 from the equations, in steps | 0.470, 0.756 | 0.391, 0.755 | 0.606, 0.799 |
| k2 and a2 from the pulse response, in steps | 0.442, 0.611 | 0.376, 0.640 | 0.555, 0.604 |
| poles from the equations, DACs half a clock late | 0.73, -0.72 | 0.77, -0.72 | 0.66, -0.76 |
| poles from the pulse response | 0.72, -0.54 | 0.77, -0.58 | 0.64, -0.50 |

I2 comes from ibias through mirrors, while the Q2 step is iref times rppd, so a2 holds over
the corners and k2 goes as 1 / (rppd * cap_cmim). A bias of I2 that followed rppd would
double the spread of k2 and move a2, and no passive bias can follow the product of rppd and
cap_cmim, so we keep I2 fixed. The poles stay within 0.8 at all three corners. The slowest
pole is at slow_cold, where k2 is smallest, and fast_hot is the best damped corner of loop 2.
The proportional step builds over about 120 ns after the DAC edge, and part of it flows
into Re, so the effective a2 is 0.61 rather than 0.76, which takes the negative pole from
-0.72 to -0.54.

## Recovery from reset and overload

The figures below come from the schematic, in the reset_recovery and overload benches with
the reset switches in place and the Q2 step of 0.15 V, under the sign-off settings. The run
marked cshunt used `cshunt=1e-15` on top of them, because the same run under the sign-off
settings stopped with "timestep too small" (see the design failures), and predates the
present loop 2.

| row | tt | slow_cold | fast_hot | limit |
| --- | --- | --- | --- | --- |
| reset_recovery, clocks to track after rst_n rises | 10 | 8 | 20 | 20 |
| U1 and U2 peaks while rst_n is low | 63 mV, 40 mV | 143 mV, 100 mV | 77 mV, 47 mV | |
| U2 peak after the release, at the sample instants | 0.34 V | 0.23 V | 1.02 V | |
| overload_recovery, clocks after the overload | 0 (cshunt) | 0 (no overload reached) | 11 | 20 |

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
  logic had already taken. The measurement code fails any run with such a message. Cause
  (ngspice's d_cosim and dctran.c read, and the Icarus shim logged in reset_recovery runs):
  d_cosim runs the logic only at accepted timepoints, and when the step that holds a clock
  event ends more than its delay after the event, it sets a breakpoint just after the event
  and backs ngspice up. If ngspice then rejects that shorter step and lands before the
  event, Icarus is left ahead of ngspice and the run is void. With 0.1 ns in the input
  bridge and 0.15 ns in d_cosim, the steps at the 1 ns clock edges of that rig could end
  past the delay. With dem clocked through an extra inverter and RC to stress it, 77 of 277
  code edges backed up. Fix: 0.01 ns in the input bridge and 0.24 ns in d_cosim, the same
  0.3 ns in all. The bench clock's falling ramp ends in a breakpoint, so the step that
  holds the event stays below about 0.13 ns at every corner, and no edge backed up in 369
  (present rig, three corners) or in 277 (stressed deck). The codes of reset_recovery were
  the same in every clock at all three corners. A logic output that went out late or was
  lost ("impossible delay", "Event queue overflow") now voids a run too.
- With full scale applied through reset, the codes tracked 45 clocks after the release of
  rst_n at tt and 28 at slow_cold (reset_recovery, clean sign-off run), because the
  integrators ran open into their rails while the codes were held at zero. We placed a
  transmission gate across each integrating branch, driven from the buffered rst_n (see
  Reset). U1 now stays within 56 mV and U2 within 39 mV through reset at tt, and the codes
  track after 10 clocks at tt and 8 at slow_cold (reset_recovery, tt, sign-off settings;
  slow_cold, cshunt).
- At fast_hot the codes track only after 46 clocks (reset_recovery, fast_hot, sign-off
  settings). Full scale is 1.77 of the 2 DAC units there, because rppd is 10% low. The
  first feedback arrives 1.75 clocks after the release, U1 overshoots to 0.67 V against
  0.36 V on average, and it unwinds at only 0.2 units a clock. Meanwhile loop 2 sees more
  than one unit of E1, so U2 rails at 1.14 V and is back inside 0.45 V only at clock 21.
  After that, one 16-clock window at clock 45 reads 0.109 from the settled mean of 1.766
  while the loops run their steady pattern, and that window sets the figure. Releasing the
  switches on the falling clock edge instead lowered the first peak of U1 to 0.56 V, but U2
  still railed and was back in range at clock 23 (reset_recovery, fast_hot, with the clear
  line driven from its own bench source, stopped at 54.25 clocks). This row stays open.
- The overload bench read 123 clocks at fast_hot in the clean sign-off run. In the
  overload both integrators rail (U1 at 1.27 V, U2 at 1.24 V) with D1 = D2 = +1, because
  1.2 times full scale is more than the DAC range at fast_hot. After the step to zero U1
  is in range within 2 clocks and U2 within 7, and D2 leaves +1 after 9. The 123 came from
  clocks 250 and 251, where Q1 and Q2 returned lo at zero input with U1 near +0.05 V,
  which threw U2 to 0.4503 V, 0.3 mV beyond its range. We reran the bench with the
  quantizer outputs and ladder nodes saved (overload, fast_hot, cshunt), which recovered
  in 9 clocks as the plain bench did. Its two wrong decisions (clock 65, both quantizers,
  with U1 at 1.27 V, and clock 251, Q1, with U1 at -0.17 V) fell on clock edges that
  ngspice crossed in one step of 0.5 ns, with 7 to 10 timepoints in the 1.5 ns after the
  edge against about 30 at the edges around them, and the comparator outputs moved before
  clk_q had risen. The wrong decisions are a numerical failure of the kind that also stops
  the runs, not a slow recovery of the loops, so we add no overload detector.
- Several runs stopped with "timestep too small" at a rising clock edge under the sign-off
  settings: reset_recovery at slow_cold at 35.25 clocks, overload at tt at 10.25 clocks
  (still in reset), at fast_hot at 131.25 clocks and at slow_cold at 250.25 clocks. They
  gave no figure. The figures marked cshunt come from reruns with `cshunt=1e-15`. The other
  way round, reset_recovery at fast_hot ran through under the sign-off settings and
  stopped at 54.25 clocks with cshunt.
- Every stop we could repeat fell at one point of the clock waveform. With the 1 ns edges
  of the old bench clock it came 0.5 ns into a rising edge, as the first clock buffer
  crossed its threshold (reset_recovery, fast_hot, 27.47 us, and a deck of the bias block,
  the clock buffers and the two quantizers alone, 39.19 us at fast_hot and 266.72 us at
  tt). At the last accepted point every node sat within the rails, and itl4=100, Sparse in
  place of KLU and the MOS model's induced gate noise switched off gave the same stop at
  the same instant. The kit's MOS models run through ngspice's OSDI interface, which
  evaluates them at the last Newton iterate, with no extrapolation from the accepted
  states as the built-in models have, and a failed attempt does not restore the accepted
  solution (ngspice source read: osdiload.c, niiter.c, dctran.c; not instrumented). So one
  attempt that diverges over a step spanning a fast stage poisons every retry down to the
  smallest step. The bench clock now has 0.1 ns edges, so a breakpoint ends each edge and
  the steps that follow start short while the tree switches. The quantizer-and-clock deck
  then ran 410 clocks at tt and at fast_hot with 0.1 ns and with 0.2 ns edges, and the
  whole-modulator reset_recovery at fast_hot ran through. The clock pin now drives the two
  tree buffers directly and the comparators have no local clock buffer, which leaves
  fewer fast stages in each edge.
- A looser truncation limit (`xtrtol=50`) cut the cost of a whole-modulator clock from
  2.56 s to 1.71 s (150-clock sine, tt), and the DAC cell's charge per pulse moved by only
  0.001% of Iu Ts against `xtrtol=7` (dac_match deck at the modulator's settings). It brought
  the stops back at the comparators' decisions, though: the 150-clock sine stopped at
  17.21 us with the tails switching, and so did a DC point at +0.25 of full scale at
  17.22 us, with both comparator designs tried. Long steps also let comparators decide
  wrongly without a stop (threshold bench). We kept `xtrtol=7`. Both stops fell on rising
  edges that had lost their breakpoint (next entry), so they said nothing about `xtrtol`.
- The sine bench ran its whole transient twice: after the analysis of its control
  section, batch ngspice ran the netlist's analysis again because the deck held `.meas`
  lines, this time with the co-simulated logic already spent ("This VVP simulation has
  already run"), so the codes stayed at zero (500-clock sine runs, tt). The codes file
  came from the first analysis, but the printed power and swings could come from the
  second, and the run took twice its time. The measurements now run as `meas` commands in
  the control section, and the deck runs one analysis (80-clock copy of the sine deck, tt).
- The whole-modulator runs still stopped with "timestep too small" 0.1 ns to 0.6 ns after
  a rising edge of the bench clock, and almost only beyond 488.28 us (2^-11 s): the tt sine
  at clocks 1013, 1046 and 1177, a tt DC point at clock 1116, the slow_cold DC points at
  clock 32. Cause: ngspice's PULSE source asks for each next corner from the time in the
  period, t - td less per*floor((t - td)/per). At the start of a period floor() can round
  down, the time comes out a few 1e-20 s short of per, the request for the end of the
  rising edge becomes one for a breakpoint 1e-20 s ahead, and ngspice drops it. The step
  after the edge then spans the clock buffers' switching and Newton diverges. Repeating the
  arithmetic (`scripts/pulse_breakpoints.py --pulse`) puts every one of those stops on such
  an edge: 15 of the first 1000 edges, and about half of them after 2^-11 s. The deck of the
  bias block, clock buffers and quantizers alone stopped at the same instant with its clock
  started at 601.7 us as from time zero, and ran 1024 clocks with no stop with its inputs
  shifted back by 614 clocks. Fix: the rig's clock is a PWL that repeats from the middle of
  its low phase, where a lost breakpoint costs nothing; that deck then ran 2660 clocks at tt
  with no stop. The start-up bench takes the same clock.
- With the PWL clock and `xtrtol=7`, the slow_cold DC point at +0.25 of full scale stopped
  at 2.565 us, 1.5 ns after a rising edge, after a step of 0.21 ns over which the Q1 set
  nodes rose by 0.8 V; with flat points every 0.5 ns after the edge and `xtrtol=50` the point
  at -0.5 of full scale stopped 0.9 ns after an edge (22.58 us), and with `xtrtol=20` 1 ns
  after one (203.74 us), each time with the steps at 0.14 ns to 0.25 ns while the
  comparator tails discharged. Cause: Newton diverges over such a step through the
  comparators' integration and regeneration. Fix: flat points of the clock every 0.25 ns for
  1.5 ns after the end of the rising edge, and 2 ns and 2.5 ns after it, restart the step
  there; the point at -0.5 of full scale then ran its 493 clocks at slow_cold with
  `xtrtol=50` and with `xtrtol=7`. With `xtrtol=50` the fast_hot sine still stopped at
  937.62 us (clock 1920), within about a nanosecond of a rising edge, so the sign-off
  settings keep `xtrtol=7`, under which no run with this clock has stopped (doc/runtime.rst).
- The sign-off run of d6f2a78 voided the zero-input `dc_transfer` point at slow_cold: D2
  stayed at zero through the response pulse of half full scale after the record, and the
  check against a logic that failed to load takes codes that never move for a dead run.
  Cause: at zero input both loops idle inside their quantizer thresholds, and during the
  pulse D1 alone can carry its code of 0.8, so D2 need not move. Fix: the pulse is three
  quarters of full scale, a code of 1.2 that D1 alone cannot carry, in `dc_transfer` and
  `dc_zero`; the point then moved D2 (that point alone, slow_cold).

- reset_recovery could never give a figure at fast_hot (clean sign-off run of d6f2a78).
  Full scale is 1.77 of the 2 DAC units there, and the loops settle into a limit cycle of
  period nine whose 16-clock running means stray 0.109 from the settled mean, above the
  fixed tolerance of 0.1. Fix: the tolerance is the spread of the running means that start
  in the settled stretch, with 0.1 as its floor, and a spread above 3 codes in a window
  still counts as never settled (`tests/test_recovery.py` has the limit cycle as a
  known-answer case). fast_hot then read 21 clocks against 20 (reset_recovery, fast_hot,
  two runs with the same codes): U2 rails at 1.14 V after the release and is back within
  0.45 V only at clock 21, while the codes alone track from clock 8. This is the less
  damped loop 2 of fast_hot, left to the corners work; the row stays on `signoff/pending`.
- The start-up bench gave no figure at fast_hot in the sign-off run of 3865e89: the
  operating point of the whole modulator failed under both gmin methods, source stepping
  and the transient operating point. It had converged before loop 2 took dac_cell2. Finer
  source stepping (100 steps) mended fast_hot and broke tt and slow_cold, and a 1 Tohm
  shunt on every node mended tt and fast_hot and broke slow_cold (the operating-point deck
  alone, each corner). The homotopy is that fragile because the open comparator latches and
  logic gates leave many solutions. Fix: the bench runs the operating point as before and
  retries it alone with the shunt when it fails, which lands every corner and moves the
  levels by less than 0.1 mV (startup and startup_clocked at the three corners, 545cd27).
- At slow_cold the sine at `reltol=1e-4` read 75.7 dB with HD3 at -75.9 dBc, against
  79.25 dB and -79.4 dBc under the sign-off settings on the same commit (f4f59ff) and
  82.8 dB in the sign-off run of 3865e89. The third harmonic at slow_cold is the circuit's,
  and the step error of the sign-off settings scatters it, so the row passes in CI with a
  real margin of about 1.7 dB. The source (opamp1 over the U1 swing at 1.08 V and -20 C, or
  the input resistors) is not yet found and is left to the corners work.
- reset_recovery at fast_hot read 21 clocks against 20, and the fast_hot sine's U2 peaked at
  0.51 V against 0.45 V. The Q2 step in the modulator was 183 mV at tt, 195 mV at slow_cold
  and 167 mV at fast_hot, not 150 mV (loop-2 coefficient decks, three corners): ib_q2
  from the bias block delivered 1.84 uA at tt against its 1.5 uA (not traced further). Loop 2
  holds U2 within a number of Q2 steps, so every U2 swing was 22% larger in volts than
  planned against the fixed 0.45 V range. Loop 2's poles in steps were those of the table
  above, so the miss at fast_hot was not a lack of damping. After the release U1 overshoots
  to 0.67 V, loop 2 integrates the excess of E1 over its one-step DAC until U1 falls below
  0.4 V at clock 10, and U2 then comes back only as fast as U1 unwinds, about 0.23 units a
  clock, because full scale takes 1.77 of the 2 DAC units. Fix: C2 raised 1.21 times, with
  Rz2 and Cz scaled to match, and XMPq2 narrowed from 11.7 um to 9.4 um (1.49 uA, Q2 step
  150.3 mV at tt). This keeps k2 and a2 in steps and the poles as they were (pulse deck, three
  corners) and scales U2 by 0.83. reset_recovery then read 20 at fast_hot, with U2 at 1.02 V
  after the release against 1.14 V (9.4 um and 9.5 um alike), and 10 at tt and 8 at
  slow_cold (9.5 um), all under the sign-off settings. The margin at fast_hot is nil, because
  the overshoot of U1 sets it.
- With XMPq2 at 9.5 um the start-up bench's operating point at slow_cold landed on the
  zero-current state (gmin and source stepping failed, the transient operating point did
  not), and all seven bias levels read wrong (startup and startup_clocked, slow_cold). At
  9.4 um and 9.6 um it landed correctly, so the fragile homotopy of the start-up notes above
  moved with a 1% change of one mirror. 9.4 um met startup and startup_clocked at the three
  corners (13.7 us, 13.7 us and 16.1 us at tt, slow_cold and fast_hot).
- The runs below used XMPq2 at 9.5 um, 1% more ladder current than the final 9.4 um.
  stb_loop2 read 95.3 to 97.9 degrees differential and 80.9 to 85.8 degrees common mode
  (95.4, 97.3 and 94.9, and 83.0, 85.6 and 80.5, before the change). noise read 25.1, 24.5 and
  25.8 uVrms at tt, slow_cold and fast_hot, as before. overload read 11 clocks at fast_hot
  and 0 at slow_cold, where no overload is reached. The sine read 88.5 dB at tt, 78.1 dB at
  slow_cold (HD3 at -78.2 dBc) and 90.7 dB at fast_hot, with U2 peaking at 0.30 V, 0.27 V
  and 0.37 V against 0.35 V, 0.33 V and 0.51 V before (sine, sign-off settings, 62, 59 and
  62 minutes). At fast_hot the noise of D1+D2 from 400 kHz to 600 kHz still stands 7.8 dB
  above that from 800 kHz to 1 MHz, against 2.0 dB at slow_cold. With loop 2 unchanged in
  steps that rise is not loop 2's, and loop 1, whose gain also goes as 1 / (rppd * cap_cmim),
  is the next suspect (not checked).
- The Q1 step has the same excess as the Q2 step had (ladder 120 mV at tt, ib_q1 at 2.45 uA
  against 2.0 uA). We leave it, because it sets loop 1's gain and the E1 scale of loop 2.
