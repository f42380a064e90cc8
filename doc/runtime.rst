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
while other runs shared its cores (repeats agree within about 5%). The settings are those
of ``signoff/smash.toml``: gear, ``reltol=1e-3``, KLU, ``xtrtol=7`` and a 20 ns step
limit. The run is 150 clocks of the -3 dBFS sine at tt.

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
iterations of a clock, the clock edges and the logic with the quantizers idle take 217,
the quantizer decisions and all that follows them 201, the DAC code edges 33 at most and
the analog floor 57. About 34 timepoints a clock fall within 2 ns of a clock edge and about
22 elsewhere, where the 20 ns limit alone asks for 24.

The present DAC cell (26 MOS, gates only on its code inputs) took the modulator from 386
to 362 MOS and saved about 7% a clock. ``bypass=1`` changed nothing at all. A 100 ns step
limit saved 7% of the iterations but moved U1 by 0.54 mV rms against a ``reltol=1e-4``
reference, against 0.34 mV for the 20 ns limit, so it was not taken. A 50 ns limit, no
limit and ``chgtol=1e-13`` each stopped the run.

The cost is therefore about 2.6 s a clock against the budget of 1 s, and the clocked
quantizers and the clock tree are where it goes.

Stops
-----

Whole-modulator transients still stop with "timestep too small", always at a rising clock
edge where the quantizers decide, never at a DAC edge. A soak of eight runs of the -3 dBFS
sine at eight phases, with the bench clock's edges at 2 ns, to 50 us (about 72 clocks after
the release of rst_n) stopped six times at tt. Six of the 150-clock cost runs stopped as
well, at 10.4 us to 58.2 us, and the tt sine stops at 51.4 us. The stops repeat at the same
instant for the same deck. A comparator with a filtered clock and its own latch ran the
soak with no stop but stopped elsewhere in a clean sign-off run (``doc/notes/quantizer.md``),
so the cause is not settled.

Consequences for CI
-------------------

The sign-off set of the plan (three continuous sines of 2632 clocks, fifteen DC points and
twelve mismatch runs of 494 clocks, about 21,000 clocks) would take about 15 CPU hours at
2.6 s a clock, and one tt sine alone about two hours, against CI's limit of two hours on 8
cores. The sine and the DC benches therefore run from ``bench/long.toml`` by make
(``make sine``, ``make dc-transfer``, ``make dc-zero``) and their rows stay on
``signoff/pending``. CI keeps the block benches, the logic bench, the clocked start-up and
the short whole-modulator runs (overload and recovery from reset).

Sign-off run
------------

``.ci/run`` on a fresh clone of the final commit with an empty HOME took 29 minutes 2
seconds, 1628 s of it for the rows and 58 s for the two planted faults, while up to four
other ngspice runs shared the machine's 8 cores. An earlier clean run of the same circuits,
with a second clean run beside it, took 32 minutes 24 seconds. The overload runs (331
clocks at three corners) set the length.
