.. ----------------------------------------------------------------------------
.. design_review.rst    Review findings of the architecture and their tests
.. ----------------------------------------------------------------------------

=====================
Elmtick design review
=====================

1. Findings
===========

The architecture was reviewed against the specification before design, by working concrete failing cases through it. Each finding below has its failing case, its severity, the fix taken and the test or run that covers it. A test named here and marked *pending* is listed in ``signoff/pending`` until it runs in CI.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - C_L1 turned off at X1's crossing leaves X2 off its mean by the lag of 17 to 32 degrees, and the mean then moves by 6.7 times that offset (24 to 177 mV).
     - blocks dc_step
     - C_L1 is split into C_L1A and C_L1B, which leave on successive CLK_XO edges (falling, then rising) and cancel for any lag. Both join at a falling edge.
     - dc_step at every corner, with toggles at mu 0.1, 0.5 and 0.9. The planted fault ``tests/faults/cl1_same_edge.patch`` turns both parts off on one edge and must fail dc_step.
   * - 2
     - X1's load differs by about 1 pF between the states, so the gate swing changes by 13.7 % and the rectification shift moves the DC level by 8 to 29 mV.
     - blocks dc_step
     - C_LX switched onto X1 together with C_L1A keeps X1's load equal in both states.
     - dc_step reports the settled step (periods 8 to 15 after a toggle) as well as the adjacent one.
   * - 3
     - Without amplitude control the drain reaches triode and state-0 clipping moves the DC level at each toggle.
     - blocks dc_step and drain headroom
     - xo_alc holds the gate amplitude near 100 mV and gives full bias at zero amplitude.
     - tcxo_short prints A1 and the drain trough at every corner. The ALC loop's phase margin belongs to model_trim (pending).
   * - 4
     - Load states read at the small-signal gm give a span 2.5 times too large and a model that misses by 41 ppm.
     - blocks frequency_error
     - pierce_ac solves Gm_crit(mu) from the mu-weighted energy balance and reports f0(mu), f1(mu) and the smaller span of mu 0.1 and 0.9.
     - pulling_span in pierce_ac. The comparison with a steady-amplitude transient at mu 0 and 1 is pending.
   * - 5
     - The 20 MOhm rppd acts as a distributed line whose end conductance costs about 90 kOhm at X1, so rneg1 falls below 3 at ss_cold.
     - blocks rneg_state1
     - The amplifier gm is raised for the line loss, and the resistor is drawn narrow as 16 segments with a centre tap.
     - pierce_ac rneg1_ratio at ss_cold on the segmented schematic.
   * - 6
     - Capacitor corners push the needed mu outside 0.1 to 0.9.
     - blocks frequency_error at the extremes
     - The crystal is centred at mu 0.75 at 25 C, and a fast part is brought down by pulse swallowing.
     - frequency_error at ss_cold and ff_hot, and the logic bench (both pending).
   * - 7
     - Small test codes hide the mismatch of the table's largest codes.
     - degrades bit_density_mismatch
     - The modulator bench uses a = +8 or -8 with b solved from its own Ia/Ib, and the unit devices are about 180 um2.
     - bit_density_mismatch with those codes (pending, see section 2).
   * - 8
     - Two start states of one modulator give densities 0.0078 apart over 256 clocks.
     - degrades bit_density and model_agreement
     - Every counted window starts from a defined state: integrator reset, accumulators at zero and the first feedback fixed.
     - The RTL's window start, and model_agreement from the same start (pending).
   * - 9
     - The first CI budget summed to about 250 core-minutes.
     - blocks CI on a 2-core machine
     - Whole-circuit runs use trap, only measured nodes are saved, and the first circuit measures every bench's CPU time.
     - The README's table of bench times. The measured cost is far above the budget (section 2).
   * - 10
     - A healthy oscillator started 10 % high relaxes by up to 6 % in 2048 periods, against a limit of 0.95.
     - degrades whole_oscillation
     - The start state is found by a search in the deck within 2 %, and the residual is printed.
     - tcxo_short and tcxo_long print the start residual.
   * - 11
     - Three figures of the first architecture text were wrong.
     - editorial
     - Corrected in the architecture.
     - none needed
   * - 12
     - Source-sink mismatch of 0.05 % puts about 17 pA of common-mode current into the integrator inputs every clock, which over 3776 clocks between resets could drive the inputs to a rail. DUMP had no driver.
     - blocks compensation in use
     - The integrator restores its input common mode every clock, and its VCM output drives DUMP.
     - The integrator's own transient with 17 pA and 170 pA of common-mode current (``benches/integrator_cm.sp``, run at tt during design). Its row in the project's configuration is pending, and the measured Ib source-sink mismatch of 2 to 4 % makes nanoamps of common-mode current, far more than the 17 pA case.
   * - 13
     - Pulse swallowing with beta = 50000 makes the one-second frequency jump by 30.5 ppm, which an average-frequency model would not show.
     - blocks frequency_error in the last stage
     - Only beta values for which beta - 1 divides 32768 are allowed, and mu takes up the remainder. model_trim must time 32768 real output pulses from any starting phase.
     - model_trim and the logic bench (pending, both not built yet).
   * - 14
     - A 1 ms supply ramp can start the bias cell through displacement current into the large mirror gates, hiding a dead start-up circuit that a 1 s ramp would show.
     - degrades bias_startup
     - bias_start ramps the supply in 1 ms and in 1 s, with the DAC's gates as load, and reports the worse of the two.
     - bias_start at every corner.

