Simulation cost
===============

Every whole-modulator run simulates the analog blocks as transistors and co-simulates
dem from ``rtl/dem.sv`` under Icarus (d_cosim). The transistor-level dem of the first
circuit (620 MOS of standard cells) cost about 15 s a clock and stopped at flip-flop clock
edges, so it left the modulator's runs. Its gate netlist is still checked against the RTL
in the ``logic`` bench.

Cost of a clock
---------------

All figures are ngspice 45 through ``signoff sim``, one thread a run, on this machine
while other runs shared its cores, and all come from the schematic. The settings are those
of ``signoff/smash.toml``: gear, ``reltol=1e-3``, KLU, ``xtrtol=7`` and a 20 ns step
limit. The run is 150 clocks of the -3 dBFS sine at tt. Timepoints and Newton iterations
are ngspice's own counters (``rusage``). CPU time an iteration moved between 4.4 ms and
4.9 ms with the load of the machine, so the iterations are the steadier figure.

.. list-table::
   :header-rows: 1

   * - Run
     - s a clock
     - timepoints a clock, accepted and rejected
     - iterations a timepoint
     - iterations a clock
   * - present rig and circuit, with the reset switches and the trimmed comparator
       (about ten other ngspice runs shared the cores)
     - 2.55
     - 94.7 and 14.1
     - 3.54
     - 385
   * - present rig, earlier comparator and quantizer
     - 1.91
     - 100.5 and 16.2
     - 3.64
     - 424
   * - earlier rig: 1 ns bench clock edges, a buffer on the clock pin (stopped at 51.4 us)
     - 2.74
     - 99.3 and 22.3
     - 4.76
     - 579
   * - 0.1 ns edges, buffer on the clock pin kept
     - 2.34
     - 107.4 and 19.1
     - 3.75
     - 474
   * - as above, step limit 40 ns
     - 2.18
     - 96.7 and 18.8
     - 3.90
     - 450
   * - as above, ``reltol=1e-4``
     - 4.73
     - 213.1 and 68.5
     - 3.49
     - 983
   * - present circuit, quantizer clocks held, codes frozen (diagnosis only)
     - 1.01
     - 66.5 and 6.9
     - 2.74
     - 201

Three changes took the clock from about 580 to 385 iterations. The third is the
comparator of ``doc/notes/quantizer.md``, with 21 MOS in place of 33 and no local clock
buffer in the quantizer, which took the modulator from 362 to 314 MOS with the reset
switches. The first two:

- The bench clock now has 0.1 ns edges, as a core buffer would deliver to the clock pin.
  With 1 ns edges the clock buffers switched in the middle of the ramp, where the steps
  were 100 ps to 150 ps and spanned their edges, and the ramp's end breakpoint then
  restarted the steps at 2 ps to 4 ps. Now the ramp is over before the buffers switch.
  This saved 18% of the iterations. Edges of 0.05 ns and 0.2 ns took 447 and 451
  iterations a clock in the present circuit.
- The clock pin drives the quantizer and dem clock buffers directly. The buffer in front
  of them added two switching stages to every edge and cost another 10%.

Where the timepoints fall
-------------------------

After reset, of the 104 accepted timepoints of a clock, 33 fall within 2 ns of the rising
edge and 36 within 2 ns of the falling edge. Another 15 fall from 2 ns to 50 ns after the
edges, while the steps grow back, and 19 are the 20 ns step limit between the edges.

- The bench clock sets four breakpoints a clock, at the corners of its ramps.
- dac_bridge sets two breakpoints, at the start and the end of its 0.1 ns ramp, on each
  falling edge where a code changes. Its 12 outputs have the same rise and fall times, so
  they share them. About 0.6 of the falling edges carry a ramp.
- adc_bridge sets no breakpoint, because its events do not force an analog timepoint.
- d_cosim backs the analysis up only if the step after an input event is longer than its
  0.15 ns delay. At the falling edge the steps are 20 ps to 30 ps, so its output always
  goes out directly, and no run with a pulse clock backed up. A clock without
  breakpoints, which let steps span its edges, backed up 0.07 times a clock.
