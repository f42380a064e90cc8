Simulation cost
===============

Every whole-modulator run simulates the analog blocks as transistors and co-simulates
dem from ``rtl/dem.sv`` under Icarus (d_cosim). The transistor-level dem of the first
circuit (620 MOS of standard cells) cost about 15 s a clock and stopped at flip-flop clock
edges, so it left the modulator's runs. Its gate netlist is still checked against the RTL
in the ``logic`` bench.

The sign-off run
----------------

The sign-off run holds every whole-modulator row: the three sines, ``dc_transfer`` at the
three corners, the twelve mismatch runs of ``dc_zero``, overload, recovery from reset and
the clocked start-up. That is about 22,800 whole-modulator clocks. signoff starts one run a
core in the order of the rows, so the three sines (2632 clocks each) start first and
``dc_transfer`` takes its five points one after another (2465 clocks a corner), which
keeps the machine at no more ngspice runs than cores. The length is then close to the
whole CPU time over 8 cores, a little over the length of one sine.

``.ci/run`` on a fresh clone of commit 3865e89 with an empty HOME took 83 minutes 18
seconds (4998 s: 4912 s for the rows, 53 s for the two planted faults, the rest for the
set-up and pytest), while the ``reltol=1e-4`` slow_cold sine ran beside it on a ninth
process for its first 70 minutes. The three sines ran from the start until minutes 70 to 82
and set the length; they used 65 to 72 CPU minutes each for 2632 clocks, 1.5 s to 1.6 s a
clock. The
five ``dc_transfer`` points of a corner took about 62 minutes one after another, the twelve
``dc_zero`` runs about 12 minutes each on the two cores left beside the sines and
``dc_transfer``, and overload, recovery from reset, the start-ups and the block benches
filled the last minutes beside the sines. No transient stopped and none was voided by a
co-simulation message. That run failed on the start-up bench at fast_hot, whose operating
point did not converge (``doc/notes/modulator.md``). The bench now retries it with a
shunt, and the start-up benches of the next commit, 545cd27, ran at every corner on their
own.

That is 8 minutes over the budget of 75 minutes, so ``cost`` stays on ``signoff/pending``.
``.ci/run`` on a fresh clone of commit 545cd27, which retries that operating point, took
80 minutes 19 seconds (4819 s: 4728 s for the rows, 45 s for the two planted faults) with
nothing else on the machine, and ended ``SIGNOFF OPEN`` with 21 of 27 rows passed and both
faults caught. Its whole-modulator runs gave the same figures as the run of 3865e89, and
no transient stopped or was voided. That is 5 minutes over the budget of 75 minutes.

Since 215e985 the whole-modulator runs simulate the extracted loop1, whose C-only netlist
adds 1,383 wiring capacitors. ``.ci/run`` on a fresh clone of 215e985 with an empty HOME,
alone on the machine, took 104 minutes 38 seconds (6278 s: 6138 s for the rows, 95 s for
the two planted faults). Each sine took about 90 CPU minutes for its 2632 clocks, 2.0 s a
clock while eight runs shared the cores, against 65 to 72 minutes with the schematic loop1.
The sines ran from minute 1 to minutes 90 to 93, the twelve ``dc_zero`` runs took 12 to 18
minutes each beside them, and overload and recovery from reset started only when
``dc_zero`` freed cores, so they ran for about 12 minutes after the sines. No transient
stopped and none was voided. The run failed on the function rows, which now stand on
``signoff/pending``, and otherwise only on rows already listed there. The share of the extra cost that the small
coupling capacitors carry is not measured yet. CI stops at 120 minutes, so this run left
15 minutes on that host.

The hosts differ by more than two times, so the time of a run is given with its host.
``.ci/run`` on a fresh clone of commit f3ec8da with an empty HOME, alone on an 8-core AMD
EPYC host (``lscpu``: family 25, model 1, under KVM), took 47 minutes 22 seconds (2842 s:
2592 s for the rows of ``signoff/smash.toml``, 173 s for its four planted faults, the rest
for the set-up, pytest and ``signoff/loop1.toml``). The three sines ran from minute 1 to
minutes 37 to 40, 136.5 accepted timepoints a clock, about 0.9 s a clock while eight runs
shared the cores. The five ``dc_transfer`` points of a corner took 35 to 37 minutes one after
another, and each ``dc_zero`` run 6 to 8 minutes. No transient stopped and none was voided.
The circuit of that commit is the one of 36dd667, whose landing CI took 101.9 minutes
(6111 s) on a host whose CPU model is not recorded here, and whose CI in the fourth review
of the architecture took 42 minutes 52 seconds on an AMD EPYC host. The timepoints and
iterations of a clock are the figures to compare between hosts.

