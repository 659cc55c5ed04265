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

2. Cost of the benches
======================

The architecture's CI budget assumed about 1.1 us for each device evaluation. On this machine the kit's PSP model costs about 11 us for each evaluation and about 4.5 Newton iterations for each time point, so a time point of the modulator bench costs about 20 ms. These figures come from design runs of the modulator deck at tt on the schematic, which ``doc/long-runs.md`` lists. Section 5 of the README gives the measured figures and the benches that CI cannot hold.
