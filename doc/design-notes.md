# Elmtick design notes

Each failure met while designing is kept here with its cause and fix. The figures come from runs of the named benches (or of private copies of their decks) on the schematic at the stated corner during design, not from CI, unless a note says otherwise.

## 1. Logic in d_cosim

**Icarus under d_cosim hangs at the first clock edge.** A flop on the falling edge of a clock whose rising edge drives other flops stopped ngspice at the first rising edge after reset, in a module of three lines as in the full control logic. The same module ran in plain Icarus. Fix: the benches run the RTL in Verilator through ngspice's vlnggen.

**Verilator ports wider than 32 bits are garbled.** The shim of vlnggen tests each bit with a 32-bit integer shift, so bits 32 and above of a 36-bit output came out wrong. Fix: the wrapper has one 26-bit input and two outputs of 10 and 26 bits. Verilator's header orders them by size, and the Makefile checks that order before a bench uses it.

**Two Verilator libraries in one ngspice run crash it.** Both libraries define the same class names, and the second instance faulted on loading. Fix: one library, as above.

**The logic's time runs ahead in long runs (open).** In a 100 ms modulator run the d_cosim instance reported 39 times that its time (in steps of about 2^-20 s) was up to 1 us ahead of the simulator's, once with an output scheduled at a negative delay. The steering window is ratio-metric, so the density should not move, but the edges of the logic's outputs can be late by up to 1 us.