``.ci/run`` on a fresh clone of commit ae1905a (the circuit of f3ec8da, with documents
changed) with an empty HOME, alone on the same kind of host (AMD EPYC, ``lscpu``: family 25,
model 1, under KVM), took 39 minutes 20 seconds (2360 s: 2139 s for the rows of
``signoff/smash.toml``, 162 s for its four planted faults). Its report gives the same
worst-corner figures as the run of f3ec8da. No transient stopped and no run logged a
co-simulation time reversal. The two runs differ by 17% on one kind of host.

``.ci/run`` on a fresh clone of commit 7ea59ee (the same circuit, with the pending list's
wording changed) with an empty HOME, alone on the same kind of host (AMD EPYC, ``lscpu``:
family 25, model 1, under KVM), took 45 minutes 1 second (2701 s: 2435 s for the rows of
``signoff/smash.toml``, 191 s for its four planted faults). Its report gives the same
worst-corner figures as the run of f3ec8da. No transient stopped and no run logged a
co-simulation time reversal.

Cost of the present circuit
---------------------------

The 150-clock sine at tt with the sign-off settings, run side by side with other
150-clock runs so that each pair below shares the load of the machine:

.. list-table::
   :header-rows: 1

   * - Run
     - iterations
     - timepoints, accepted and rejected
     - analysis time, s
   * - circuit of f4f59ff (314 MOS)
     - 67,022
     - 19,176 and 1,835
     - 361.9
   * - bias diodes as multi-finger devices (298 MOS)
     - 66,970
     - 19,185 and 1,832
     - 347.7
   * - loop-2 DACs as dac_cell2 (306 MOS)
     - 67,307
     - 19,227 and 1,873
     - 353.9
   * - both, the present circuit (290 MOS)
     - 67,326
     - 19,230 and 1,876
     - 343.0

The two trims save about 5% of the time of a clock and leave the count of iterations as
it was. With eight such runs on the 8 cores (three at tt, two at slow_cold, two at
fast_hot, and the ``reltol=1e-4`` sine) the present circuit took 211 s to 228 s at tt, 1.41
s to 1.52 s a clock; slow_cold took 64,250 and 65,158 iterations and fast_hot 69,389 and
68,363. On this host the seconds of the same run moved by half within an hour (the first
line took 300 s, 366 s and 284 s in three runs under loads of two to seven other runs),
so the iterations are the figure to compare.

These settings were tried on the present circuit and not taken. Each takes iterations
away, but each loosens what the runs of ``doc/notes/modulator.md`` showed to stop or to
err:

.. list-table::
   :header-rows: 1

   * - Run, present circuit
     - iterations
     - against the sign-off settings
   * - 40 ns step limit
     - 64,604
     - -4%
   * - ``xtrtol=15``
     - 59,762
     - -11%
   * - ``xtrtol=25`` (circuit of f4f59ff)
     - 54,532
     - -19%
   * - flat points every 0.5 ns instead of 0.25 ns
     - 62,561
     - -7%
   * - ``xtrtol=15``, 40 ns limit, flat points every 0.5 ns
     - 52,103
     - -22%
   * - ``xtrtol=25``, 50 ns limit, flat points every 0.5 ns
     - 45,818
     - -32%

The flat points every 0.5 ns stopped at slow_cold with ``xtrtol=20`` and 50, ``xtrtol=50``
stopped a fast_hot sine with the present points, and a 50 ns step limit stopped a run of an
earlier rig. The sign-off settings are the only ones with no stop in the soak below, so
they stay.

Where the timepoints fall, present rig
--------------------------------------

Over clocks 40 to 150 of the first run above, a clock holds 132 accepted timepoints: 54 in the 3 ns
after the end of the rising edge (about 7 in each 0.25 ns between flat points, then 5 in
each 0.5 ns), 38 from 1 ns before to 5 ns after the falling edge (12 in its first 0.25 ns),
and about 40 in between, of which 24 are the 20 ns step limit. Each flat point of the clock
cuts the next step to a tenth of the last and drops the integration order to one, which is
where most of the timepoints of the rising edge come from.

