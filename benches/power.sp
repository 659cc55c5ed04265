Elmtick power bench
* ----------------------------------------------------------------------------
* power.sp    Supply power of the whole IP with its synthesised logic
* ----------------------------------------------------------------------------

.include $ROOT/spice/modulator_core.spice
.include $ROOT/spice/tcxo_core.spice
.include $ROOT/build/synth/tcxo_ctrl.spice
.include $ROOT/tests/fixtures/xtal_32k.spice

.param istart = 150n
.param vfilt0 = 0.2
.param trel   = 1

* ============================================================================
* Whole IP
* ============================================================================

vdd vdd 0 {vdd}

xcore vdd 0 x1 x2 clk_xo d_dsm ia_p ia_n ib_p ib_n vcp vcn
+ ph1 ph1d ph2 ph2d rst clk_cmp cl1a_on cl1b_on
+ a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n tcxo_core

* The synthesised netlist has no clock tree yet. The slicer drives the
* tree's root, which a single sg13g2_buf_4 stands for here, and a minimum
* slicer stage driving every flop directly stops the transient.
xclock_root clk_root clk_xo vdd 0 sg13g2_buf_4

xlogic clk_root rst_n d_dsm
+ a_code_9 a_code_8 a_code_7 a_code_6 a_code_5 a_code_4 a_code_3 a_code_2 a_code_1 a_code_0 b_code_12 b_code_11 b_code_10 b_code_9 b_code_8 b_code_7 b_code_6 b_code_5 b_code_4 b_code_3 b_code_2 b_code_1 b_code_0
+ ph1 ph1d ph2 ph2d rst clk_cmp cl1a_on cl1b_on
+ a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n bit_out window_start vdd 0 tcxo_ctrl

xxtal x1 x2 xtal_32k istart={istart}

vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 20n} {vdd})
rrst rst_src rst_n 1k

* code pins at a = +8, b = -7, near mu 0.75 at 25 C
va_code_9 a_code_9 0 {0*vdd}
va_code_8 a_code_8 0 {0*vdd}
va_code_7 a_code_7 0 {1*vdd}
va_code_6 a_code_6 0 {0*vdd}
va_code_5 a_code_5 0 {0*vdd}
va_code_4 a_code_4 0 {0*vdd}
va_code_3 a_code_3 0 {0*vdd}
va_code_2 a_code_2 0 {0*vdd}
va_code_1 a_code_1 0 {0*vdd}
va_code_0 a_code_0 0 {0*vdd}
vb_code_12 b_code_12 0 {1*vdd}
vb_code_11 b_code_11 0 {0*vdd}
vb_code_10 b_code_10 0 {0*vdd}
vb_code_9 b_code_9 0 {1*vdd}
vb_code_8 b_code_8 0 {1*vdd}
vb_code_7 b_code_7 0 {1*vdd}
vb_code_6 b_code_6 0 {0*vdd}
vb_code_5 b_code_5 0 {0*vdd}
vb_code_4 b_code_4 0 {0*vdd}
vb_code_3 b_code_3 0 {0*vdd}
vb_code_2 b_code_2 0 {0*vdd}
vb_code_1 b_code_1 0 {0*vdd}
vb_code_0 b_code_0 0 {0*vdd}

.ic v(xcore.xalc.vfilt) = {vfilt0}

* ============================================================================
* Start state
* ============================================================================

.control
set vfilt_node    = xcore.xalc.vfilt
set start_current = 146n
set start_vfilt   = 0.265
set start_periods = 24
set start_trials  = 3
.endc

.include $ROOT/benches/include/xo_start.spice

* ============================================================================
* 16 modulator clocks
* ============================================================================

.control
alterparam istart = $start_current
alterparam vfilt0 = $start_vfilt
alterparam trel   = 1.5259e-4
reset
let tclk  = 1/32768
let tfrom = 8*tclk
let tto   = tfrom + 16*16*tclk
let tstep = tclk/100
set tfrom_s = "$&tfrom"
set tto_s   = "$&tto"
set tstep_s = "$&tstep"
save vdd i(vdd)
tran $tstep_s $tto_s 0 $tstep_s
meas tran supply_current avg i(vdd) from=$tfrom_s to=$tto_s
meas tran supply avg v(vdd) from=$tfrom_s to=$tto_s
let power_uw = -supply_current*supply*1e6
let current_na = -supply_current*1e9
echo "current_na = $&current_na"
echo "power_uw = $&power_uw"
echo "start_residual = $start_residual"
.endc
