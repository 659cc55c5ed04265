# Elmtick

Elmtick is a temperature-compensated 32.768 kHz crystal oscillator IP for IHP SG13G2. It is meant for the always-on clock of a wearable patch and targets ±5 ppm from 0 to 70 C under 3 uW, from one 1.08 to 1.32 V supply. A first-order single-bit delta-sigma modulator switches a second load capacitor, C_L1, onto the crystal, and the bit density mu sets the average frequency f_avg = 1/(mu/f1 + (1 - mu)/f0). The modulator integrates a*Ia + b*Ib against a feedback of ±2Ib, where Ia is a PTAT unit current and Ib = VBE/R, so its bit density is mu = (a*Ia + b*Ib)/(4*Ib) + 1/2.

## 1. Block diagram

The signal path is shown below. The crystal is off chip and is a bench model here.

```
        X1 o---------||[ crystal ]||---------o X2
           |                                 |
     +-----+------+   IBIAS_XO      +--------+------+
     | xo_pierce  |<-----------+    |  cl1_switch   |<-- CL1A_ON, CL1B_ON
     | NMOS, PMOS |    VREP     |    | C_L1A, C_L1B, |
     | load, rppd |------------>|    | C_LX, precharge
     +-----+------+        +----+---+----------------+
           | X1            | xo_alc |
           +-------------->+--------+
           | X1
     +-----+------+  CLK_XO  +-------------------------+
     | xo_slicer  |--------->| tcxo_ctrl (SystemVerilog)|
     +------------+          | /16, phases, C_L1 timing,|
                             | steering, dither         |
                             +---+----------------^-----+
                         steer,  |                | D_DSM
                         phases  v                |
  +----------+ Ia, Ib  +-----------+  +------------+  +------------+
  | bias_npn |-------->| dac_array |->| integrator |->| comparator |
  | npn13G2  |         | a*Ia+b*Ib |  | FD folded  |  | double-tail|
  +----------+         | ±2Ib      |  | cascode OTA|  | latch      |
                       +-----------+  +------------+  +------------+
```

## 2. Blocks

Each leaf block is an xschem schematic under `xschem/`, and `spice/` holds the two levels above them. The table lists the blocks and their ports.

| Block | Source | Ports |
|---|---|---|
| bias_npn | xschem/bias_npn.sch | VDD VSS IA_P IA_N IB_P IB_N VCP VCN IBIAS_ALC IBIAS_OTA IBIAS_SL |
| xo_pierce | xschem/xo_pierce.sch | VDD VSS X1 X2 IBIAS_XO VREP |
| xo_alc | xschem/xo_alc.sch | VDD VSS X1 IBIAS_ALC IBIAS_XO VREP |
| xo_slicer | xschem/xo_slicer.sch | VDD VSS IN IBIAS_SL CLK_XO VREP |
| cl1_switch | xschem/cl1_switch.sch | VDD VSS X1 X2 VREP CL1A_ON CL1B_ON |
| dac_array | xschem/dac_array.sch | VDD VSS IA_P IA_N IB_P IB_N VCP VCN OUTP OUTN DUMP, and for each unit group of A[5:0], B[5:0] and FB the sink gates X_P, X_N, X_D and the source gates X_PB, X_NB, X_DB |
| integrator | xschem/integrator.sch, integrator_ota.sch | VDD VSS INP INN OUTP OUTN VCM IBIAS_OTA PH1 PH1D RST |
| comparator | xschem/comparator.sch | VDD VSS INP INN CLK Q |
| modulator_core | spice/modulator_core.spice | DAC, integrator and comparator |
| tcxo_core | spice/tcxo_core.spice | the whole analog IP |
| tcxo_ctrl | rtl/tcxo_ctrl.sv | runtime logic: divider, phases, reset, C_L1 timing, steering with the DAC's switch decode, dither |

The crystal bench model (`tests/fixtures/xtal_32k.spice`) has C1 3 fF, C0 1.2 pF, ESR 50 kOhm and a parabolic coefficient of -0.034 ppm/C² about 25 C, the typical values of the ECS-31X series datasheet (ECS Inc., Low Frequency Quartz Crystals, electrical characteristics table).