Earlier cost measurements
-------------------------

All figures are ngspice 45 through ``signoff sim``, one thread a run, on this machine
while other runs shared its cores, and all come from the schematic. The run is 150 clocks
of the -3 dBFS sine at tt. The sign-off settings of ``signoff/smash.toml`` are gear,
``reltol=1e-3``, KLU, ``xtrtol=7`` and a 20 ns step limit, with the bench clock of
``bench/rig.sp``: a PWL that repeats from its low phase, with flat points every 0.25 ns
for 1.5 ns after the end of the rising edge and 2 ns and 2.5 ns after it (see Stops).
Timepoints and Newton iterations are ngspice's own counters (``rusage``). The seconds
move with the load of the machine (7 to 11 other ngspice runs shared the 8 cores in these
runs), so the iterations are the steadier figure.

.. list-table::
   :header-rows: 1

   * - Run, present circuit (314 MOS)
     - s a clock
     - timepoints a clock, accepted and rejected
     - iterations a timepoint
     - iterations a clock
   * - sign-off settings and clock (``xtrtol=7``), while the host's CPU was throttled
     - 2.98
     - 127.8 and 12.2
     - 3.19
     - 447
   * - as above at slow_cold, same conditions
     - 2.86
     - 123.4 and 7.3
     - 3.28
     - 428
   * - present clock, ``xtrtol=50``
     - 0.93
     - 103.1 and 3.6
     - 3.26
     - 348
   * - flat points every 0.5 ns after the rising edge, ``xtrtol=50``
     - 1.36
     - 91.7 and 4.4
     - 3.47
     - 334
   * - as above, ``xtrtol=20``
     - 1.47
     - 99.7 and 7.0
     - 3.40
     - 363
   * - as above, ``xtrtol=7``
     - 1.74
     - 116.5 and 13.9
     - 3.24
     - 423
   * - flat points after both edges, ``xtrtol=7``
     - 1.89
     - 134.6 and 12.0
     - 3.18
     - 466
   * - the former PULSE clock, ``xtrtol=7`` (the settings before)
     - 1.51
     - 94.7 and 14.1
     - 3.54
     - 385
   * - PULSE clock, ``xtrtol=15``
     - 1.29
     - 82.7 and 8.0
     - 3.74
     - 340
   * - PULSE clock, ``xtrtol=7``, 40 ns step limit
     - 1.80
     - 85.2 and 14.3
     - 3.66
     - 364

The flat points of the clock restart the step while the comparators decide, which adds
timepoints at the rising edge: with ``xtrtol=7`` a clock takes 423 iterations against 385
with the PULSE clock. ``xtrtol=50`` takes most of the truncation rejections away (3.6 a
clock against 14.1) and brings a clock to 348 iterations, but a fast_hot sine stopped with
it (see Stops), so the sign-off settings keep ``xtrtol=7``, at 447 iterations a clock.
The first two rows ran while the virtual machine lost about a quarter of its CPU time to
its host (24% steal in ``top``): the ``xtrtol=50`` run, repeated then with the same
counters to the last iteration, took 373 s against 140 s before. The tt sine with the
0.5 ns points and ``xtrtol=7`` took 57.3 minutes for 2632 clocks, 1.31 s a clock, while
seven other runs shared the cores. Trapezoidal
integration with the PULSE clock stopped at 34.79 us, which is not an edge that lost its
breakpoint, and was not taken.

Earlier rigs
------------

These runs had the PULSE bench clock and ``xtrtol=7``, gear, ``reltol=1e-3``, KLU and a 20 ns
step limit. The run is 150 clocks of the -3 dBFS sine at tt. Timepoints and Newton iterations
are ngspice's own counters (``rusage``). CPU time an iteration moved between 4.4 ms and
4.9 ms with the load of the machine, so the iterations are the steadier figure.

