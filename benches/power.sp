Elmtick power bench
* ----------------------------------------------------------------------------
* power.sp    Supply power of the whole IP with its synthesised logic
* ----------------------------------------------------------------------------

.include $ROOT/spice/modulator_core.spice
.include $ROOT/spice/tcxo_core.spice
.include $ROOT/build/synth/tcxo_ctrl.spice
.include $ROOT/tests/fixtures/xtal_32k.spice

.param istart  = 151n
.param vfilt0  = 0.265
.param x1_ic   = 0.284
.param x2_ic   = 0.279
.param vrep_ic = 0.294
.param trel    = 1

* ============================================================================
* Whole IP
* ============================================================================

vdd vdd 0 {vdd}

xcore vdd 0 x1 x2 clk_xo d_dsm ia_p ia_n ib_p ib_n vcp vcn
+ ph1 ph1d rst clk_cmp cl1a_on cl1b_on
+ a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0
+ b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n
+ a_d5 a_d4 a_d3 a_d2 a_d1 a_d0 a_pb5 a_pb4 a_pb3 a_pb2 a_pb1 a_pb0
+ a_nb5 a_nb4 a_nb3 a_nb2 a_nb1 a_nb0 a_db5 a_db4 a_db3 a_db2 a_db1 a_db0
+ b_d5 b_d4 b_d3 b_d2 b_d1 b_d0 b_pb5 b_pb4 b_pb3 b_pb2 b_pb1 b_pb0
+ b_nb5 b_nb4 b_nb3 b_nb2 b_nb1 b_nb0 b_db5 b_db4 b_db3 b_db2 b_db1 b_db0
+ fb_d fb_pb fb_nb fb_db tcxo_core

xxtal x1 x2 xtal_32k istart={istart}

* ============================================================================
* Runtime logic
* ============================================================================

* ngspice renames a node that matches a parameter's name from the 100th node
* of an instance line on, which would leave the logic's supply open. The
* logic is therefore fed through its own sense source.
vlogic vdd vdd_logic 0

* The synthesised netlist has no clock tree yet. A single sg13g2_buf_4
* stands for its root, because the slicer's minimum output stage driving
* every flop directly stops the transient.
xclock_root clk_root clk_edge vdd 0 sg13g2_buf_4

* The slicer's edge crossed in one maximum step switched every flop's clock
* stage at once and stopped the transient, so it reaches the clock root
* through an event bridge whose edge is a breakpoint.
aclk [clk_gate] [clk_s] clock_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2}
aclk_tree clk_s clk_d clock_tree
.model clock_tree d_buffer rise_delay=2n fall_delay=2n
aclk_edge [clk_d] [clk_edge] clock_edge
.model clock_edge dac_bridge out_low=0 out_high={vdd} t_rise=150p t_fall=150p

* The bridge's short steps at the slicer's edges fall on the motional
* current's peaks and troughs and make the start search take a trough for a
* peak, so the clock runs only from two periods before the reset release.
vclk_en clk_en 0 pwl(0 0 {trel - 2/32768} 0 {trel - 2/32768 + 1u} 1)
bclk_gate clk_gate 0 v = v(clk_xo)*v(clk_en)

* The clock root's input stays on the slicer as a load, fed apart so that
* the root's own power is counted once.
vload_clk vdd_load 0 {vdd}
xload_clk load_clk clk_xo vdd_load 0 sg13g2_buf_4

xlogic clk_root rst_n d_dsm
+ a_code_9 a_code_8 a_code_7 a_code_6 a_code_5 a_code_4 a_code_3 a_code_2 a_code_1 a_code_0
+ b_code_12 b_code_11 b_code_10 b_code_9 b_code_8 b_code_7 b_code_6 b_code_5 b_code_4 b_code_3
+ b_code_2 b_code_1 b_code_0
+ ph1 ph1d rst clk_cmp cl1a_on cl1b_on
+ a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0
+ a_d5 a_d4 a_d3 a_d2 a_d1 a_d0 a_pb5 a_pb4 a_pb3 a_pb2 a_pb1 a_pb0
+ a_nb5 a_nb4 a_nb3 a_nb2 a_nb1 a_nb0 a_db5 a_db4 a_db3 a_db2 a_db1 a_db0
+ b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0
+ b_d5 b_d4 b_d3 b_d2 b_d1 b_d0 b_pb5 b_pb4 b_pb3 b_pb2 b_pb1 b_pb0
+ b_nb5 b_nb4 b_nb3 b_nb2 b_nb1 b_nb0 b_db5 b_db4 b_db3 b_db2 b_db1 b_db0
+ fb_p fb_n fb_d fb_pb fb_nb fb_db bit_out window_start vdd_logic 0 tcxo_ctrl