- All 16 rejected timepoints of a clock come from the truncation-error test, within
  1.25 ns after an edge. With ``itl4=30`` instead of 10 every counter stayed the same, so
  no step fails on the iteration limit.

With the quantizer clocks held, so that nothing decides and no DAC switches, a clock
still takes 201 iterations. About 17 timepoints of each edge remain even then, because
the step restarts at a few picoseconds after each corner of the bench clock and grows by
at most a factor of two a step back to 20 ns. The quantizer decisions and resets and all
that follows them take the other 223 iterations of a clock. The cost is therefore about
1.9 s a clock against the budget of 1 s on an idle machine, and the rest alone uses about
the whole budget.

Settings that were tried
------------------------

- A 40 ns step limit saved 5% of the iterations. It is not taken, because nothing shows it
  harmless yet. In the present circuit the ``reltol=1e-4`` reference and the sign-off
  settings take different decisions from the third clock after reset on (U1 is then
  100 mV against a 104.5 mV threshold), so the U1 and U2 difference between them measures
  two different code sequences (85 mV to 133 mV rms) and not the step error. The SQNDR of
  two full sine runs would settle it.
- ``maxord=3`` changed nothing, because ngspice raises the gear order only from 1 to 2.
- A clock made of a smooth function with no breakpoints cut the timepoints to 66 a clock,
  but 3 ns steps jumped over its edges, and the run stopped at 22.3 us. It was not taken.
- Bridge delays of 0.01 ns, 0.24 ns and a 0.1 ns ramp gave the same codes as the stated
  0.1 ns, 0.15 ns and 0.1 ns over clocks 40 to 104 (U1 within 0.002 mV rms) at the same
  cost. There are no backups to avoid, so the stated delays stay.

Profile of the earlier rig
--------------------------

These runs had 1 ns bench clock edges and the buffer on the clock pin.

.. list-table::
   :header-rows: 1

   * - Run
     - s a clock
     - timepoints a clock
     - iterations a timepoint
   * - modulator, first DAC cell (three runs)
     - 3.08, 2.99, 2.71
     - 101.7
     - 4.67
   * - bench clock held at 0
     - 0.34
     - 24.9
     - 2.28
   * - quantizer clocks held, codes frozen
     - 1.74
     - 70.4
     - 3.89
   * - DAC codes held at 0, loops open
     - 2.47
     - 98.9
     - 4.47
   * - step limit 100 ns instead of 20 ns
     - 2.51
     - 87.8
     - 5.05
   * - ``bypass=1``
     - 2.81
     - 101.7
     - 4.67
   * - ``reltol=1e-4``
     - 5.26
     - 215.3
     - 3.75
   * - first DAC cell against the present one, side by side at phase 45
     - 2.81, 2.60
     - 102.2, 102.5
     - 4.66, 4.65

Device loading is 89% of the analysis time, and a PSP MOS costs about 6.5 us an
evaluation against 2.5 us for an rppd and next to nothing for a cap_cmim (a deck of 100
devices each), so the cost of an iteration follows the MOS count. Of the 475 Newton
iterations of a clock, the clock edges and the logic with the quantizers idle took 217,
the quantizer decisions and all that follows them 201, the DAC code edges 33 at most and
the analog floor 57.

The present DAC cell (26 MOS, gates only on its code inputs) took the modulator from 386
to 362 MOS and saved about 7% a clock. ``bypass=1`` changed nothing at all. A 100 ns step
limit saved 7% of the iterations but moved U1 by 0.54 mV rms against a ``reltol=1e-4``
reference, against 0.34 mV for the 20 ns limit, so it was not taken. A 50 ns limit, no
limit and ``chgtol=1e-13`` each stopped the run.

Stops
-----

The stops come from Newton attempts that diverge while a fast stage switches inside one
step. Every stop we could repeat fell at one point of the clock waveform. With the earlier
1 ns bench clock edges it came 0.5 ns into a rising edge, where the first clock buffer
crosses its threshold. At the last accepted point every node sat within the rails, and the
same stop came at the same instant with ``itl4=100``, with Sparse in place of KLU and with
the MOS model's induced gate noise switched off. ngspice evaluates the kit's OSDI models at
the last Newton iterate and does not go back to the accepted solution after a failed
attempt (from reading ngspice's ``osdiload.c``, ``niiter.c`` and ``dctran.c``; ngspice was
not instrumented), so one diverged attempt leaves every retry starting from the diverged
point, down to the smallest step of 2.5e-20 s.