.. list-table::
   :header-rows: 1

   * - Run
     - s a clock
     - timepoints a clock, accepted and rejected
     - iterations a timepoint
     - iterations a clock
   * - PULSE rig and present circuit, with the reset switches and the trimmed comparator
       (about ten other ngspice runs shared the cores)
     - 2.55
     - 94.7 and 14.1
     - 3.54
     - 385
   * - PULSE rig, earlier comparator and quantizer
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
   * - present circuit, PULSE rig, quantizer clocks held, codes frozen (diagnosis only)
     - 1.01
     - 66.5 and 6.9
     - 2.74
     - 201

Three changes took the clock from about 580 to 385 iterations. The third is the
comparator of ``doc/notes/quantizer.md``, with 21 MOS in place of 33 and no local clock
buffer in the quantizer, which took the modulator from 362 to 314 MOS with the reset
switches. The first two:

- The bench clock got 0.1 ns edges, as a core buffer would deliver to the clock pin.
  With 1 ns edges the clock buffers switched in the middle of the ramp, where the steps
  were 100 ps to 150 ps and spanned their edges, and the ramp's end breakpoint then
  restarted the steps at 2 ps to 4 ps. With 0.1 ns the ramp is over before the buffers switch.
  This saved 18% of the iterations. Edges of 0.05 ns and 0.2 ns took 447 and 451
  iterations a clock in the present circuit.
- The clock pin drives the quantizer and dem clock buffers directly since. The buffer in front
  of them added two switching stages to every edge and cost another 10%.

Where the timepoints fall
-------------------------

In the PULSE rig with ``xtrtol=7``, after reset, of the 104 accepted timepoints of a clock,
33 fall within 2 ns of the rising edge and 36 within 2 ns of the falling edge. Another 15 fall from 2 ns to 50 ns after the
edges, while the steps grow back, and 19 are the 20 ns step limit between the edges.

- The bench clock sets four breakpoints a clock, at the corners of its ramps.
- dac_bridge sets two breakpoints, at the start and the end of its 0.1 ns ramp, on each
  falling edge where a code changes. Its 12 outputs have the same rise and fall times, so
  they share them. About 0.6 of the falling edges carry a ramp.
- adc_bridge sets no breakpoint, because its events do not force an analog timepoint.
- d_cosim backs the analysis up only if the step that holds an input event ends more than
  its delay after the event. At the falling edge the steps are 20 ps to 30 ps, so its
  output always goes out directly, and no run with a pulse clock backed up. A clock without
  breakpoints, which let steps span its edges, backed up 0.07 times a clock. The delay is
  now 0.24 ns, against 3 ps to 25 ps by which the steps of the present rig end past the
  event in reset_recovery runs at the three corners (doc/notes/modulator.md).
- All 16 rejected timepoints of a clock come from the truncation-error test, within
  1.25 ns after an edge. With ``itl4=30`` instead of 10 every counter stayed the same, so
  no step fails on the iteration limit.

With the quantizer clocks held, so that nothing decides and no DAC switches, a clock
still takes 201 iterations. About 17 timepoints of each edge remain even then, because
the step restarts at a few picoseconds after each corner of the bench clock and grows by
at most a factor of two a step back to 20 ns. The quantizer decisions and resets and all
that follows them take the other 223 iterations of a clock. In that rig a clock cost
about 1.9 s against the budget of 1 s.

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
- Bridge delays of 0.01 ns, 0.24 ns and a 0.1 ns ramp gave the same codes as 0.1 ns,
  0.15 ns and 0.1 ns over clocks 40 to 104 (U1 within 0.002 mV rms) at the same cost, and
  the same codes in every clock of reset_recovery at the three corners. They are the
  present delays, because they keep a margin of ten times the steps at the clock event
  against a backup of the co-simulation.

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

Two causes were found, both in how the steps fall around the rising clock edge. In both,
one Newton attempt diverges over a step that spans a fast change, and every retry then
fails down to the smallest step of 2.5e-20 s: ngspice evaluates the kit's OSDI models at
the last Newton iterate and does not go back to the accepted solution after a failed
attempt (from reading ngspice's ``osdiload.c``, ``niiter.c`` and ``dctran.c``; ngspice was
not instrumented). ``itl4=50`` or 100, Sparse in place of KLU and the MOS model's induced
gate noise switched off gave the same stop at the same instant each time.

