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
| dac_array | xschem/dac_array.sch | VDD VSS IA_P IA_N IB_P IB_N VCP VCN OUTP OUTN DUMP A_P[5:0] A_N[5:0] B_P[5:0] B_N[5:0] FB_P FB_N |
| integrator | xschem/integrator.sch, integrator_ota.sch | VDD VSS INP INN OUTP OUTN VCM IBIAS_OTA PH1 PH1D PH2 PH2D RST |
| comparator | xschem/comparator.sch | VDD VSS INP INN CLK Q |
| modulator_core | spice/modulator_core.spice | DAC, integrator and comparator |
| tcxo_core | spice/tcxo_core.spice | the whole analog IP |
| tcxo_ctrl | rtl/tcxo_ctrl.sv | runtime logic: divider, phases, reset, C_L1 timing, steering, dither |

The crystal bench model (`tests/fixtures/xtal_32k.spice`) has C1 3 fF, C0 1.2 pF, ESR 50 kOhm and a parabolic coefficient of -0.034 ppm/C² about 25 C, the typical values of the ECS-31X series datasheet (ECS Inc., Low Frequency Quartz Crystals, electrical characteristics table).

## 3. Getting started

The project needs the IHP SG13G2 PDK under `$PDK_ROOT`, xschem, ngspice with its Verilator support (vlnggen), Verilator, Yosys with read_slang, Python 3 and the sign-off tool `signoff`. `signoff` is a tool that the project needs and does not contain. Its last line is the verdict, and only a last line of SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

Two commands do all the set-up on a fresh machine. The first runs the main job, the whole circuit at typical with its crystal, and prints its bit density and amplitude figures. It takes hours of CPU (section 5).

```
make whole
```

The second builds everything from source and passes the tests.

```
make test
```

CI runs `.ci/run`, which installs what it uses, runs `make test`, prints `signoff/pending` and then runs `signoff run` on each configuration in `signoff/`, with its wall time.

| Target | What it does |
|---|---|
| `make all` | xschem netlists, the Verilator model of the logic for d_cosim, and the logic synthesised to sg13g2 cells as a SPICE netlist |
| `make test` | `make all`, then the pytest tests |
| `make whole` | tcxo_short at tt |
| `make long` | modulator, tcxo_short and tcxo_long at tt, logged under build/long |
