* ----------------------------------------------------------------------------
* tcxo_whole.spice    Whole IP with its logic, crystal and figures
* ----------------------------------------------------------------------------
* The deck sets the parameter clocks (modulator clocks counted) and includes
* this file. The crystal and the ALC start at the state that xo_start finds,
* the codes are solved for mu 0.75 from the run's own Ia/Ib, and the bit
* density is counted over one window from its defined start.

.include $ROOT/spice/modulator_core.spice
.include $ROOT/spice/tcxo_core.spice
.include $ROOT/benches/include/ctrl_cosim.spice
.include $ROOT/benches/include/unit_replica.spice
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

xxtal x1 x2 xtal_32k istart={istart}

* ============================================================================
* Runtime logic
* ============================================================================

xctrl vdd 0 clk_d rst_n d_dsm
+ a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ ph1 ph1d ph2 ph2d rst clk_cmp cl1a_on cl1b_on bit win
+ a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n ctrl_cosim

* the slicer drives a standard-cell clock input
aclk [clk_xo] [clk_d] clock_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2}
xload_clk load_clk clk_xo vdd 0 sg13g2_buf_1

vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 20n} {vdd})
rrst rst_src rst_n 1k

* codes, set by the control section
va9 a9 0 0
va8 a8 0 0
va7 a7 0 0
va6 a6 0 0
va5 a5 0 0
va4 a4 0 0
va3 a3 0 0
va2 a2 0 0
va1 a1 0 0
va0 a0 0 0
vb12 b12 0 0
vb11 b11 0 0
vb10 b10 0 0
vb9 b9 0 0
vb8 b8 0 0
vb7 b7 0 0
vb6 b6 0 0
vb5 b5 0 0
vb4 b4 0 0
vb3 b3 0 0
vb2 b2 0 0
vb1 b1 0 0
vb0 b0 0 0

xunits vdd 0 ia_p ia_n ib_p ib_n vcp vcn unit_replica
bclocks clocks_node 0 v={clocks}
rclocks clocks_node 0 1meg

.ic v(xcore.xalc.vfilt) = {vfilt0}

* ============================================================================
* Start state
* ============================================================================

.control
set vfilt_node    = xcore.xalc.vfilt
set start_current = 146n
set start_vfilt   = 0.265
set start_periods = 24
set start_trials  = 4
.endc

.include $ROOT/benches/include/xo_start.spice

.control

* ============================================================================
* Codes for mu 0.75 from this operating point
* ============================================================================

alterparam istart = $start_current
alterparam vfilt0 = $start_vfilt
alterparam trel   = 1.5259e-4
reset
op
let vsupply = v(vdd)
let windows = v(clocks_node)
set clocks  = "$&windows"

let ratio   = (i(v.xunits.vsrc_ia) + i(v.xunits.vsnk_ia))/(i(v.xunits.vsrc_ib) + i(v.xunits.vsnk_ib))
let a_code  = 8
let b_value = 1 - a_code*ratio
let b_steps = floor(abs(b_value)*128 + 0.5)
let b_code  = b_steps/128
if b_value < 0
  let b_code = -b_code
end
let b_word = b_steps
if b_value < 0
  let b_word = b_word + 4096
end
let k = 0
dowhile k < 10
  let level = vsupply*(floor(128/2^k) - 2*floor(128/2^(k+1)))
  alter va$&k dc = $&level
  let k = k + 1
end
let k = 0
dowhile k < 13
  let level = vsupply*(floor(b_word/2^k) - 2*floor(b_word/2^(k+1)))
  alter vb$&k dc = $&level
  let k = k + 1
end
set b_applied = "$&b_code"

* ============================================================================
* Counted window
* ============================================================================

* reset is released 5 XO periods after the start, and the slicer's phase
* decides the first rising edge, so the window is found from win
let tclk  = 1/32768
let tstop = (5 + 2 + 16*($clocks + 1))*tclk
let tstep = tclk/100
set tstop_s = "$&tstop"
set tstep_s = "$&tstep"
save bit win vdd x1 x2 i(v.xxtal.vmot) v.xunits.vsrc_ia#branch v.xunits.vsnk_ia#branch
+ v.xunits.vsrc_ib#branch v.xunits.vsnk_ib#branch
tran $tstep_s $tstop_s 0 $tstep_s

meas tran supply avg v(vdd) from=0 to=$tstep_s
let threshold = supply/2
set threshold_s = "$&threshold"
meas tran window_start when v(win)=$threshold_s rise=1 td=1.5259e-4
let tfrom = window_start + 16*tclk + tclk/4
let tto   = tfrom + $clocks*16*tclk
let tlast = tto - tclk
let tfirst_end = window_start + tclk
set tfrom_s = "$&tfrom"
set tto_s   = "$&tto"
set tlast_s = "$&tlast"
set tws_s   = "$&window_start"
set tfe_s   = "$&tfirst_end"

meas tran ia_src avg i(v.xunits.vsrc_ia) from=$tfrom_s to=$tto_s
meas tran ia_snk avg i(v.xunits.vsnk_ia) from=$tfrom_s to=$tto_s
meas tran ib_src avg i(v.xunits.vsrc_ib) from=$tfrom_s to=$tto_s
meas tran ib_snk avg i(v.xunits.vsnk_ib) from=$tfrom_s to=$tto_s
meas tran bit_avg avg v(bit) from=$tfrom_s to=$tto_s
meas tran im_first rms i(v.xxtal.vmot) from=$tws_s to=$tfe_s
meas tran im_last rms i(v.xxtal.vmot) from=$tlast_s to=$tto_s
meas tran x1_top max v(x1) from=$tlast_s to=$tto_s
meas tran x1_bottom min v(x1) from=$tlast_s to=$tto_s
meas tran x2_trough min v(x2) from=$tfrom_s to=$tto_s

* ============================================================================
* Figures
* ============================================================================

let ia_avg       = (ia_src + ia_snk)/2
let ib_avg       = (ib_src + ib_snk)/2
let density      = bit_avg/supply
let mu_formula   = (8*ia_avg + $b_applied*ib_avg)/(4*ib_avg) + 0.5
let bd_error     = density - mu_formula
let bd_error_abs = abs(bd_error)
let amp_ratio    = im_last/im_first
let a1_mv        = (x1_top - x1_bottom)/2*1000
let trough_mv    = x2_trough*1000
echo "b_code = $b_applied"
echo "density = $&density"
echo "mu_formula = $&mu_formula"
echo "bd_error = $&bd_error"
echo "bd_error_abs = $&bd_error_abs"
echo "amp_ratio = $&amp_ratio"
echo "a1_mv = $&a1_mv"
echo "trough_mv = $&trough_mv"
echo "start_residual = $start_residual"
.endc