**The bench clock lost the breakpoint at the end of its rising edge.** At each corner of a
PULSE source that the transient reaches, ngspice asks for the next corner from
time = t - td less whole periods, per*floor(time/per), plus a margin. At the start of a
period floor() can round down, so that the time in the period comes out a few 1e-20 s
short of per. ngspice then asks for a breakpoint that close to the present one, drops it,
and never asks for the end of the rising edge (from reading ngspice's ``vsrcacct.c`` and
``cktsetbk.c``). The step after the edge is then not cut, and it spans the switching of
the clock buffers. ``scripts/pulse_breakpoints.py`` repeats that arithmetic for the rig's
former clock (PULSE, 0.1 ns edges, delay 4.25 clocks plus 0.45 ns): 15 of the first 1000
rising edges lose their breakpoint, 484 of the 1000 after 2^-11 s (488.28 us) and 168 of
the 659 after 2^-10 s. Every stop of that rig falls 0.1 ns to 0.6 ns after one of those
edges, which is within the six digits of ngspice's message:

.. list-table::
   :header-rows: 1

   * - Run (all with the PULSE clock of that time)
     - Stop
     - Edge without breakpoint
   * - tt sine, three phases (``make sine``)
     - 494.75 us, 510.87 us, 574.83 us
     - 0.57 ns, 0.29 ns, 0.45 ns before
   * - tt DC point at +0.0625 of full scale
     - 545.04 us
     - 0.40 ns before
   * - slow_cold ``dc_transfer`` at -0.25 and +0.25 of full scale (CI)
     - 15.7475 us
     - 0.02 ns before
   * - bias, clock buffers and quantizers alone, tt, four decks
     - 611.94 us, 672.97 us (two input waves), 785.28 us
     - 0.07 ns to 0.23 ns before

The same arithmetic with the older delay of 4.25 clocks loses the edges at 35.25 clocks
(17.21 us) and 250.25 clocks. Those are where the runs with ``xtrtol=50`` stopped in the
previous rig (17.21 us and 17.22 us) and where overload at slow_cold and reset_recovery at
slow_cold stopped (250.25 and 35.25 clocks). The stops blamed on ``xtrtol=50`` before came
from this. The deck of the bias block, clock buffers and quantizers alone, with slow sine
inputs, tells the two explanations apart:

- Its runs from time zero ran about 1000 clocks each below 2^-11 s with no stop (five
  runs), and stopped 250 to 610 clocks after it.
- With the clock started at 601.7 us, two runs stopped after 146 and 235 clocks, one of
  them at the same instant as the runs from time zero with the same input (672.97 us).
- With the inputs shifted back by 614 clocks, so that the input of each stop falls below
  2^-11 s, both runs went 1024 clocks (500 us) with no stop.
- With the clock as a PWL that repeats from the middle of its low phase, the same deck
  ran 2660 clocks (1.3 ms) at tt with no stop, where the PULSE clock stopped at 672.97 us.

A PWL that repeats loses at most the breakpoint at the start of its period, which now lies
in the flat low phase 122 ns before the rising edge, and the step of 20 ns at most that
follows it still asks for the rising edge in time (the PWL code of a recent ``vsrcacct.c`` was read;
``scripts/pulse_breakpoints.py`` repeats it for the clock of ``bench/rig.sp`` and reaches
the end of all 2659 rising edges of 1.3 ms, while 657 period starts go unasked).

**Steps of 0.15 ns to 0.25 ns while the comparators integrate made Newton diverge at
slow_cold.** With the PWL clock, the slow_cold DC point at +0.25 of full scale stopped at
2.565 us, 1.5 ns after the second rising edge, after an accepted step of 0.21 ns over which
the set node of the Q1 latches rose by 0.8 V. With ``xtrtol=50`` and flat points every
0.5 ns after the edge, the point at -0.5 of full scale stopped at 22.58 us, 0.9 ns after a
rising edge, where the comparator tails discharged and the steps had grown to 0.14 ns; with
``xtrtol=20`` and the same points it stopped at 203.74 us, again 1 ns after the edge. The
rig's clock now has flat points every 0.25 ns for 1.5 ns after the end of the rising edge,
and 2 ns and 2.5 ns after it, each of which restarts the step while the comparators
integrate and regenerate. That point then ran its 493 clocks with ``xtrtol=50`` and with
``xtrtol=7`` with no stop. The earlier cut, with one point every 0.5 ns, ran 250 us at
slow_cold with ``xtrtol=7`` (two DC points), and a whole tt sine of 2632 clocks.