## 3. Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice with its Verilator support (vlnggen), Verilator, Yosys with read_slang, Python 3 and the sign-off tool `signoff`. `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the main job: the whole circuit at typical with its crystal started at its steady amplitude, for 8 modulator clocks (128 XO periods) after the start search. It prints the bit density so far, the density corrected by the integrator's residue, the formula's density, the motional current's amplitude ratio and envelope change, A1 and the drain trough. It takes about 14 minutes on one core.

```
make whole
```

The second builds everything from source and passes the tests.

```
make test
```

`make whole WHOLE_CLOCKS=256` runs the same bench for the 256 clocks of tcxo_long, which takes about 4 to 5 hours of CPU. CI does not hold the seven locked rows that need 256 modulator clocks or thousands of XO periods of the whole circuit (bit_density, bit_density_mismatch, power, whole_bit_density, whole_oscillation and their two typical rows), because their benches take from one to several hours each at the transistor level (section 5). They run in the full and whole sets, and CI holds rows of the project's own on short runs of the same quantities in their place: the modulator and whole-circuit smoke benches and the DAC mismatch check.

CI runs `.ci/run`, which installs what it uses, runs `make test`, prints `signoff/pending`, runs `signoff run` on `signoff/elmtick.toml` (the ci set) with its wall time, and prints the CPU of the whole run against its budget of 200 core-minutes.

| Target | What it does |
|---|---|
| `make all` | xschem netlists, the Verilator model of the logic for d_cosim, and the logic synthesised to sg13g2 cells as a SPICE netlist |
| `make test` | `make all`, then the pytest tests |
| `make whole` | tcxo_smoke at tt, 8 modulator clocks, or `WHOLE_CLOCKS` |
| `make signoff-full` | the full set (the CI set with the 256-clock modulator, its mismatch samples, tcxo_short and power), on a committed tree |
| `make signoff-whole` | the whole set (the full set with tcxo_long), the release run, on a committed tree |

## 4. Results

