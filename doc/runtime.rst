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
   * - Four kit flip-flops (sg13g2_dfrbpq_1) in a chain, 40 clocks
     - 128 MOS
     - 21 s, about 110 timepoints and 6 iterations a timepoint a clock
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

Transients of this kit's standard cells stop with "timestep too small" at clock or data
edges. Four flip-flops alone stop under ``reltol=1e-3``. dem alone stopped under the
default settings, ``reltol=1e-3``, ``reltol=5e-3`` with looser ``abstol`` and ``vntol``,
trapezoidal and backward-Euler integration, and ``gmin=1e-10``, and ran 40 clocks under
gear with ``reltol=1e-4`` and ``itl4=100``, or with KLU, at 6 s to 9 s a clock. The whole
modulator under the settings of ``signoff/smash.toml`` (gear, ``reltol=1e-4``,
``trtol=1``, ``itl4=100``, ``vntol=1e-4``, ``rshunt=1e9``, 20 ns step limit) ran 24
clocks once and stopped at 17 us to 24 us in seven of eight ``sine_split`` segments.
Two 150-clock runs stopped at 24 us and 32 us. The stops move with the step history and
with the linear solver's pivoting, not with the circuit's state, which points at the
convergence of the kit's transistor model in ngspice rather than at a fault of the
circuit. In the smallest case that stops, four flip-flops at ``reltol=1e-3``, an internal
stack node between two off NMOS devices had drifted to -77 mV over 20 ns steps before the
clock edge at which Newton failed, and the stop named that node. The same chain of the kit's other
flip-flop (sg13g2_dfrbp_1) stopped at the same clock edge. Holding every node with
``rshunt=1e8`` let that case finish 80 clocks, and is the setting of ``bench/long.toml``.
Under it all eight ``sine_split`` segments stopped, between 25 us and 54 us (22 to 81
clocks after rst_n rose), six of them naming rst_n. Runs of 150 clocks with
``reltol=1e-3`` and ``trtol=50``, or with trapezoidal integration, stopped sooner.
The block benches of CI finish under the settings of ``signoff/smash.toml``.

The runs start from zero with ``uic`` and a 1 us supply ramp, because the operating point
of the clocked loops needs source stepping and took three minutes.

Sign-off run
------------

``signoff run signoff/smash.toml -j 3`` took 19 minutes on this machine while eight other
ngspice runs shared its cores, with the two planted faults taking 169 s of it. The whole
of ``.ci/run`` on a fresh clone, with an empty HOME and three other ngspice runs on the
machine, took 9 minutes 55 seconds: 493 s for the rows and 75 s for the faults. A second
one, with six other ngspice runs on the machine, took 10 minutes 55 seconds.
