Design review
=============

The plan was reviewed before any circuit existed, and again by a second reading of the
plan and the specification. The table keeps each finding that held for the plan, the fix
that was taken, and the test or run that now covers it. A run named here is a bench of
``signoff/smash.toml`` unless it says otherwise. "Not yet" means the covering part is not
built, and the item is on ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 5 32 8 30 25

   * - Id
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Full scale equal to the DAC range overloads the modulator at fast_hot, where rppd is
       10% low and the input current exceeds the DAC range.
     - high
     - DAC range is 1.25 times full scale (code 1.6 at full scale, Iu = 1.56 uA, C1 = 7.6 pF).
     - ``overload`` (own row ``overload_recovery``), ``dc_transfer`` and the model's level
       sweep from -20 dBFS to 0 dBFS (``model``), each at every corner.
   * - R2
     - Mismatch between the two first-loop DAC cells adds the clipped part of the signal
       unshaped, which gives harmonics above about -4 dBFS.
     - high
     - ``dem`` assigns D1 and D2 to cells A and B with first-order mismatch shaping.
     - ``logic`` (Icarus bench of ``rtl/dem.sv`` and its gate netlist: assignment rule,
       A + B = D1 + D2, running sum within +-2), ``dac_match`` (own row ``dac_mismatch``
       over 12 fixed-seed samples), and ``model`` at every corner. The model takes the
       measured cell ratio plus three sigma of the kit's Pelgrom figures, not dac_match's
       samples, and is not run at 3% (``model_dac_mismatch`` on ``signoff/pending``).
   * - R3
     - Loop 2 with a2 = 1 sits on its stability boundary, and a pole leaves the unit circle
       at slow_cold.
     - medium
     - a2 = 0.75 (Rz2 * C2 = 1.5 Ts). The Q2 threshold ladder carries a copy of the bias
       current through rppd, so a2 holds over resistor corners (second review, case 1).
     - ``sine`` prints U2's peak against three Q2 steps (stretch row ``u2_swing``).
       ``model`` computes loop 2's poles from the sampled loop-2 pulse response and the
       Q2 threshold of each corner, and fails above 0.8.
   * - R4
     - Small-signal benches have no DC operating point, because C1 and C2 are open at DC.
     - high
     - ``stb_loop1``, ``stb_loop2`` and ``noise`` close a DC servo on the bench's input
       source and fail unless the integrator outputs sit within 50 mV of balance with the
       key devices saturated.
     - ``stb_loop1``, ``stb_loop2`` and ``noise`` print ``op_ok`` at every corner. Loop 2
       is broken in a probe copy that ``scripts/probe_copies.py`` writes from the circuit
       files, and ``tests/test_probe_copies.py`` fails when it is stale. ``smashadc.stb``
       breaks the extracted loop1 of each run at opamp1's output stage
       (``tests/test_stb.py``). The run with 3 mV of added input offset is not yet made.
   * - R5
     - A short record cannot see HD2, because a tone in bin 1 puts HD2 inside its own
       Hann main lobe.
     - medium
     - The sine tone sits on bin 3 of a 2560-sample record (2.4 kHz), so HD2 (bin 6) and
       HD3 (bin 9) land in band clear of the tone.
     - ``tests/test_spectrum.py``: HD2 at -60 dBc reads 60 dB or less.
   * - R6
     - Noise on the DAC bias lines adds coherently over all elements at code +2.
     - high
     - Bias-line diodes and mirrors are at least four times a DAC device. The noise bench
       holds codes +2 and 0 and prints the worst, with the bias lines' share.
     - ``noise`` at every corner (``input_uvrms``, ``dacbias_uvrms``).
   * - R7
     - A gap between DAC turn-on and turn-off loses a charge on every pulse, which follows
       pulse density and becomes distortion.
     - medium
     - Each DAC cell drives its hi, lo and zero switches through equal gate depths, so
       turn-on and turn-off match within 0.1 ns.
     - ``dac_match`` (own row ``dac_edges``) at every corner, and ``model``, which takes
       dac_match's charge error of a pulse at the same corner.
   * - R8
     - The CI run did not close on the plan's count of whole-modulator runs.
     - high
     - Offset takes dc_transfer's zero point, power comes from the typical sine run and the
       mismatch run has 12 samples.
     - The cost of a whole-modulator clock and its profile are in ``doc/runtime.rst``. At
       0.9 s to 2.0 s a clock against the plan's 0.4 s, depending on the host, the
       sign-off run with the sines and the 12 mismatch runs takes 47 to 105 minutes
       against its budget of 75 (see C3 and D2).
   * - S1
     - The quantizer ladder divided vdd, so at slow_cold the Q2 spacing fell against a fixed
       I2 while Rz2 and C2 rose, and loop 2 approached a pole at -1.
     - medium
     - Each quantizer takes a copy of the bias current (``iref``) through rppd, so its
       thresholds track Rz2 and I2.
     - ``stb_loop2``, the loop-2 transient of the design notes, and the pole check of
       ``model`` with the measured Q2 threshold at every corner.
   * - S2
     - The start-up row passed when a node settled in a wrong state, because it measured
       only the time to reach each node's own final value.
     - medium
     - ``startup`` compares each bias node with its level from the operating point and each
       common-mode node with vdd/2, fails on any node that ends more than 5% away, and
       measures settling to the intended level.
     - ``startup`` (own row ``startup_levels``) at every corner.
   * - C1
     - A sine record joined from segments that each restart from reset reads about 50 dB
       whatever the circuit does, because every join adds an unshaped step of U1.
     - high
     - One continuous transient per corner, 2560 samples after settling. The segmented
       bench and its code were removed.
     - ``sine`` of ``signoff/smash.toml`` is one transient at each corner, in the sign-off
       run.
   * - C2
     - An unknown band at the clock bridge clocks dem twice when a timepoint falls inside
       it, which undoes the mismatch shaping.
     - medium
     - Every adc_bridge input of the co-simulated dem reads at one threshold, vdd/2.
     - ``sine`` saves the four cell codes and rebuilds the running sum of (B - A) from them
       (own row ``dem_sum``, within +-2, at every corner in the sign-off run), tested in
       ``tests/test_sine.py``.
   * - C3
     - The CI set at 2 s a clock needs about 110 of CI's 120 minutes.
     - high
     - Bring the cost of a clock to 1 s or less from its measured profile. Not reached
       with the sign-off settings, which are the only ones with no stop: the clock costs
       1.4 s to 1.5 s while eight runs share the cores on the host of those runs (see D2,
       and ``doc/runtime.rst`` for the other hosts).
     - ``doc/runtime.rst``: the cost per clock, its profile and the time of a clean CI run.
   * - C4
     - If the co-simulation fails to load, every code stays at zero and the DC rows read a
       perfect 0.000%. A reordered port list cross-wires the codes with no error.
     - high
     - A d_cosim warning in a run's log, or D1 or D2 never moving after the release of
       rst_n, fails the measurement. The instance's port order follows the module's.
     - ``tests/test_codes.py`` (a codes file that never moves and a log with a d_cosim
       warning must fail), ``logic`` (``port_mismatches`` from ``scripts/cosim_ports.py``,
       with ``tests/test_cosim_ports.py``).
   * - C5
     - One clean run does not show that the "timestep too small" stops are gone.
     - medium
     - Find the cause of each stop and fix it. Found two: ngspice's PULSE source lost the
       breakpoint at the end of about half the rising edges after 2^-11 s, so one step
       spanned the clock buffers' switching; and steps of 0.15 ns to 0.25 ns through the
       comparators' decisions made Newton diverge at slow_cold. The rig's clock is a PWL
       that repeats from its low phase, with flat points that restart the step while the
       comparators decide.
     - The soak and the sign-off run of ``doc/runtime.rst``, ``tests/test_clock.py``.
   * - D1
     - CI judged no sine and no mismatch run, so a change that stops the modulator
       converting at a corner would pass.
     - high
     - The sines (one continuous record a corner) and ``dc_zero`` (12 seeds) run in the
       sign-off run.
     - ``function_typical``, ``function``, ``power`` and ``offset_mismatch`` in the
       sign-off run of ``doc/runtime.rst``.
   * - D2
     - The cost of a clock puts the sign-off run with the sines near 86 minutes against
       75.
     - high
     - Loop 2's DACs take ``dac_cell2`` without the edge-balancing gate level, and the
       parallel bias diodes become multi-finger devices (5% of a clock). ``dc_transfer``
       runs its points one at a time, so no more runs than cores share the machine.
       Looser settings were measured and not taken, because each has stopped a run.
     - ``doc/runtime.rst`` (cost per clock alone and under load, the time of the sign-off
       run). ``cost`` stays on ``signoff/pending`` while the run exceeds 75 minutes.
   * - D3
     - reset_recovery could never judge fast_hot, because the settled record's own
       16-clock means spread 0.109 against a tolerance of 0.1.
     - medium
     - The tolerance is the spread of the settled running means, with 0.1 as the floor.
     - ``tests/test_recovery.py`` (the fast_hot limit cycle as a known-answer case),
       ``reset_recovery`` at every corner. fast_hot reads 21 clocks against 20, set by
       U2, and the row is pending.
   * - D4
     - A co-simulation time reversal voids a run at random, and CI holds about 40
       whole-modulator runs.
     - medium
     - d_cosim backs ngspice up when the step holding a clock event ends more than its
       delay after it, and a rejected retry leaves Icarus ahead. dem's 0.3 ns now sits
       0.01 ns in the input bridge and 0.24 ns in d_cosim, so the step after the bench
       clock's falling edge stays inside the delay at every corner. ``tests/test_codes.py``
       voids a run on each such message.
     - The sign-off run, with no void (``doc/runtime.rst``).
   * - D5
     - Loop 2 is less damped at fast_hot: excess noise from 400 kHz to 600 kHz and U2
       peaking at 0.50 V.
     - medium
     - The poles from loop 2's sampled pulse response were 0.72, 0.77 and 0.65 at tt,
       slow_cold and fast_hot, so damping was not the cause. The Q2 step was 22% above
       its 150 mV, because ib_q2 gave 1.84 uA. ib_q2 is trimmed to 1.5 uA, and C2, Rz2 and
       Cz are scaled to keep k2 and a2 in steps, so U2 shrinks in volts by 0.83
       (``doc/notes/modulator.md``).
     - ``sine`` (stretch row ``u2_swing``) and ``reset_recovery`` at every corner. The
       noise rise at fast_hot remains and is on ``signoff/pending``. ``model`` checks loop
       2's poles at every corner.
   * - D6
     - The slow_cold SQNDR (79.25 dB, HD3 at -79.4 dBc) may be the simulator's step error.
     - medium
     - Run the slow_cold sine at ``reltol=1e-4`` and find the source if the circuit's own.
       It read 75.7 dB with HD3 at -75.9 dBc on f4f59ff, and 78.5 dB with HD2 at -81.9 dBc
       and HD3 at -81.3 dBc on 36dd667 with the extracted loop1, so the distortion is the
       circuit's. Its source is not found.
     - ``make sine-precise CORNER=slow_cold`` on f4f59ff (``doc/runtime.rst``), and on
       36dd667 as reported in the fourth review of the architecture (E7). Not yet mended.
   * - L1
     - Routing that differs between the two legs of the drawn loop1 puts wiring capacitance
       across one C1 and not the other, which turns a common-mode input into signal.
     - medium
     - The legs are routed as mirrors, so the capacitance across each C1 agrees within
       1.5 fF of 86 fF (``doc/notes/layout.md``).
     - ``cm_rejection`` of ``signoff/loop1.toml`` on the extracted core at every corner
       (at least 60 dB), with a C1 leg one unit short as its planted fault.
   * - L2
     - A logic edge coupled into the DAC elements' drains, or a +1 logic net beside a -1
       net, gives +1 and -1 pulses different charge, and so second-harmonic distortion.
       The first drawn core read HD2 at -56.5 to -66.3 dBc in the sine for this reason.
     - high
     - The DAC switches have a row of their own, their drains are routed between static
       lines, and the +1 and -1 logic nets lie on either side of the zero-state nets
       (``doc/notes/layout.md``).
     - ``pulse_symmetry`` of ``signoff/loop1.toml`` (at most 0.2% of a step per pair)
       at every corner, and ``function_typical`` and ``function`` in the sign-off run.
