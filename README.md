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

Two commands do all the set-up on a fresh machine. The first runs the main job: the whole circuit at typical with its crystal started at its steady amplitude, for 8 modulator clocks (128 XO periods) after the start search. It prints the bit density so far, the density corrected by the integrator's residue, the formula's density, the motional current's amplitude ratio and envelope change, A1 and the drain trough. It takes about 15 to 20 minutes on one core.

```
make whole
```

The second builds everything from source and passes the tests.

```
make test
```

`make whole WHOLE_CLOCKS=256` runs the same bench for the 256 clocks of tcxo_long, which takes about 7 hours of CPU. CI does not hold the seven locked rows that need 256 modulator clocks or thousands of XO periods of the whole circuit (bit_density, bit_density_mismatch, power, whole_bit_density, whole_oscillation and their two typical rows), because their benches take from one to several hours each at the transistor level (section 5). They run in the full and whole sets, and CI holds rows of the project's own on short runs of the same quantities in their place: the modulator and whole-circuit smoke benches and the DAC mismatch check.

CI runs `.ci/run`, which installs what it uses, runs `make test`, prints `signoff/pending`, runs `signoff run` on `signoff/elmtick.toml` (the ci set) with its wall time, and prints the CPU of the whole run against its budget of 200 core-minutes.

| Target | What it does |
|---|---|
| `make all` | xschem netlists, the Verilator model of the logic for d_cosim, and the logic synthesised to sg13g2 cells as a SPICE netlist |
| `make test` | `make all`, then the pytest tests |
| `make whole` | tcxo_smoke at tt, 8 modulator clocks, or `WHOLE_CLOCKS` |
| `make signoff-full` | the full set (the CI set with the 256-clock modulator, its mismatch samples, tcxo_short and power), on a committed tree |
| `make signoff-whole` | the whole set (the full set with tcxo_long), the release run, on a committed tree |

## 4. Results

The table gives each locked row with its figure at each corner. Every figure is from the schematic. Figures marked CI come from the run of `.ci/run` in a clean clone with an empty HOME on 2026-12-20 at 20:57 UTC (`signoff run signoff/elmtick.toml`, SIGNOFF OPEN after 691 s of wall time on 8 cores). The others come from the runs that `doc/long-runs.md` lists. A row that is not met stands in `signoff/pending` with its reason.

| Row | Limit | tt | ss_cold | ff_hot | Source |
|---|---|---|---|---|---|
| rneg_state0 (-Re Z over ESR, C_L1 off) | at least 3 | 15.19 | 16.11 | 13.44 | CI |
| rneg_state1 (-Re Z over ESR, C_L1 on) | at least 3 | 4.59 | 3.63 | 5.51 | CI |
| pulling_span | at least 90 ppm | 161.4 | 152.4 | 171.7 | CI |
| ota_dm_phase_margin | at least 60 deg | 89.1 | 89.2 | 89.0 | CI |
| ota_cm_phase_margin | at least 45 deg | 91.8 | 98.9 | 90.7 | CI |
| bias_startup (worse of 1 ms and 1 s ramps) | at most 2 % | 0.006 | 0.007 | 0.027 | CI |
| dc_step | at most 10 mV | not measured (the run stopped at 9.0 ms) | not measured (the run stopped at 1.7 ms) | 28.2 mV | CI |
| bit_density, bit_density_mismatch | 0.01 | not measured (runs stopped) | not run | not run | long runs |
| power | at most 3 uW | not measured | | | long runs |
| whole_bit_density, whole_oscillation and their typical rows | | not run | not run | not run | long runs |
| frequency_error, model_agreement, logic and flow rows | | not built | | | |

The OTA's DC gain in the same run is 88.9 dB at tt, 91.6 dB at ss_cold and 78.7 dB at ff_hot. At tt in an earlier run of dc_step during design, the worst step was 7.5 mV (adjacent) and 4.5 mV (settled), with the planted fault giving 19.3 mV, but that run also lost one start trial to the abort described in section 6.

## 5. Cost of the benches

Each time point of the whole modulator costs about 20 ms here, because the kit's PSP model takes about 11 us for each evaluation and each point takes about 4.5 Newton iterations. The table gives the CPU time of one run of each bench at tt, measured in the design runs that `doc/long-runs.md` and `doc/design-notes.md` name.

| Bench | Runs in a full sign-off | CPU of one run at tt |
|---|---|---|
| pierce_ac | 3 | about 1.5 min |
| ota_loop | 3 | 16 s |
| bias_start | 3 | 47 s |
| dc_step | 3, and 3 more for the planted fault | about 10 min |
| modulator, 256 clocks | 9, and 20 mismatch samples | 86 to 92 min |
| power, 16 modulator clocks | 1 | about 40 min (estimate) |
| tcxo_short, 2048 XO periods | 3 | about 2 hours (estimate) |
| tcxo_long, 4096 XO periods | 1 | about 4 hours (estimate) |

A full sign-off at the bench lengths of the architecture would take about 55 core-hours, against the 200 core-minutes that the architecture budgets for CI. CI therefore runs pierce_ac, ota_loop, bias_start and dc_step (the spec check took 329 s of wall time on 8 cores in the run above), and the other benches stay in `benches/long.toml`.

## 6. Open problems

Transients with the crystal or the modulator stopped with 'timestep too small', in a message that names the npn13G2 of the bias cell (9.0 ms in dc_step at tt, 1.7 ms at ss_cold). The stops come from free-running edges of a few fF, which the kit's PSP103, having no Newton limiting, cannot cross in one time step (design notes, section 7). With wire loads and MIM capacitors on the slicer chain, dc_step ran to its end at tt, ss_cold and ff_hot in design runs. The long benches have not been run since, so they can still stop. The d_cosim model of the logic also reports that its time runs ahead of the simulator's by up to 1 us in long runs.

In those runs dc_step gives 11.0 mV at tt, 14.1 mV at ss_cold and 29.9 mV at ff_hot, where X2's level depends on the state and the drain trough is only 91 mV. The start search now begins at each corner's own state and lands 0.011 to 0.14 % from it. The slicer draws 145 nA at ff_hot against a budget of 60 nA.

The model, the temperature logic with pulse swallowing, the OpenROAD flow, the layouts and the other planted faults are not built yet. `doc/design_review.rst` holds the review table and `doc/design-notes.md` the design failures with their causes and fixes.