With the present clock and ``xtrtol=50``, the five slow_cold DC points ran through, but the
fast_hot sine stopped at 937.62 us (clock 1920), within about a nanosecond of a rising
edge, with U1 up to 0.77 V; with ``xtrtol=50`` and the 0.5 ns points the tt sine stopped at
632.94 us, 0.9 ns after a rising edge. The sign-off settings therefore keep ``xtrtol=7``.


Noise floor of the settings
---------------------------

The tt sine at the sign-off settings with the clock of flat points every 0.5 ns read
82.9 dB of SQNDR (SFDR 81.5 dBc, HD3 -83.5 dBc), and the same sine at ``reltol=1e-4``
(``bench/precise.toml``, ``make sine-precise``, the same clock) read 91.4 dB (SFDR
87.6 dBc, HD3 -92.3 dBc). So the step error of ``reltol=1e-3`` does set the noise floor of
the transient, about 8.5 dB above that of ``reltol=1e-4``; both lie well above the 74 dB of
the specification, and the sign-off figure errs low. The ``reltol=1e-4`` run took 2 hours
52 minutes for 2632 clocks (3.9 s a clock) while up to twenty other runs shared the cores.
Both ran with the clock of flat points every 0.5 ns, the cut before the present one.

At slow_cold the same comparison goes the other way. The slow_cold sine of f4f59ff read
79.25 dB under the sign-off settings (HD3 at -79.4 dBc) and 75.74 dB at ``reltol=1e-4``
(``make sine-precise CORNER=slow_cold``, SFDR 75.9 dBc, HD3 at -75.9 dBc, HD2 at -90.2
dBc, 181 uW, U1 up to 0.48 V; 168 minutes for 2632 clocks, paused for 20 minutes of it).
The sign-off run of 3865e89 read 82.8 dB there (HD3 at -83.4 dBc). The third harmonic at
slow_cold is therefore the circuit's, near -76 dBc, and the step error of ``reltol=1e-3``
scatters it by several dB either way, so the sign-off figure at slow_cold overstates the
margin to 74 dB, which is about 1.7 dB by the tighter run.

Soak
----

With the present clock and ``xtrtol=7`` these whole-modulator runs finished with no stop
and no co-simulation message:

- the sign-off run of 3865e89: three sines (2632 clocks each), fifteen ``dc_transfer``
  points (493), twelve ``dc_zero`` runs (493), overload (332), reset_recovery (160) and the
  clocked start-up (61) at every corner, about 11,000 clocks at tt and 22,800 in all (the
  operating point of the start-up bench at fast_hot, which did not converge, is no
  transient);
- the sign-off run of 125ea77 up to its 31st minute, when it was stopped for the next
  commit, and seven 150-clock sines at the three corners with the present circuit;
- the CI set of commit d6f2a78 at every corner (about 9,200 clocks), the continuous sines
  of f4f59ff at slow_cold and fast_hot and its ``reltol=1e-4`` sine at slow_cold (2632
  clocks each), and its twelve ``dc_zero`` runs.

That is more than the soak of 6,000 clocks at tt that C5 asks for, so ``stops`` has left
``signoff/pending``.

Earlier sign-off runs
---------------------

``.ci/run`` on a fresh clone of commit d6f2a78 with an empty HOME took 49 minutes 5
seconds (2945 s, 2838 s of it for the rows and 50 s for the two planted faults), while the
three make sines of the Results ran beside it on the machine's 8 cores for all of it and
the ``reltol=1e-4`` sine for most of it. Its fifteen ``dc_transfer`` points set the length.
It failed on one check: at slow_cold the zero-input point kept D2 at zero through the
response pulse of half full scale after its record, which the check against a logic that
failed to load takes for a dead run. D1 alone can carry a code of 0.8, so D2 need not move;
the pulse is now three quarters of full scale (code 1.2), and that point then moved D2
(``signoff sim signoff/smash.toml dc_transfer --corner slow_cold`` with that point alone).
No run of it stopped. The runs after it change only that pulse and the documents.

``.ci/run`` on a fresh clone of commit 119aeda (the PULSE rig, no sine, ``dc_transfer``
side by side) took 32 minutes 24 seconds.