2. Review of the first circuit and of the bench sets
===================================================

The first circuit was reviewed as transistors, and the split of the benches into sets was reviewed after it. The table keeps the review's numbering. Runs named here are listed in ``doc/long-runs.md`` or were made in CI, and a row marked *pending* stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 12
     - With xo_alc stealing all it can, the Pierce current bottoms out at 33 nA at ff_hot, because the ALC's output mirror leaks 8 nA with its gate near 0 V. The regulator reaches the critical gain only above mu 0.83, and below it the drain clips (91 mV trough, 28 mV step).
     - blocks dc_step and the drain trough at ff_hot
     - None yet. The regulator must reach about 1 % of full bias when hot, by a series cut-off or a less leaky mirror, with the PTAT full scale capped.
     - dc_step at ff_hot (28.0 mV adjacent in a design run, pending) and the drain_trough row of tcxo_smoke at every corner (pending).
   * - 13
     - The formula took Ia/Ib from a replica unit with its own mismatch, worth a sigma of 0.011 at a = 8.
     - fails bit_density_mismatch
     - The modulator, smoke and whole-circuit benches take Ia and Ib from the bias cell's PTAT and VBE/R resistor strings over their unit counts (4 and 8). This showed that the DAC's units run below the defining currents (Ia by 3.1 %, Ib by 1.8 % at tt) and that the Ib units follow M13 of bias_npn with a ratio sigma of about 3 %.
     - dac_mismatch_sigma at every corner in CI (0.056 to 0.074, pending) and the modulator's bit_density rows in the design runs.
   * - 14
     - At ff_hot the 12u/0.3 and 8u/0.3 C_L1 switches leak 6 and 4 nA into X2 in state 1 only, which moves both DC levels by 8 to 10 mV.
     - degrades dc_step at ff_hot
     - None yet. Shorter switches and equal dummy gate area driven the other way are planned.
     - dc_step at ff_hot (pending).
   * - 15
     - DIBL of the 0.45/0.13 amplifier moves the DC level with the drain swing by 5 to 6.5 mV at ff_hot.
     - degrades dc_step
     - None yet. A cascode on the drain, or a longer device with its threshold set another way.
     - dc_step at every corner (pending).
   * - 16
     - VREP is AC-grounded by the precharge capacitors only in state 0, so the slicer's crossings move with the state and about 5 mV are left at tt.
     - degrades dc_step at tt and ss_cold
     - None yet. A fixed capacitor on the reference in every state, or a separately filtered copy for the slicer, then C_L1B retuned.
     - dc_step at every corner (pending).
   * - 17
     - Long transients stopped with 'timestep too small' at free-running edges, because the kit's PSP103 has no Newton limiting.
     - blocks every long row
     - Every fast node of the slicer chain, the comparator, the integrator's switch logic and the C_L1 drivers carries its estimated wire load, the slicer's starved rails and outputs and the comparator's set-reset nodes carry MIM capacitors, and the logic's outputs reach the switches as cell edges. A second cause was found: ngspice backed up steps behind the co-simulated logic's time at clock edges. Every bench puts a time point on each clock edge that the logic takes: the modulator bench from a dummy pulse source, the whole-circuit benches from a dummy bridge on the logic's clock, and the power bench from an event bridge that hands the slicer's edge to its clock root. Each long bench prints its rejected time points.
     - dc_step at every corner in CI, and the 256-clock modulator runs at tt in ``doc/long-runs.md``. tcxo_short still stops in the comparator's latch. The power bench ran to its end in two of six runs at tt (1fa01b9 and a step variant); the other four stopped at comparator decisions, at PH1's first fall and at a slicer edge (pending).
   * - 18
     - The first bench budgets assumed 1 to 3 us for a device evaluation, against 11 us measured, so a full sign-off was near 55 core-hours.
     - blocks CI and the full sign-off
     - Three bench sets (ci, full, whole), the DAC's switch decode moved into the logic, bridges in place of buffer cells, two fewer logic edges per modulator clock, and the modulator-only tolerances.
     - The CPU total that ``.ci/run`` prints, and the README's bench table.
   * - 19
     - The whole-circuit benches used a vector out of scope after the transient, so they would end without figures.
     - blocks the whole-circuit rows
     - The benches take every value they need after the transient from variables set before it, and quit without figures when the transient ends early.
     - tcxo_smoke prints its figures at every corner in CI.
   * - 20
     - The comparator was clocked on the edge that ends the steering, so it sampled the integrator while the DAC's turn-off transient was still moving.
     - degrades bit_density
     - The comparator is clocked at the rising XO edge after the steering ends, half a period later.
     - The modulator bench at tt (design runs) and modulator_smoke at every corner in CI. The logic bench's check of the phase order is not built yet.
   * - 21
     - With bit_density pending for CPU, a 1.5 % unit-ratio error would leave CI green, because a plain 32-clock count resolves only 1/32.
     - blocks the rule on met rows
     - The CI smoke benches report the density corrected by the integrator's change of state, held to 0.01, and a 20-seed operating-point check holds the DAC's static mismatch.
     - modulator_smoke_density, tcxo_smoke_density and dac_mismatch_sigma at every corner in CI.
   * - 22
     - The CI rows at their targets added to about 210 core-minutes before build, flow, layout checks and faults.
     - blocks CI on a 2-core machine
     - ``.ci/run`` prints its CPU and fails above 200 core-minutes, and power runs in the full set.
     - The CPU total that ``.ci/run`` prints.
   * - 23
     - tcxo_long with the cure comes to about 260 to 315 minutes, so a full set with it would not fit a day.
     - blocks the long runs
     - tcxo_long runs only in the whole set, the release run.
     - The README's bench table.
   * - 24
     - Over 128 XO periods a dead amplifier loses only 1.2 % of amplitude, inside a 2 % start tolerance, and an 8-clock density has a quantum of about 0.13.
     - blocks the whole-circuit check in CI
     - tcxo_smoke starts within 0.2 %, holds the envelope's change over its second half to -0.3 %, and reports the residue-corrected density. Its start is found with the modulator running and C_L1 switching, because the running circuit settles below the reset state's amplitude.
     - tcxo_smoke_start, tcxo_smoke_envelope and tcxo_smoke_density at every corner in CI.
   * - 25
     - The remaining blocks and benches, with runs of hours each, were too much for one build step.
     - blocks progress
     - They are built in six steps, each with at most one long run.
     - CI at the end of each step.
   * - 26
     - Three rows that recorded runs miss read as not run, and the Pierce figures named no load on X1 and X2.
     - misleads users
     - Written as not met; the pins' load stated.
     - README section 4.

3. Cost of the benches
======================

The architecture's CI budget assumed about 1.1 us for each device evaluation. On this machine the kit's PSP model costs about 11 us for each evaluation and about 4.5 Newton iterations for each time point, so a time point of the modulator bench costs about 20 ms. These figures come from design runs of the modulator deck at tt on the schematic, which ``doc/long-runs.md`` lists. Section 5 of the README gives the measured figures and the benches that CI cannot hold.