* A slow release switched every flop's reset stage within one long step and
* stopped the transient, so it has a cell's edge between two breakpoints.
vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 150p} {vdd})
rrst rst_src rst_n 1k

* code pins at a = +8, b = -7, near mu 0.75 at 25 C
va_code_9  a_code_9  0 {0*vdd}
va_code_8  a_code_8  0 {0*vdd}
va_code_7  a_code_7  0 {1*vdd}
va_code_6  a_code_6  0 {0*vdd}
va_code_5  a_code_5  0 {0*vdd}
va_code_4  a_code_4  0 {0*vdd}
va_code_3  a_code_3  0 {0*vdd}
va_code_2  a_code_2  0 {0*vdd}
va_code_1  a_code_1  0 {0*vdd}
va_code_0  a_code_0  0 {0*vdd}
vb_code_12 b_code_12 0 {1*vdd}
vb_code_11 b_code_11 0 {0*vdd}
vb_code_10 b_code_10 0 {0*vdd}
vb_code_9  b_code_9  0 {1*vdd}
vb_code_8  b_code_8  0 {1*vdd}
vb_code_7  b_code_7  0 {1*vdd}
vb_code_6  b_code_6  0 {0*vdd}
vb_code_5  b_code_5  0 {0*vdd}
vb_code_4  b_code_4  0 {0*vdd}
vb_code_3  b_code_3  0 {0*vdd}
vb_code_2  b_code_2  0 {0*vdd}
vb_code_1  b_code_1  0 {0*vdd}
vb_code_0  b_code_0  0 {0*vdd}

* ============================================================================
* Wire load of the clock root
* ============================================================================

cw_clk_root clk_root 0 30f

* ============================================================================
* Start state
* ============================================================================

* A source-stepped operating point loses crystal amplitude, so the
* oscillator's nets start from .ic with room for Newton to converge.
.options itl1=1000

.ic v(xcore.xalc.vfilt) = {vfilt0}
.ic v(x1) = {x1_ic} v(x2) = {x2_ic} v(xcore.vrep) = {vrep_ic}

* first guesses from dc_step's state at a current peak at tt
.control
set vfilt_node      = xcore.xalc.vfilt
set start_x1_node   = x1
set start_x2_node   = x2
set start_vrep_node = xcore.vrep
set start_current   = 151n
set start_vfilt     = 0.265
set start_x1        = 0.284
set start_x2        = 0.279
set start_vrep      = 0.294
* Two trials of 8 periods: the logic is evaluated at every time point even
* with its clock gated, so a trial period costs about 30 s of CPU. They
* leave a start residual of about 0.06 at tt, so the figure is that of a
* crystal some 6 % off the reset state's amplitude; the limit is 3.4 times
* the figure of 0.873 uW (design run of 1fa01b9).
set start_periods   = 8
set start_trials    = 2
.endc

.include $ROOT/benches/include/xo_start.spice

* ============================================================================
* 16 modulator clocks
* ============================================================================

.control
alterparam istart  = $start_current
alterparam vfilt0  = $start_vfilt
alterparam x1_ic   = $start_x1
alterparam x2_ic   = $start_x2
alterparam vrep_ic = $start_vrep

* The slicer switches near the start phase and half a period later, so the
* reset is released a quarter period away from both edges.
alterparam trel    = 1.6022e-4
reset
let tclk  = 1/32768
let tfrom = 8*tclk
let tto   = tfrom + 16*16*tclk
let tstep = tclk/100
set tfrom_s = "$&tfrom"
set tto_s   = "$&tto"
set tstep_s = "$&tstep"
save vdd i(vdd) i(vlogic)
tran $tstep_s $tto_s 0 $tstep_s
rusage tranpoints accept rejected traniter trantime

* meas cuts its window to the data, so a stopped run prints no figure
let tclk  = 1/32768
let tfrom = 8*tclk
let tto   = tfrom + 16*16*tclk
let tend  = time[length(time) - 1]
if tend < tto - tclk/1000
  echo "power: the transient stopped at $&tend s"
else
  meas tran supply_current avg i(vdd) from=$tfrom_s to=$tto_s
  meas tran supply avg v(vdd) from=$tfrom_s to=$tto_s
  meas tran logic_current avg i(vlogic) from=$tfrom_s to=$tto_s
  let power_uw   = -supply_current*supply*1e6
  let current_na = -supply_current*1e9
  let logic_na   = logic_current*1e9
  echo "current_na = $&current_na"
  echo "logic_na = $&logic_na"
  echo "power_uw = $&power_uw"
end
echo "start_residual = $start_residual"
.endc
