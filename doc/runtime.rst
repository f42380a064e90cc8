Simulation cost
===============

The plan counted one 450-clock transient of the whole modulator as three minutes, about
0.4 s a clock, from 400 devices at 2 us an evaluation and 250 timepoints a clock. The
first circuit is far slower than that, so the plan's CI budget does not hold.

Measured cost
-------------

All runs are ngspice 45 through ``signoff sim`` on this machine, one thread a run, with
the options of ``signoff/smash.toml``.

.. list-table::
   :header-rows: 1

   * - Run
     - Devices
     - Result
   * - Chain of 100 inverters, 100 ns, 10 ps step
     - 200 MOS
     - 4.8 us of model evaluation a transistor a Newton iteration
   * - ``dem`` alone with its clock buffers, codes from sources, 10 clocks
     - 620 MOS
     - 35 s to 56 s, about 180 timepoints and 6 iterations a timepoint a clock
   * - Two quantizers alone, 10 clocks
     - about 180 MOS
     - 5 s to 11 s
   * - Bias, loop1 and loop2 with the codes held, 6 clocks
     - about 230 MOS
     - 0.6 s
   * - Whole modulator, reset, 24 clocks
     - about 1000 MOS, 3670 equations
     - about 15 s a clock

The standard cells of ``dem`` are two thirds of the devices, and every clock edge costs
tens of timepoints of several Newton iterations each. A whole-modulator clock therefore
costs about 40 times the plan's figure.

Consequences
------------

- The 2632-clock sine run would take about 11 hours, and the plan's full sign-off set
  (three sine runs, fifteen DC points, twelve mismatch runs) about 30 CPU hours. CI
  stops at two hours on 8 cores.
- The whole-modulator benches that do not fit (``sine``, ``sine_split``, ``dc_transfer``,
  ``dc_zero``, ``overload``) live in ``bench/long.toml`` and run by ``make``. Their rows
  stay on ``signoff/pending`` until the cost comes down.
- ``sine_split`` runs the 2560-sample record as eight segments side by side. Each segment
  starts from reset and settles for 20 clocks before its 320 samples, with the tone's phase
  set so that the shares join into one coherent record. The joins add a small high-passed
  error where the integrator states of two segments differ.

Simulator settings
------------------

Transients of this kit's standard cells stopped with "timestep too small" at clock edges
under the default settings, under ``reltol=1e-3``, under ``reltol=5e-3`` with looser
``abstol`` and ``vntol``, and under trapezoidal integration. The settings in
``signoff/smash.toml`` (gear, ``reltol=1e-4``, ``trtol=1``, ``itl4=100``,
``vntol=1e-4``, ``rshunt=1e9``) with a 20 ns step limit ran the whole modulator without a
stop. The runs start from zero with ``uic`` and a 1 us supply ramp, because the operating
point of the clocked loops needs source stepping and took three minutes.