**The logic was still backed up in the whole circuit.** The slicer's edge is found by the adc_bridge at the first time point past the crossing, and the logic takes it 3 ns later (the adc_bridge's 1 ns and the clock buffer's 2 ns). No time point lies there, so the edge falls inside a step. d_cosim runs the logic when a step is accepted and cuts the step back to 0.33 ns past the edge when its outputs change. That retry starts inside the slicer's own edge, and when the step control cuts it again to a point before the edge, the logic is left ahead by up to 3 ns and d_cosim prints 'XSPICE time is behind vtime'. A 20 ns clock delay made this three times as frequent. Fix: a dummy dac_bridge on the logic's clock sets a breakpoint on every edge that the logic takes. Every logic output then crossed mid-supply 4.08 to 4.12 ns after the slicer's edge was found (71 XO periods, copy of ae70d0c's deck with the bridge). The table lists 231-period copies of the tcxo_short deck at tt with one start trial and 12 modulator clocks. With and without the bridge, cd0cbca's deck gave the same 12 decisions, with densities within 0.00002. The CPU figures vary by about 10 % with the machine's load.

| Deck | Change | Backups | Rejected time points per 100 XO periods | Outcome | CPU per XO period |
|---|---|---|---|---|---|
| ae70d0c | none | 16 | 4675 | ended | 4.0 s |
| ae70d0c | clock delay 20 ns | 52 | 4679 | ended | 3.9 s |
| ae70d0c | bridge | 0 | 4679 | ended | 3.9 s |
| cd0cbca | bridge removed | 16 | 4632 | ended | 3.8 s |
| cd0cbca | as committed | 0 | 4614 | ended | 3.4 s |
| cd0cbca | bridge, clock delay 20 ns | 0 | 4456 | ended | 3.4 s |

## 2. Benches

**ngspice keeps no vector for a `.meas` card.** Figures that the control section combines are measured there with `meas`, after the transient.

**The cost of a time point.** The kit's PSP model costs about 11 us for each device evaluation here, and a modulator time point takes about 4.5 Newton iterations, so 330 devices cost about 20 ms for each time point (bias, DAC and 39 buffer cells, with stand-ins for the integrator and comparator, at tt). A pulse clock with 20 ns edges adds two breakpoints at each edge and costs about 36 time points for each XO period, against 22 for a digital clock at the logic's input. Fix: the modulator bench clocks the logic model from a digital source. The analog blocks still see every logic output through an sg13g2 buffer with its real edges.

## 3. Bias cell and DAC

**Wide single-finger groups carried too little current.** The model's narrow-width shift let a 64 um PMOS drawn as one finger carry about 3 unit currents instead of 16. Fix: each binary group is one device of k unit-width fingers (ng = k), never a copy with m.

**Long NMOS leak at ff_hot.** Low-threshold long NMOS devices leak nanoamps at zero gate voltage when hot, and NMOS start-up kicks took 2.9 nA from the mirrors. Fix: the kicks are PMOS, and an NMOS serves only as the leakage pull-down of the start node.

**A MOS capacitor leaked into IB_N.** A 400 um2 PMOS capacitor with 1.2 V across it leaked about 100 nA. Fix: the loop capacitor is a cap_cmim.

**Gate leakage of the DAC loads the gate lines.** The DAC's gates draw 8 to 15 % of a one-unit reference through tunnelling, so sources and sinks disagreed. Fix: the PTAT mirror itself is the IA_P line, and the IA_N and IB_P references run at four units. The Ib sources still run 2.2 % (tt) to 4.3 % (ff_hot) below the sinks, which is common-mode current into the integrator and DUMP.

**The VBE/R loop oscillated.** A long mirror put a pole near the loop's crossover. Fix: 5 um mirror length, a 15 pF dominant pole on IB_N and Q3 at 1.5 nA.

**A second zero-current state.** Leakage of M18 held VBE_GATE just below VDD with the loop off. Fix: Q3's collector load is fed from the PTAT line.

**The operating point failed at ss_cold.** Cascoded diode references, an inverter start-up in the VBE loop and gate leakage comparable to a 0.4 nA collector bias each stopped it. Fix: plain diode references, no inverter start-up, Q3 at 1.5 nA.

**Timestep too small on the supply ramps.** Self-heating of the npn13G2 gave a NaN near zero current, and Q3 saturated deeply. Fix: selft = 0 on the bipolars (their power is picowatts), gear with reltol = 1e-4 for the ramps, and a weaker kick.

**The start node followed the supply.** At ss_cold the START node coupled up with VDD during the ramp and the kick never fired. Fix: 216 fF cap_cmim from START to VSS.

**The start-up circuit is needed at ss_cold.** Without it the 1 s ramp fails at ss_cold. At tt and ff_hot PMOS leakage starts the core by itself, and the 1 ms ramp fails at tt without it. The bench therefore runs both ramps at every corner and reports the worse.

## 4. Integrator and comparator

**NMOS mirror ratios were twice too large.** Narrow-width effects and DIBL at nanoamps gave a 134 nA tail instead of 60 nA. Fix: 1 um unit fingers, finger counts set at tt.

**DC gain of 64 to 68 dB.** The lv NMOS Early voltage is only 1 to 2 V at nanoamps, even at 8 um length. Fix: gain-boosted NMOS cascodes and 3 um PMOS cascodes, now 78.7 dB or more.

**The booster starved the sink at ff_hot.** It set the sink's drain-source voltage to 80 mV, for 70.5 dB and a weak common-mode loop. Fix: a 0.15/40 um booster input device, whose higher gate-source voltage lifts the sink.

**The switched-capacitor CMFB started uncharged.** From an operating point with RST low, the output common mode sat 0.36 V low for several clocks. Fix: RST drives the outputs to VCM and the CMFB node to its reference, the sense and refresh capacitors are equal so the error halves each clock, and the logic holds RST and PH1 high while it is in reset.

**C_INT could gather common-mode charge.** Fix: in PH1 both C_INT are disconnected and joined in a ring with one node at VCM, which keeps only their differential charge, and the summing nodes are switched to VCM. With 17 pA and 170 pA of common-mode current into both inputs for 260 clocks, the input common mode at the end of PH2 moved by -0.57 mV and +1.47 mV between clocks 131 and 259 (``benches/integrator_cm.sp`` at tt).

**Gate tunnelling of the CMFB switches at ff_hot.** 74 pA for each switch held the output common mode 46 mV low. Fix: minimum NMOS-only switches on that node and 1 pF capacitors.

**VCM sagged during RST at ff_hot.** The OTA's common-mode mismatch flowed into the VCM buffer. Fix: the buffer's tail is doubled to about 25 nA, which also takes the DAC's DUMP mismatch.

**The latch reset Q at the falling CLK edge.** Fix: a set-reset NAND latch gated by CLK.

**Wrong or metastable decisions in ngspice.** The simulator held the latch at its balance point or flipped it, as gear damps the growth and trap rings at large steps. Fix: starved tails and 50 fF on the first stage and latch outputs. Decisions are trusted only with gear and trtol = 1, or with steps of 5 ns or less while CLK is high. The modulator bench runs gear. The whole-circuit benches must run trap for the crystal, so their decisions carry this risk.

## 5. Oscillator

**Long sg13_lv NMOS have a low threshold.** At 1 um or more, VGS is about 0.2 V at 200 nA, so X2 bottomed out. Fix: the amplifier is 0.45/0.13 um, whose higher threshold holds X1 near 0.3 V at tt.

**Current density depends on finger width.** Mirror ratios were off by 2 to 3 times. Fix: every ratio is built from equal fingers with ng.

**Gigaohm MOS bias resistors failed.** Their resistance spread 3000 times over the corners, leakage moved the detector bias, and the operating point failed at ss_cold. Fix: the ALC detector and the slicer compare X1 with VREP directly, so both cells have a VREP port that the architecture did not give them.

**A source-stepped operating point loses crystal amplitude.** After it, the trap transient lost about 10 % of amplitude each millisecond, a numerical artefact. Fix: itl1 = 1000 with .ic or .nodeset, and the log is checked for source stepping.

**The ALC latched at full bias.** At a fixed motional current the gate amplitude falls as gm rises (through C0), so a steep ALC ran away with X2 clipped. Fix: a gentle steal mirror (20 times, reference ratio 1.3) keeps the loop's slope below 1.

**Gate tunnelling into X1.** An 8/0.3 um C_LX switch leaked 0.3 nA (tt) to 3 nA (ff_hot) into X1, VREP fell below X1's mean and rneg1 fell to 1.08 at ff_hot. Fix: each half of C_LX has a 1/0.13 um switch (M5 and M7 of cl1_switch). An operating point of that device alone at ss_cold, with its gate at 1.08 V and its source at 0.37 V (the ss_cold VREP), gives 5.6 kOhm, above the 3 kOhm of the architecture's load table, and that loss is inside the rneg1 figure.

**The ALC leaked at zero amplitude at ff_hot.** The steal device cut IBIAS_XO. Fix: stacked diode and steal devices.

**Slicer edges broke the transient.** Capacitive positive feedback and fast starved edges made trap ring into 'timestep too small', and drain kicks on IBIAS_SL upset the bias cell. Fix: no feedback capacitor, and the mirror gates isolated by rppd and capacitors.

**Trap damping.** xmu = 0.49 damps the crystal at 130/s against the ESR's 3/s, so crystal benches run pure trap.

**Timestep too small in the bias cell's npn.** In the whole-circuit transients, with the slicer switching, the npn13G2 of the PTAT core stopped trap runs at random times (166.5 us in one power run at tt, reproducible). Gear, rshunt = 1e13, itl4 = 100 and a 216 fF capacitor on VBE1 did not help, and tighter abstol, reltol or trtol only moved the stop later. The slicer driving every flop of the synthesised logic without a clock root made it worse, so the power bench puts one sg13g2_buf_4 at the root. Section 7 gives the cause and the fix.

## 6. DC step of the C_L1 switch

**CLK_XO pulsed at the turn-off of C_L1A.** The precharge of C_L1A and C_LX dumped the charge trapped at turn-off onto VREP, which is the slicer's reference, and CLK_XO rose again 0.34 us later. C_L1B then left with C_L1A, as in the planted fault (15 to 24 mV). Fix: every precharge starts when C_L1B leaves, and C_LX is split into two 0.5 pF halves that leave with C_L1A and C_L1B.

**The ALC and the bias loop rang after each toggle.** The ALC's reference stack sits on VREP, which carries 19 mV of ripple in state 1 and 0.4 mV in state 0. With a 20 pF filter, X2's mean rang by 18 mV over about 30 periods. Fix: the VFILT capacitor is 100 pF, which moves the ALC pole to about 20 Hz, and the settled step at tt fell from 25 mV to 6 mV or less.

**The two-part turn-off left a residue.** The harmonic-mean rule for C_L1B assumes C_X2 = 6 pF, but X2 also carries C0 to an X1 in antiphase, line and device capacitance, and a drain-swing shift of the NMOS current. At tt, C_L1B of 4.6, 6.4, 8.6 and 13 pF gave turn-off steps of 14.1, 12.5, 10.3 and 7.5 mV. Fix: C_L1B = 13 pF and C_L1A = 27 pF, so C_L1 stays 40 pF and the span is unchanged. ss_cold still needs more (13 to 16 mV).

**The start transient reached the toggles.** Only VFILT had an .ic, so the X1 and X2 DC levels started away from their running values and took about 200 periods to settle, and steps of up to 116 mV were read. Fix: the start search carries X1, X2, VREP and VFILT from one trial to the next and restarts each trial at a current peak. At tt the start is steady from the first period, with a residual of 0.0008.

**X2's level depends on the state at ff_hot (open).** The settled X2 mean differs by about 26 mV between the states, which fits the 91 mV drain trough with the NMOS leaving saturation in state 0. It needs more drain headroom, by a lower A1 at ff_hot or a higher X2 level.

**The start search did not reach the corners.** With the slower ALC, four trials of 24 periods from the tt guesses stopped 45 to 72 % off the ss_cold and ff_hot states. Fix: first guesses for each corner (section 7).

**gmin = 1e-15 broke the operating points.** It cured one abort of the power bench, but pierce_ac's bias sweep at ff_hot and the power bench's operating point then failed to converge, and dc_step still stopped in the npn13G2 about one run in three. Fix: back to the default gmin, and the stops are cured as section 7 describes.

## 7. Transients that run to their end

The stops reported as 'timestep too small ... xbias.xq1' come from the free-running edges of the slicer chain, and the bias cell's npn13G2 is only named in the message. The kit's PSP103 has no Newton limiting, so a node of a few fF that is carried across its swing in one time step can throw the iterate to NaN, and ngspice then retries the step from that NaN until the step falls below its minimum. The default charge tolerance does not see such nodes. The fix lets the step control see every edge: each fast node of the slicer chain and of the C_L1 gate drivers carries its estimated wire load, and the slicer's starved rails P2 and N2 carry 100 fF and its outputs O2 and O3 20 fF as MIM capacitors, which stay in the circuit when it is drawn. The schematics give each value with its reason.

The dc_step runs below were made with `signoff sim signoff/elmtick.toml dc_step` at the stated corner on the schematics with these capacitors. Each is one ngspice run on one thread, and the CPU is that of the whole deck, start search included.

| Run | Corner | First guesses | End of the main transient | CPU | Start residual | step_mv adjacent / settled | Rejected / accepted points |
|---|---|---|---|---|---|---|---|
| 1 | tt | tt | 14.07 ms, its end | 8.6 min | 0.088 % | 11.1 / 4.8 mV | 20160 / not printed |
| 2 | ff_hot | ff_hot | 14.07 ms, its end | 9.9 min | 0.20 % | 28.0 / 29.9 mV | 21139 / 82666 |
| 3 | ss_cold | ss_cold | 14.07 ms, its end | 9.9 min | 0.049 % | 14.1 / 3.7 mV | 22466 / 82057 |
| 4 | tt | tt | 14.07 ms, its end | 9.4 min | 0.088 % | 11.1 / 4.8 mV | 20160 / 79507 |
| 5 | ss_cold | ss_cold, maximum step tclk/97 | 14.07 ms, its end | 10.2 min | 0.049 % | 13.9 / 3.9 mV | 22116 / 80456 |
| 6 | ff_hot | ff_hot, maximum step tclk/97 | 14.07 ms, its end | 10.3 min | 0.20 % | 28.0 / 29.9 mV | 21079 / 81466 |
| 7 | tt | tt, 32-period trials | 14.07 ms, its end | 10.4 min | 0.011 % | 11.0 / 4.8 mV | 20123 / 79309 |
| 8 | ss_cold | ss_cold, 32-period trials | 14.07 ms, its end | 11.2 min | 0.087 % | 14.1 / 3.8 mV | 22478 / 82231 |
| 9 | ff_hot | ff_hot, 32-period trials | 14.07 ms, its end | 11.5 min | 0.14 % | 28.0 / 29.9 mV | 21131 / 82649 |

Runs 1 and 4 differ only in what they log, and their figures agree to the last digit. Runs 5 and 6 used a copy of the deck with the maximum step changed from tclk/100, which moves every time point, because a stop depends chaotically on the path. Runs 7 to 9 are of the deck as it stands. About one time point in five is rejected, and the CPU rose from about 7 min to 9 to 11.5 min. The ff_hot step is the state-dependent X2 level of section 6, and the ss_cold adjacent step is the residue of the two-part turn-off that section 6 gives as 13 to 16 mV.

**The load on O1 raised the tt step from 9.4 to 11.1 mV.** The table gives dc_step at tt with parts of the loads left out of copies of the netlists.

| Loads in the run | step_mv adjacent / settled | Start residual | CPU |
|---|---|---|---|
| Ideal 100 fF on P2 and N2 and 20 fF on O2 and O3 only | 9.2 / 4.6 mV | 0.14 % | 8.5 min |
| All but the C_L1 gate-driver loads | 11.0 / 4.8 mV | 0.081 % | 10.1 min |
| All but the O1 and CLK_XO loads | 9.4 / 4.6 mV | 0.047 % | 9.7 min |
| All but the 5 fF on O1 | 9.4 / 4.7 mV | 0.0075 % | 10.1 min |
| All (run 4) | 11.1 / 4.8 mV | 0.088 % | 9.4 min |

Every one of these runs ended. The 5 fF on O1, which slows the pair's output at its 10 nA tail, delays the slicer and moves the residue of the two-part turn-off. C_L1B was set to 13 pF without that load, so it must be tuned again against the slicer's extracted delay (open).

**The start search reached only the tt state.** From the tt guesses, four trials of 24 periods stopped 45 to 72 % off at ss_cold and ff_hot. X1's mean there sits about 0.08 V above and 0.11 V below its tt level, and the ALC filter settles at 0.38 V and 0.19 V against 0.265 V. Fix: dc_step picks its first guesses by its supply (below 1.14 V the ss_cold state, above 1.26 V the ff_hot one). They are the end states of longer searches in a start-only copy of the deck: ff_hot after seven trials of the Newton search below, started from the tt guesses (residual 0.073 %), and ss_cold after ten trials of the deck's own search, started from an estimate of 310 nA and 0.36 V (residual 0.034 %). The search itself is unchanged, and each trial now also logs the filter's drift per period. Its residual is set by the growth fit, which scatters by about 1e-6 per period. With trials of 24 periods it ended at 0.088 % (tt), 0.049 % (ss_cold) and 0.20 % (ff_hot) in runs 2 to 4, and with 32 periods at 0.011 %, 0.087 % and 0.14 % in start-only runs and in runs 7 to 9, so the deck uses 32.

**A Newton search on the current and the filter together was dropped.** Each trial measured the growth and the filter's drift per period, and a Jacobian from two offset trials (10 % in current and 5 mV in filter), updated by Broyden's rule, gave a Newton step on both. From the tt guesses it reached ff_hot within 0.073 % in seven trials, but at tt it ended 1.5 % off and at ss_cold it ran away. Even at the steady state the filter drifts by up to about 1e-5 V per period, which the step read as a current error. At ss_cold the growth hardly depends on the current at a fixed filter voltage (about -2.3e-4 per period from 130 to 440 nA at 0.39 to 0.42 V), so the Jacobian was nearly singular there. At a fixed crystal current the filter settles within about 20 periods at tt (its drift changed by 0.048 per period for each volt of offset), so carrying it from trial to trial is enough once the first guess is near.

**The whole circuit starts from its own states.** The whole circuit does not settle where dc_step does (2.2 % less start current at tt), so tcxo_whole.spice picks its first guesses by the supply from searches of its own. Start-only copies of the tcxo_smoke deck ran twelve 32-period trials at each corner from the dc_step guesses, at about 4 s of CPU per XO period (2 min per trial, 23 to 25 min per search). The tt search swung by about 3 % for its first four trials and settled after seven. The table gives the end states at the last current peak. These searches ran with the fault of the logic's gate lines described below, and the states were found again once it was cured.

| Corner | Start current | Filter | X1 | X2 | VREP | Residual of the last trial |
|---|---|---|---|---|---|---|
| tt | 147.7 nA | 0.2636 V | 0.2834 V | 0.2828 V | 0.2932 V | 0.030 % |
| ss_cold | 193.2 nA | 0.3816 V | 0.3612 V | 0.3629 V | 0.3716 V | 0.073 % |
| ff_hot | 222.1 nA | 0.1892 V | 0.1694 V | 0.1829 V | 0.1857 V | 0.046 % |

Once a search has settled, its residual scatters from trial to trial between 0.005 and 0.17 % with the growth fit, and more trials do not lower it. From the new guesses the residual was 0.13, 0.054 and 0.035 % (tt, ss_cold, ff_hot) after two trials and 0.059, 0.094 and 0.17 % after four, so tcxo_smoke runs two trials, which saves about 4 CPU-minutes.

**The first trial of a run started from another state.** From the exact end state of the tt search, a new run's first trial grew by 2.1e-5 per period (4 % residual), where the trial that had ended in that state grew by 1e-8. In that first trial the integrator, held in reset, drifted at its output from 1.17 V to 0.60 V and the bias cell's PTAT voltage was 1.1 % higher, while in the second trial the output stayed at 1.18 V. The deck then ran two XO periods under reset before the search (about 10 s of CPU), after which the first trial from the same state grew by 1.3e-6 per period. That prime run only carried the fault below into the first trial, and it is gone.

The tcxo_smoke runs below were made with `signoff sim signoff/elmtick.toml tcxo_smoke` at each corner with these guesses and two trials. Each ran to its end, and the CPU is that of the whole deck.

| Corner | start_residual | CPU | rc_error | swing_mv | envelope_change_pct | amp_ratio | a1_mv | trough_mv | Rejected / accepted points |
|---|---|---|---|---|---|---|---|---|---|
| tt | 0.13 % | 13.7 min | -0.400 | 0.029 | -0.44 % | 0.9936 | 83.8 | 193.0 | 7602 / 31408 |
| ss_cold | 0.054 % | 14.4 min | -0.159 | 0.056 | -0.50 % | 0.9904 | 101.4 | 245.9 | 8630 / 32581 |
| ff_hot | 0.035 % | 15.0 min | not computed | 0 | 0.002 % | 1.0000 | 132.8 | 30.6 | 8442 / 33189 |

From the dc_step guesses with four trials, the same deck at tt ended its search 2.0 % off and took 18.1 min of CPU, with an envelope change of -0.56 % and the same swing of 0.03 mV.

**The logic's steady gate lines never reached the DAC after the first transient.** The table above shows the fault: the integrator's state stayed within 0.2 mV of zero with both outputs near 1.18 V, and the feedback swing was 0.03 to 0.06 mV against about 380 mV. ngspice's Verilator shim sends d_cosim only the outputs that changed since its previous call. It keeps that record in a static table of the loaded library, which survives `reset`, while each transient starts a new logic model and the bridges restart at 0 V. An output that is high at the model's first evaluation and was high when the previous transient ended is therefore never sent. The whole-circuit decks run the start search and the main run as separate transients, so in the main run every PMOS switch gate and every NMOS dump gate stayed at 0 V until its unit was first steered, and units that the code never steers stayed there for the whole run. Their sources fed both integrator inputs and the DAC's DUMP at VCM (77 nA in reset at tt), which held VCM and both outputs near 1.18 V. A 12-period copy of the tcxo_smoke deck at tt showed this after one earlier transient of two periods, and without that transient VCM fell from 1.20 V at 1.1 mV/us, as in the modulator smoke bench. The same cause explains the 1.18 V reset state of the second trial above and the modulator retry near the supply (section 8). Fix: the d_cosim wrapper holds every output low until the logic's first clock edge, which comes under reset, and the prime run is dropped. The modulator smoke bench gave rc_error -0.0298 at tt with the wrapper (design run of 685c2fc) against -0.0299 before (ae70d0c).

**The start states were found again.** From the earlier states the tt search landed 2.2 % off (tcxo_smoke, 685c2fc). Start-only copies of the deck ran eight 32-period trials at each corner with the proportional gain halved to 1000, because the gain of 2000 overshot at tt (152.4, 156.3 and 151.9 nA). The table gives the end states at the last current peak. They lie within 0.4 % of the dc_step start currents.

| Corner | Start current | Filter | X1 | X2 | VREP | Residual of the last trial |
|---|---|---|---|---|---|---|
| tt | 150.6 nA | 0.2648 V | 0.2783 V | 0.2874 V | 0.2887 V | 0.020 % |
| ss_cold | 195.8 nA | 0.3823 V | 0.3551 V | 0.3741 V | 0.3663 V | 0.058 % |
| ff_hot | 223.5 nA | 0.1899 V | 0.1691 V | 0.1831 V | 0.1855 V | 0.038 % |

With these states the tcxo_smoke runs below started within 0.14, 0.022 and 0.023 %. The integrator's state spans -0.10 to 0.37 V with a feedback swing of 382, 349 and 389 mV, as in the modulator smoke bench, and rc_error follows the DAC's ratio error (section 9). At ff_hot it is 0.015 worse than in the modulator smoke bench (-0.041), which is not traced.

| Corner | Commit | start_residual | CPU | rc_error | swing_mv | envelope_change_pct | amp_ratio | a1_mv | trough_mv |
|---|---|---|---|---|---|---|---|---|---|
| tt | 081a483 | 0.14 % | 13.6 min | -0.0293 | 382.5 | -0.73 % | 0.985 | 85.2 | 184.5 |
| ss_cold | 94b8134 | 0.022 % | 15.2 min | -0.0097 | 349 | -0.53 % | 0.988 | 102.3 | 245.3 |
| ff_hot | 94b8134 | 0.023 % | 15.4 min | -0.056 | 389 | -0.57 % | 0.988 | 134.7 | 30.7 |

**The envelope fell once C_L1 switched.** The start search ran its trials with the logic in reset and C_L1 off, so it found the amplitude of the reset state. In the main transient the decisions switch C_L1, and the envelope fell by 0.73 % (tt), 0.53 % (ss_cold) and 0.57 % (ff_hot) over the second half (design runs of 081a483 and 94b8134). Copies of the same deck lost 0.057 % with the reset held through the main run and 0.059 % with the modulator running and C_L1 held off. Copies of the tt deck (on 0bfb974) were then started at 100, 90, 75 and 55 % of the reset state's current with the modulator running, and their amplitude grew by -9.9e-5, -7.7e-5, -1.9e-5 and +1.55e-4 per period between clocks 2 and 6. With C_L1 switching the circuit loses about 1.4e-4 per period at the reset amplitude, and that loss falls only slowly with amplitude, so over a run of this length the running circuit settles 28 % (tt) and 36 % (ss_cold) below the reset state's start current, with the ALC filter carried from trial to trial. Fix: tcxo_whole.spice sets the codes before the search, and each trial repeats the first 108 periods of the main transient, reset release included. The growth is taken between four periods from the start of clock 2 and the same four periods of clock 6, because C_L1 follows a four-clock pattern at mu 0.75 and a straight-line fit reads its ripple as growth (-1.12e-4 against -0.99e-4 per period). The first step uses a gain of 2500 (about 2700 was measured at tt and 6000 at ss_cold), and later steps are secants. The main transient repeats the last trial's start state, and tcxo_smoke runs one trial. xo_start.spice and dc_step are unchanged.

The comparator leaves the operating point unresolved, and its first decision sets C_L1 for clock 0. At tt one trial in three grew faster than the others by 4e-6 per period, about 1 % of start current, so a residual below that is not resolved. With a steady start the second-half fit still reads the C_L1 pattern: -0.23 % at tt (decisions 0 1 1 1) and +0.19 % at ss_cold (0 1 1 0). Whether the ALC, whose envelope pole at 0.3 s no transient here reaches, restores the reset state's amplitude over seconds is not shown by these runs.

The table gives the start states at a motional current peak that tcxo_whole.spice holds.

| Corner | Start current | Filter | X1 | X2 | VREP | Origin |
|---|---|---|---|---|---|---|
| tt | 109.354 nA | 0.258814 V | 0.321445 V | 0.318405 V | 0.33838 V | second trial of a search from the first state's trial, growth 3.6e-8 per period |
| ss_cold | 126.750 nA | 0.377464 V | 0.40676 V | 0.403904 V | 0.424409 V | a trial at the zero of the lower branch through the searches' trials, growth 4.8e-7 per period |
| ff_hot | 129.789 nA | 0.160776 V | 0.219877 V | 0.215608 V | 0.242441 V | fourth trial of a search from the first state, growth -4.1e-8 per period |

**The held states had drifted.** In CI at 0a997a1 the one trial of tcxo_smoke landed 1.0, 1.21 and 1.31 % off at tt, ss_cold and ff_hot, always growing: from the states held then, copies of the deck of b426b02 grew by 4.0e-6, 4.9e-6 and 5.3e-6 per period (design runs of 2026-12-21). Those states were found before the logic's clock edges got their time points, and a copy of the tt deck without those time points had landed 0.030 % off (c4feb14). New searches on the deck of b426b02 gave the states in the table. The growth is not smooth in the start current: at tt, 109.354 nA grew by 3.6e-8 and 109.364 nA by -4.0e-6 per period, and at ss_cold the trials at 127.27, 127.56, 127.66, 127.70 and 127.97 nA grew by +2.2e-6, +0.92e-6, -2.26e-6, -2.46e-6 and -3.04e-6, a jump of about 3e-6 between 127.56 and 127.66 nA, as a different first decision switches C_L1 in clock 0. The held states are therefore written as the search prints them, and a change of the circuit or the deck that moves the first decision calls for a new search. In design runs of tcxo_smoke on 2026-12-21 with these states, and again in CI at 5b0c525, its one trial landed 0.0091 % off at tt, 0.12 % at ss_cold and 0.010 % at ff_hot.

**A start trial stopped at a comparator decision.** The second trial of the tt search, from 109.482 nA, stopped at 2.58048 ms with 'timestep too small', 150 ns after the comparator clock rose in clock 4, the first clock whose decision falls from 1 to 0. It stops at the same time again from the same start state, so the case can be replayed in about 5 CPU-minutes. In the last accepted points LN has risen to 0.62 V, RSTB is falling through 0.81 V, QB has begun to rise and the steps are 4 to 20 ns. Right after the clock edge TAIL2 was kicked to -0.47 V through the gate of its 10 um tail device. Two copies of the replay, one with 50 fF in place of 10 fF on the set-reset latch's stack nodes SX, RX, QX and QBX and one with 50 fF in place of 5 fF on TAIL1 and TAIL2, each ran the trial to its end. A third copy with an unchanged circuit and time points at 20 ns to 2 us after each comparator clock rise, from event bridges on dummy nets, ran through as well. Any change moves a chaotic stop, so the replay cannot tell a cure from a perturbation, and none of the three is shown to be a cure; the comparator and the benches are unchanged. A count of stops over some hundreds of decisions for each candidate is the test that would.

**tcxo_short stops in the comparator's latch (open).** tcxo_short at tt (design run of cd0cbca) stopped at 35.79 ms, 1172 of its 2087 XO periods, with 'timestep too small' and no backup of the logic, 57 ns after the comparator clock rose. A copy of the deck that saved more nodes stopped at the same time. There DIN had fallen to 0.59 V against 1.22 V on DIP, LP and LN were still near 0 V, so the latch had only begun to regenerate, and the step had grown to 19.4 ns. TAIL2 dipped to -0.46 V right after the clock edge. The stop of 9ce5971 at 11.37 ms falls at the same phase of the modulator clock. The latch nodes LP and LN and the tail TAIL2 need their loads checked against this edge.

## 8. Modulator bench

**The figures were never printed.** Vectors made with let before the transient are out of scope after it. Fix: the window and clock count are rebuilt after the transient from shell variables.

**A stopped transient still gave a bit density.** meas cuts its window to the data without an error, so a run that stopped at 70 ms printed a density over 142 clocks. Fix: the bench checks the last time point and prints no figure when the run ended early.

**Timestep too small at the first falling XO edge.** With 10 us steps, gear stopped at 15.26 us in the bias cell's npn13G2, where PH1D first rises. Fix: 2.5 us maximum step.

**Random aborts deep into the run.** Full runs of the first cut at tt stopped with 'timestep too small' at 70 ms (mu 0.75, clock 142, as clk_cmp and PH2D fall) and 23 ms (mu 0.5, clock 46, in the bias cell's npn13G2 as the steering ends). They were stops of the kind traced below. An 8-clock run at mu 0.75 showed the loop working: the feedback polarity is right, every clock's change of the differential state equals 0.0960 V for each Ib-clock of net current against 0.0966 V from 2 Ib 8 T / C_INT, the outputs stay within 0.43 to 0.85 V, and D_DSM settles 146 ns after the comparator clock rises.

**CPU levers.** The DAC's per-group NOR and inverters (130 devices) moved into the logic, which now drives both switch gates and both dump gates of every unit group. The logic's outputs reach the switches through bridges with the edge of an sg13g2_buf_1 into about 35 fF (150 ps) in place of 36 buffer cells, and each gate line carries 30 fF of wire. PH2 and PH2D went, because the integrator never used them, and the comparator clock moved from the edge that ends the steering to the next rising edge, so each modulator clock has 7 logic edges where it had 9. With the looser abstol and vntol as well, a 16-clock copy of the modulator deck at tt took 118 s of transient analysis, 6.5 s for each clock (design run of 2026-12-21 on the netlists of 3abf70d with the comparator's wire loads), where the first cut took 20 to 21 s for each clock (86 to 92 min for 256 clocks).

**The levers kept the decisions.** Two 16-clock runs at tt with the code fixed at a = 8 and b = -853/128, the first cut against the levers alone (both with a 1e-16 C charge tolerance, so that both ended), gave the same 16 decisions. Each clock's change of the integrator state agreed within 0.6 mV, but the state itself differed by 6.3 mV after the first clock from reset and by 2.6 to 3.1 mV from then on. The 1 mV check therefore holds for the changes and not for the absolute state. Over a window the offset moves the density by less than 0.0001, and its cause in the first clock is not traced.

**Bridge edges of 50 ps stopped the run.** With 50 ps bridge edges the modulator stopped at 366.2 us, the first PH1 fall after reset, with or without the new capacitors. With 150 ps edges the same deck ran on.

**The comparator's set-reset flip stopped runs.** A 256-clock run stopped 140 ns after a comparator clock edge (7.996 ms at mu 0.5), where the step had grown to 30 ns during the latch's regeneration and RSTB was falling. The set-reset nodes SETB, RSTB, Q and QB now carry 50 fF MIM capacitors, which slow its edges to a few ns, and the stack nodes of the comparator and of the integrator's switch logic carry 10 fF. In copies of the deck with ideal 50 fF capacitors in place of the MIM ones, three runs at mu 0.25, 0.5 and 0.75 went 852 XO periods each without a stop, but the committed deck with the MIM capacitors still stopped at PH1, PH1D and comparator clock edges.

**The co-simulated logic cannot be backed up.** Every later stop came right after the message 'XSPICE time is behind vtime', which d_cosim prints when ngspice backs up a time step behind the time that the Verilated logic has already reached. The XO clock of the modulator bench is a digital source, which puts no time point on its edges, so ngspice stepped past an edge by up to 2.5 us, the logic ran to the edge and changed its outputs there, and the step was backed up with the logic left ahead. A 1e-16 C charge tolerance made such stops rarer (one stop at 28.05 ms in three runs) but not rare enough, and delayed copies of the clocks on dummy nets moved the first stop to 15.3 us. Fix: a dummy pulse source puts time points on every clock edge (at 0 and 1 ns, the clock's delay). The modulator smoke bench then ran at tt, ss_cold and ff_hot without one backup and without the tighter charge tolerance, with the same densities to 0.0001 (design runs of 9ce5971, 338 to 361 s of CPU each). In the whole-circuit benches the clock is the slicer's edge, found by a bridge inside a step, so the logic sees it 2 ns later, which stands for its clock buffer. This left 5 short backups of about 1 ns in the first 2 ms of tcxo_short, against 52 before, none of them fatal so far.

**A retry inside the deck was dropped.** Running a stopped transient again with a 2 % shorter maximum step, after a `reset` that gives the logic a fresh co-simulation, ended the modulator smoke bench at ss_cold on its second attempt. But signoff voids a run on any ngspice error, the first attempt's included, and the second attempt's integrator sat with both outputs near the supply (1.03 to 1.09 V), because the logic's steady gate lines were not sent again after the reset (section 7). The time points on the clock edges cured the stop instead.

**An all-zero window voided the whole-circuit run.** At ff_hot every decision of one tcxo_smoke run was 0, the swing of the residue correction came out zero, and the division by it voided the run with its start residual and trough. Fix: the benches print no corrected density when no dither state has clocks of both decisions.

**The formula now uses the bias cell's resistors, and the DAC falls short of it.** The modulator and whole-circuit benches take Ia and Ib from the last segment of the PTAT and VBE/R resistor strings over their unit counts (4 and 8). The three 256-clock runs at tt (section 3 of doc/long-runs.md) miss by +0.027 at mu 0.25 (a = -8) and by -0.023 at mu 0.5 and 0.75 (a = +8), so the error follows the sign of a. It is an Ia/Ib ratio of the DAC's units about 1.2 % below the resistors' ratio, as the operating points of the DAC mismatch check show (section 9). The density corrected by the integrator's residue agreed with the plain 256-clock count within 0.00003 in all three runs.

## 9. DAC mismatch check

**Operating points failed at the extremes.** With one `op` for each steering state, the nominal run at ss_cold fell back to a transient operating point in one state, where the feedback pair gave almost no current, so the measured feedback was half of 2 Ib and the density error read 0.24. With the states as one sweep, the sweep's first solution still failed gmin and source stepping in one of 20 samples at ss_cold and at ff_hot. Fix: the gate lines ramp linearly between the states of one DC sweep, so each state starts from the solution before it, the bias nodes carry their tt values as nodesets, and `benches/dac_mismatch.sp` prints no figure when the codes miss the target by more than 1/256 or the feedback pair is more than 20 % away from 2 Ib.

**The DAC's Ib unit does not follow the VBE/R resistor (open).** Against the resistor currents that the formula uses, the Ib units of the DAC scatter with a sigma of about 3 %, and at a = +8 the density moves by about 2 for each unit of ratio error. In single samples the current of M13 (0.5/5 um) was 8 % below and 4.5 % above one eighth of M11's, and the IB_N line followed it. The Ia units are also below the PTAT resistor current, by 3.1 % at tt, 1.9 % at ss_cold and 4.6 % at ff_hot, and the Ib units by 1.8 % at tt, which gives a static error of -0.026 at tt without mismatch. Only 0.26 % of the Ia part is Q2's base current (beta of 378 at tt in an operating point of the bias cell). The rest is gate tunnelling, traced below. The table lists the 20-sample figures of dac_mismatch. The ratio error is the DAC's Ia/Ib unit ratio against the resistors', and the residual is the error left once that ratio term is removed.

| Corner | sigma of dac_error | mean of dac_error | sigma of ratio error | sigma of residual | dac_error without mismatch |
|---|---|---|---|---|---|
| tt | 0.062 | -0.004 | 3.2 % | 0.007 | -0.026 |
| ss_cold | 0.056 | +0.006 | 3.4 % | 0.006 | -0.015 |
| ff_hot | 0.074 | -0.013 | 2.8 % | 0.008 | -0.039 |

The DAC's own groups are within the 0.01 limit. The row needs M11 and M13 of bias_npn sized like the DAC units (about 180 um² for each unit), and the static part needs the unit gate lines driven so that their leakage and Q2's base current do not come out of the defining currents.

**Gate tunnelling takes the static part.** The gate current of every device on a mirror's gate line enters that line, and where the line is a diode the diode carries the defining current less that leakage, so every copy is short by the same fraction. An operating point of the dac_mismatch deck at ae70d0c (no mismatch, the a = +8 code for mu 0.75) summed the gate currents (igs and igd of PSP103) of all devices on each line. The table gives them against the line's defining current. One 16/45 um PMOS at a source-gate voltage of 0.316 V leaks 38.5 pA at tt for 15.5 nA of drain current (0.25 %), and IA_P carries eleven such areas.

| Line | Driven by | Leakage, tt | ss_cold | ff_hot |
|---|---|---|---|---|
| IA_P | diode M2 | 0.434 nA (2.7 %) | 0.198 nA (1.5 %) | 1.049 nA (5.2 %) |
| IA_N | diode M6 | 0.077 nA (0.5 %) | 0.017 nA (0.1 %) | 0.382 nA (2.0 %) |
| IB_P | diode M16 | 0.369 nA (2.3 %) | 0.195 nA (1.2 %) | 0.703 nA (4.7 %) |
| IB_N | the loop of Q3 and M15 | 0.084 nA | 0.022 nA | 0.287 nA |

The Ia sources then run 2.9 % below the PTAT string at tt (M2 at 15.380 nA against 15.839 nA, with Q2's base current) and the Ia sinks 3.5 %, while the Ib sinks are only 0.5 % short, because Q3's collector supplies the IB_N line's leakage inside its loop. The DAC's unit ratio therefore falls by about 1.3 % at tt and more at ff_hot, where the leakage doubles. Shorter unit devices would cut the leakage by the square of the length at the same current but raise the unit's mismatch, so the cure is to drive IA_P, IA_N and IB_P from their diodes through followers that supply the gate current (open).

## 10. Power bench

The power bench (`benches/power.sp`) runs the whole IP with the crystal model and the runtime logic as its synthesised sg13g2 netlist at transistor level. The slicer clocks the logic through one sg13g2_buf_4, which stands for the root of a clock tree that the netlist does not have yet. The start search carries X1, X2, VREP and VFILT from trial to trial as dc_step does (two trials of 8 periods, below). The main transient releases the reset 5.25 periods after its start and averages the supply power over the 256 XO periods that follow the eighth. The bench prints power_uw, current_na, logic_na (the logic's own supply current), the start residual and the main transient's time points, and prints no power figure when the transient ends early.

**The logic's supply was left open.** From the 100th node of an instance line on, ngspice 45 replaces a node that is named like a parameter with a new node named after the parameter in braces. The node `vdd` at the end of the 114-node `xlogic` line therefore became a node `{vdd}` at 9 mV, and the first trial stopped at 15.8 us. A subcircuit of one resistor with 101 ports shows the same. Fix: the logic is fed from `vdd_logic` through the zero-volt source `vlogic`, which also measures the logic's current.

**Wire load of the logic.** `flow/netlist_to_spice.py` now writes 5 fF on every net that a cell drives (`--wire-load`) and 1 fF on every node inside a cell (`--cell-load`), because the kit's cell netlists carry no layout capacitance. The deck adds the loads that the schematics of the other fast nodes still lack: 100 fF on the slicer's P2 and N2, 20 fF on its O2 and O3 and on CLK_XO, 30 fF on the clock root and 10 fF on each of the four C_L1 gate drivers.

**The logic takes most of the CPU.** With the reset held, a quiet XO period takes 12 s of CPU (about 110 time points at 3.4 Newton iterations each), against 0.9 s with the logic replaced by fixed levels. The 242 cells hold about 2000 PSP103 devices. The start search and the main transient cover 360 periods, so a run needs at least 70 CPU-minutes before any cure. The start trials of run 2 took about 19 s per period.

**Trap rings on the logic.** CLK_XO, the slicer's O3, the clock root and the flops' clock nodes ring from one time point to the next after each clock edge. With the reset held, the ringing grew from 1 mV to 5 mV over five periods and the Newton iterations rose from 3.4 to about 12 for each time point. Once the logic leaves reset, series nodes inside the cells (net12 of sg13g2_dfrbpq_1, between two NMOS that are off) are accepted at single time points as far as 5.9 V above VDD or 0.7 V below ground. At 1 fF such a node holds less charge than the charge tolerance, and the trapezoidal rule carries the capacitor current of an edge into the next long step. With 5 fF on every node inside a cell the excursions stayed below 0.1 V.

**Stops at the slicer's edges and at the reset release (open).** Every variant with the logic clocked stopped with 'timestep too small' within eight periods, at the reset release or at one of the first slicer edges after it. At a slicer stop the step is still at its maximum of 305 ns while O2 accelerates towards O3's threshold, and the next step must switch O3, CLK_XO, the clock root and the clock stage of every flop at once. The message names the bias cell's npn13G2 or a bias node, which do not move. Gear stops at the same places as trap, so the ringing is not the whole cause. A reset ramp of 1 us in place of 20 ns carries the run past the reset release, but not past the slicer's edges, and the bench now uses it. With the logic's clock input held low, the same deck ran 13 periods through the reset release and every slicer edge, so the stops need the slicer's edge to reach the flops' clock stages. The reset was first released 5 periods after the start, which falls on a slicer edge, so it is now released a quarter period later. A shortened copy of run 1's deck (one start trial of 8 periods, 2 modulator clocks) ended its trial with a start residual of 0.033 and stopped at 168.36 us in the main transient, at the first slicer edge after the reset release, with 661 time points accepted and 51 rejected in 345 s.

The variants below were run at tt on a private copy of the deck from the first guesses without the start search, 250 us long unless the table says otherwise. The base is the bench's own deck, with the logic's wire loads, 1 fF inside the cells and the reset released at 5.25 periods.

| Variant | Stop | Time points | Rejected | CPU (s) |
|---|---|---|---|---|
| base without the loads inside the cells, reset at 5 periods | 152.60 us, reset release | 585 | 34 | 222 |
| base, reset at 5 periods | 152.68 us, reset release | 571 | 29 | 213 |
| base, chgtol 1e-15 | 229.3 us, slicer edge | 1206 | 152 | 662 |
| base, trtol 1 | 77.0 us, slicer edge | 613 | 137 | 299 |
| base, chgtol 1e-16 | 199.0 us, slicer edge | 933 | 96 | 400 |
| base, 20 fF on O1 and 50 fF on O3 and CLK_XO | 185.2 us, slicer edge | 777 | 60 | 381 |
| the line above with chgtol 1e-16 | 170.5 us, slicer edge | 695 | 55 | 279 |
| the line above without chgtol, 5 fF inside the cells | 170.5 us, slicer edge | 678 | 47 | 277 |
| base, 30 ns maximum step | 160.23 us, reset release | 5313 | 30 | 1306 |
| base, 200 fF on the clock root | 183.27 us, slicer edge | 788 | 64 | 405 |
| base, 10 fF on every driven net, 5 fF inside the cells, 20 fF on O1 and 50 fF on O3 and CLK_XO | 201.05 us, slicer edge | 789 | 54 | 311 |
| base, gear, 400 us | 160.23 us, reset release | 789 | 124 | 246 |
| base, reset ramp of 1 us, 400 us | 183.36 us, slicer edge | 725 | 43 | 299 |
| the line above with gear | 168.65 us, slicer edge | 864 | 138 | 369 |
| base with the logic's clock input held low, 400 us | none, ran to its end | 1442 | 55 | 175 |

The runs of the bench itself (`signoff sim benches/long.toml power --corner tt`) are listed below.

| Run | Commit | Change | End | Start residual | Rejected points | CPU (min) | power_uw |
|---|---|---|---|---|---|---|---|
| 1 | 59e712d | new logic ports, wire loads, start search carrying X1, X2 and VREP | start trial 1 stopped at 30.39 us after trial 0 ended with a growth of -2.7e-5 per period, and the run was ended by hand | none | none | 12.5 | none |
| 2 | d6b565d | 1 fF inside the cells, reset released at 5.25 periods | the main transient stopped at 183.09 us, at the second slicer edge after the reset release, with 711 time points accepted | 0.0094 | 57 | 37 | none |
| 3 | 01be869 | event bridge on the clock, the clock gated in the start search, 150 ps reset release | the main transient stopped at 2.58093 ms (84.6 of its 264 periods) at the C_L1 switch's gate node GAB, 1.4 us after a slicer edge, with 21327 time points accepted | 0.0118 | 6415 | about 108 | none |

In run 2 the four start trials grew by -2.6e-5, 5.5e-6, 1.4e-5 and 4.8e-6 per period and took about 7.5 CPU-minutes each, so the search lands within 1 % of the steady amplitude. At its operating point the IP draws 644 nA, of which 29 nA is the logic's, which puts the power at the operating point near 0.77 uW. The transient figure is still missing.

**Event bridge on the clock.** The slicer's edge now reaches the clock root through an adc_bridge, a d_buffer of 2 ns and a dac_bridge with 150 ps edges, whose breakpoints carry the run through the slicer's edges. The root is still a buf_4 on VDD, and a second buf_4 on a supply of its own loads the slicer, so that the root's power is counted once. The bridge's short steps at the slicer's edges fall on the motional current's peaks and troughs, and the start search then took a trough for a peak (start residual 1.99). The clock is therefore gated off until two periods before the reset release, and the reset is released with a 150 ps edge between two breakpoints. With any XSPICE device present ngspice runs at trtol 1, and xtrtol 7 stopped about 1 us after a slicer edge. The table lists short copies of the deck (one start trial of 8 periods, 40 periods of main transient). Their CPU is ngspice's analysis time for the main transient.

| Variant | Stop | Time points | Rejected | CPU (s) |
|---|---|---|---|---|
| base | 199.49 us, slicer edge after the reset release | 727 | 51 | 342 |
| bridge, clock always on, 1 us reset ramp | none; start residual 1.99 (a trough taken for a peak); 0.866 uW | 10302 | 3136 | 1861 |
| the line above at ss_cold | 160.43 us, reset release | 677 | 83 | not read |
| the line above at tt with xtrtol 7 | 160.67 us, reset release | 791 | 71 | not read |
| bridge, clock gated in the start search, 150 ps reset, xtrtol 7 | 627.40 us, 1 us after a slicer edge | 2999 | 268 | 1121 |
| the line above with a step of tclk/97 | 657.78 us, 1 us after a slicer edge | 3093 | 270 | 1116 |
| bridge, clock gated in the start search, 150 ps reset (5e5514f) | none; residual 0.049; 0.865 uW, 720.8 nA, logic 60.6 nA | 10076 | 3039 | 1715 |
| the line above at ss_cold | none; residual 0.53 (tt first guesses); 0.839 uW, 776.9 nA, logic 29.4 nA | 10154 | 3215 | 1725 |
| the committed short copy with KLU | the operating point failed (NaN at the first time point) | 0 | 0 | none |

The committed deck costs about 43 s of CPU for each XO period of the main transient (250 time points at about 5 iterations each) and about 30 s in the start trials, so a whole run with four start trials of 24 periods takes about 4 hours. Run 3 of the bench stopped with a message that named the C_L1 switch's gate node, 1.4 us after a slicer edge, like the xtrtol variants; the runs below place that stop 0.8 us after the comparator clock rose in clock 4, and show that the node the message names is no guide. The 0.865 uW of the short copy at tt is a transient figure over 2 modulator clocks, not the bench's 16.

**Where the CPU goes.** Five short copies of the deck of b426b02 at tt (one start trial of 8 periods, then 32 periods of main transient with the reset released at 5.25) were run side by side as design runs on 2026-12-21. The table gives ngspice's figures for the main transient.

| Variant | Accepted | Rejected | Iterations | CPU (s) | power_uw |
|---|---|---|---|---|---|
| the deck as committed (maximum step tclk/100, 150 ps clock edge) | 7962 | 2366 | 41437 | 1101 | 0.8637 |
| maximum step tclk/50 | 6807 | 2472 | 39833 | 1056 | 0.8636 |
| maximum step tclk/67 | 7174 | 2439 | 39908 | 1055 | 0.8633 |
| 1 ns clock edge | 7885 | 2439 | 42210 | 1133 | 0.8637 |
| tclk/50 and 1 ns clock edge | 6734 | 2517 | 39992 | 1060 | 0.8636 |

In the committed copy an XO period of the running logic has about 258 accepted points: about 90 at the maximum step between the edges and about 170 at the two slicer edges, of which about 30 fall as O2 nears O3's threshold and 20 to 36 within 10 ns of the clock root's edge; 2138 of the steps are shorter than 100 ps. Each accepted point takes 5.2 Newton iterations, rejected points included, over about 2600 PSP103 devices, 2000 of them in the logic. The maximum step and the bridge's edge therefore move the CPU by at most 4 %: it is spent in the iterations at the edges, and the looser tolerances that would cut them made the comparator decide wrongly (tool notes, section 3) or stopped this deck (xtrtol 7, above). The start search was cut instead, from four trials of 24 periods to two trials of 8, because with the clock gated a trial period still costs about 30 s. At tt the two trials leave a start residual of 0.060 (the second, at 143.9 nA, decayed faster than the first), so the bench's figure is that of a crystal about 6 % off the reset state's amplitude; the 3 uW limit lies 3.4 times above it. How the power moves with that amplitude has not been measured.

**Six runs side by side.** With the shorter start search (1fa01b9), the bench was run six times at once at tt, as committed and with maximum steps of tclk/97, /99, /101, /103 and /50 on branch commits, so that one stop would not end the attempt. The start search left a residual of 0.060 in each. Four of them stopped (doc/long-runs.md, section 3): one at the comparator decision of clock 4, 0.8 us after its clock rose, at the same time to 10 ns as run 3 of 01be869, which had another start search; one at the decision of clock 5; one at the slicer edge where PH1 first falls; and one as the slicer neared its threshold. Every message named the C_L1 switch's gate node GAB, which does not move at any of these times, so the name is no guide, as with the bias cell's npn13G2 in the other benches. Clock 4's decision is the first at mu 0.75 to fall from 1 to 0, and a start trial of tcxo_smoke stopped at the same decision (section 7), so the comparator's set-reset latch is the first suspect.

**Two runs ended.** The bench as committed at 1fa01b9 (tclk/100) and its copy at tclk/97 on the branch commit a98bc34 ran all 264 main periods at tt on 2026-12-21, on the schematic, and gave 0.873031 and 0.872662 uW: 727.5 and 727.2 nA from 1.2 V, of which 60.2 nA was the logic's. The run of 1fa01b9 accepted 67489 time points and rejected 20405 with 353823 iterations, in 185 minutes of wall time at about 92 % of one core (about 171 CPU-minutes, about 37 s for each XO period of the main transient) with six runs sharing the machine; doc/long-runs.md, section 3, lists them. Both passed the comparator decisions of clocks 4 and 5 where two others stopped, so the stops are not fixed in the circuit; two of the six runs reached their end.