The table gives each locked row with its figure at each corner. Every figure is from the schematic. rneg_state0, rneg_state1 and pulling_span are for the crystal model alone, with no pad, package or board capacitance on X1 and X2: pierce_ac puts only the crystal's C0 of 1.2 pF across the two pins. Capacitance from either pin to ground lowers rneg_state1, whose margin is smallest at ss_cold. Figures marked CI come from the run of `.ci/run` in a clean clone with an empty HOME at commit 5b0c525 on 2026-12-21 from 13:19 to 13:51 UTC (`signoff run signoff/elmtick.toml`, the ci set, 1854 s of wall time; 121.4 core-minutes on 8 cores, which two power runs shared). It ended in SIGNOFF OPEN with exit 0, with 9 of the 27 items of its spec check passed. The others come from the design runs that `doc/long-runs.md` and `doc/design-notes.md` list, each named there by its commit. A row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| rneg_state0 (-Re Z over ESR, C_L1 off) | at least 3 | 15.17 | 16.10 | 13.42 | CI |
| rneg_state1 (-Re Z over ESR, C_L1 on) | at least 3 | 4.58 | 3.63 | 5.52 | CI |
| pulling_span | at least 90 ppm | 161.6 | 152.5 | 171.8 | CI |
| ota_dm_phase_margin | at least 60 deg | 89.1 | 89.2 | 89.0 | CI |
| ota_cm_phase_margin | at least 45 deg | 91.8 | 98.9 | 90.7 | CI |
| bias_startup (worse of 1 ms and 1 s ramps) | at most 2 % | 0.026 | 0.012 | 0.028 | CI |
| dc_step (adjacent / settled) | at most 10 mV | 11.0 / 4.8 mV | 14.1 / 3.8 mV | 28.0 / 29.9 mV | CI, each run to its end |
| bit_density | at most 0.01 | +0.027 (mu 0.25), -0.023 (0.5), -0.023 (0.75) | not run | not run | 256-clock design runs of 9ce5971 |
| bit_density_mismatch | sigma at most 0.01 at mu 0.75 | not met: 0.062 | not met: 0.056 | not met: 0.074 | the DAC mismatch check (20 operating points at the a = 8 code) in CI; the 20 samples of the 256-clock modulator have not been run |
| power | at most 3 uW | 0.873 uW (727.5 nA, 60.2 nA of it the logic's), met, and within the stretch bar of 2 uW | not run (short copy 0.839 uW) | not run | design run of 1fa01b9 at tt, which ended, as did a copy at another step (0.8727 uW); four other runs stopped (design notes, section 10) |
| whole_bit_density | at most 0.025 | not met: 0.029 | 0.0095 | not met: 0.056 | tcxo_smoke_density (8 clocks) in CI; tcxo_short has not run to its end at any corner: the design run of cd0cbca at tt stopped at 1172 of 2087 periods |
| whole_oscillation | at least 0.95 | not measured, tcxo_short stopped at 1172 of 2087 periods | not run | not run | design run of cd0cbca |
| whole_bit_density_typical | at most 0.01 | not met: +0.027 (mu 0.25), -0.023 (0.5) and -0.023 (0.75) in the modulator, 0.029 in tcxo_smoke_density | | | 256-clock modulator design runs of 9ce5971 and tcxo_smoke_density in CI; tcxo_long has not been run |
| whole_oscillation_typical | at least 0.9 | not run, tcxo_long has not been run | | | |
| frequency_error, model_agreement, logic and flow rows | | not built | | | |

The rows of the project's own in the CI set hold short runs of the same quantities. Their figures at each corner are given below, from the same CI run.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| modulator_smoke_density (32 clocks, mu 0.75) | at most 0.01 | 0.030 | 0.012 | 0.041 |
| dac_mismatch_sigma (20 operating points) | at most 0.01 | 0.062 | 0.056 | 0.074 |
| tcxo_smoke_start | at most 0.002 | 0.000091 | 0.0012 | 0.00010 |
| tcxo_smoke_envelope | at least -0.3 % | -0.234 % | +0.153 % | +0.147 % |
| tcxo_smoke_density | at most 0.01 | 0.029 | 0.0095 | 0.056 |
| drain_trough | at least 100 mV | 237 mV | 312 mV | 107 mV |

The bit-density rows miss because the DAC's Ia/Ib unit ratio lies about 1.2 % below the ratio of the bias cell's PTAT and VBE/R resistor currents, which the formula takes, and at a = 8 the density moves by about 2 for each unit of ratio error. The density corrected by the integrator's residue agreed with the plain count within 0.00003 over 256 clocks. The whole-circuit smoke bench gives the same density errors as the modulator smoke bench at tt and ss_cold, and 0.015 more at ff_hot, which is not traced. Its start is found with the modulator running, and at ff_hot the drain trough now clears 100 mV only because the running circuit settles at a lower amplitude (section 6).

## 5. Cost of the benches

Each evaluation of the kit's PSP103 costs about 11 us here, so a bench costs its devices times its Newton iterations times its time points. The table gives the CPU of one run of each bench at tt from a named run, against each bench's CPU target. The design runs were made while other simulations shared the machine, so their CPU may read a little high.

| Bench | Set | Runs | CPU of one run at tt | Run | Target |
|---|---|---|---|---|---|
| pierce_ac | ci | 3 | 0.8 min | the CI deck at tt, run again alone | 3 min |
| ota_loop | ci | 3 | 0.15 min | the CI deck at tt, run again alone | 3 min |
| bias_start | ci | 3 | 0.24 min | the CI deck at tt, run again alone | 3 min |
| dc_step | ci | 3, and 3 for its fault | 9.6 min | CI at 5b0c525 (cpu_seconds of the deck) | 8 min |
| modulator_smoke, 32 clocks | ci | 3 | 5.1 min | CI at 5b0c525 (cpu_seconds of the deck) | 5 min |
| tcxo_smoke, 8 clocks, one start trial of 108 XO periods | ci | 3 | 13.4 min | CI at 5b0c525 (cpu_seconds of the deck) | 10 min |
| dac_mismatch, 20 operating points | ci | 1 for each corner | 0.9 min | design run of 4fe6f26 | 2 min |
| modulator, 256 clocks | full | 9, and 20 mismatch samples | 41 min | design runs of 9ce5971 | 30 min |
| tcxo_short, 2048 XO periods | full | 3 | about 2.3 hours (estimate: 3.4 s for each XO period and four start trials of 108 periods at 2.9 s) | the stopped design run of cd0cbca and the smoke run of c4feb14 | 150 min |
| power, 16 modulator clocks | full | 1 | about 171 min (185 min of wall time at about 92 % of one core; about 37 s for each XO period of the main transient and about 5 min for each of two start trials of 8 periods) | design run of 1fa01b9, with five other runs sharing the machine | 60 min |
| tcxo_long, 4096 XO periods | whole | 1 | about 4.3 hours (estimate, as tcxo_short) | not run | 270 min |

`.ci/run` printed 128.5, 141.1, 126.3, 145.3 and 121.4 core-minutes in its runs at f5e0f7f, 7379bbe, 0a997a1, 991cecd and 5b0c525, build, tests and faults included, against its budget of 200. The modulator's CPU levers are in place: no buffer cell on the logic's outputs, the DAC's switch decode in the logic, two fewer logic edges per modulator clock and the modulator-only tolerances. They took a modulator clock from 20 to 21 s to about 6.5 s of CPU in a quiet 16-clock run, and to 9.5 s in the 256-clock runs, which shared the machine with up to ten other simulations. The whole-circuit benches are still above their targets, mostly because of the oscillator's own cost and the start search. The power bench is three times its target, because its 2000 logic transistors are evaluated at each of about 250 time points of every XO period, at about 5 Newton iterations each, with the trtol of 1 that any XSPICE device imposes; neither a longer maximum step nor a slower clock edge cut it by more than 4 % (design notes, section 10).

## 6. Open problems

The long transients stopped at free-running edges of a few fF, where the kit's PSP103 has no Newton limiting, and at the logic's clock edges, where ngspice backed up a step behind the time that the co-simulated logic had already reached. The slicer, the comparator, the integrator's switch logic and the C_L1 drivers now carry their wire loads and capacitors, and every bench puts a time point on each clock edge of the logic. dc_step ends at every corner, the modulator runs 256 clocks to their end, and the whole-circuit smoke bench runs without a backup of the logic. tcxo_short still stops in the comparator's latch after 1172 of its 2087 XO periods. The power bench ran to its end in two of six runs at tt; of the other four, two stopped at comparator decisions, one where PH1 first falls and one as the slicer neared its threshold, although every message named the C_L1 gate node GAB (design notes, sections 7 and 10). A start trial of the whole-circuit bench stops reproducibly at a comparator decision, but the replay passes after any change, so a cure needs a count of stops over many decisions.

The bit-density rows miss by about 0.023 to 0.027 at tt because the DAC's units fall short of the bias cell's resistor currents, Ia by 3.1 % and Ib by 1.8 % (dac_mismatch without mismatch at tt, design run of 4fe6f26). Gate tunnelling on the diode-driven gate lines of the mirrors takes that current (design notes, section 9), and the DAC mismatch check in CI shows a sigma of 0.056 to 0.074 from M11 and M13 of bias_npn, which set the Ib units. In the whole circuit the integrator now works as in the modulator bench, once the co-simulated logic sends all its outputs in every transient. The whole circuit's start is found with the modulator running, and with states found again by the search on the current deck the one trial of the smoke bench lands within 0.12 % at every corner; a start current 0.01 % away can take another first decision, so the states must be found again whenever the first decision moves (design notes, section 7). With C_L1 switching the running circuit settles about 28 to 43 % below the reset state's crystal current within these runs. dc_step still misses 10 mV at every corner. The model, the temperature logic with pulse swallowing, the OpenROAD flow, the layouts and the other planted faults are not built yet. `doc/design_review.rst` holds the review table and `doc/design-notes.md` the design failures with their causes and fixes.