A deck of the bias block, the clock buffers and the two quantizers alone, with slow sine
inputs, stops in the same way without the loops or the logic, and it costs half as much
to soak. All runs are on the schematic with the committed comparator of that time.

.. list-table::
   :header-rows: 1

   * - Bench clock edges
     - Truncation
     - tt
     - fast_hot
   * - 1 ns
     - ``trtol=7``
     - stop at 266.7 us (clock 546)
     - stop at 39.2 us (clock 80), also with ``itl4=100``, Sparse or no gate noise
   * - 0.1 ns and 0.2 ns
     - ``trtol=7``
     - 410 clocks each, no stop
     - 410 clocks each, no stop
   * - 0.1 ns
     - ``trtol=50``
     - stop at 30.4 us
     -
   * - 1 ns
     - ``trtol=1000``
     -
     - stop at 91.9 us

The rig now has 0.1 ns clock edges, so a breakpoint ends each edge and the steps after it
start at a few picoseconds while the tree switches. The clock pin drives the two tree
buffers directly, and the comparators take the tree's clock with no local buffer, so
their tails turn on with its 0.6 ns edge. ``xtrtol`` stays at 7. At 50 the whole-modulator
clock cost 1.71 s against 2.56 s, but the 150-clock sine stopped at 17.21 us and a DC point
at 17.22 us, both as the comparator tails turned on.

The present circuit then ran, at tt with the sign-off settings, the five ``dc_transfer``
points (2465 clocks), two 500-clock sines at 120 and 240 degrees and a 150-clock sine with
no stop, and the sign-off set of ``signoff/smash.toml`` at all three corners with no stop.
The continuous tt sine stopped at 494.75 us (clock 1013), and two more at 45 and 90
degrees stopped at 510.87 us (clock 1046) and 574.83 us (clock 1177), each 0.3 ns to
0.6 ns after a rising edge of the bench clock began, while the comparators decided. None
of the soak's runs stopped before 488.28 us, which is 2^-11 s and 1000 clocks, over about
6,700 clocks at tt below that time, and all three sines stopped within 190 clocks after it. Above
2^-11 s the resolution of a time value is 1.1e-19 s, half of ngspice's smallest step
(1e-11 of the 20 ns step limit), so we suspect that the stops that remain at tt come from
the resolution of time rather than from the circuit. This is not shown yet. The deck of the
bias block, clock buffers and present quantizers alone, with no co-simulated logic, ran
to 672.97 us (clock 1378) at tt before its first stop, also past 2^-11 s.

At slow_cold the ``dc_transfer`` points at -0.25 and +0.25 of full scale both stop at
15.7475 us (clock 32), on the ramp of the bench clock, while the other three points and
all five at fast_hot run through.

Consequences for CI
-------------------

The sign-off set of the plan (three continuous sines of 2632 clocks, fifteen DC points and
twelve mismatch runs of 494 clocks, about 21,000 clocks) would take about 11 CPU hours at
1.9 s a clock, and one tt sine alone about 85 minutes, against CI's limit of two hours on 8
cores. CI therefore runs ``dc_transfer`` (five points side by side at each corner) beside
the block benches, the logic bench, the start-ups and the short whole-modulator runs
(overload and recovery from reset). The sine and the mismatch runs of ``dc_zero`` run from
``bench/long.toml`` by make (``make sine``, ``make dc-zero``), and their rows stay on
``signoff/pending``.

Sign-off run
------------

``.ci/run`` on a fresh clone of commit 119aeda with an empty HOME took 32 minutes 24
seconds, 1869 s of it for the rows and 34 s for the two planted faults, while two other
ngspice runs shared the machine's 8 cores. The fifteen ``dc_transfer`` points set the
length. The clean run of the commit before, without ``dc_transfer``, took 12 minutes 24
seconds. The only commit after 119aeda records these times and the soak in the documents
and in the reasons of ``signoff/pending``.
