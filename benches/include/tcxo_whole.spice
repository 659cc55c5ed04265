* ----------------------------------------------------------------------------
* tcxo_whole.spice    Whole IP with its logic, crystal and figures
* ----------------------------------------------------------------------------
* The deck sets the parameters clocks and start_trials and includes this
* file.

.include $ROOT/spice/modulator_core.spice
.include $ROOT/spice/tcxo_core.spice
.include $ROOT/benches/include/ctrl_cosim.spice
.include $ROOT/tests/fixtures/xtal_32k.spice

.param istart  = 151n
.param vfilt0  = 0.265
.param x1_ic   = 0.284
.param x2_ic   = 0.279
.param vrep_ic = 0.294
.param trel    = 1
.param a_word  = 0
.param b_word  = 0

* ============================================================================
* Whole IP
* ============================================================================

vdd vdd 0 {vdd}

xcore vdd 0 x1 x2 clk_xo d_dsm ia_p ia_n ib_p ib_n vcp vcn ph1 ph1d rst clk_cmp
+ cl1a_on cl1b_on a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0
+ b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n a_d5
+ a_d4 a_d3 a_d2 a_d1 a_d0 a_pb5 a_pb4 a_pb3 a_pb2 a_pb1 a_pb0 a_nb5 a_nb4
+ a_nb3 a_nb2 a_nb1 a_nb0 a_db5 a_db4 a_db3 a_db2 a_db1 a_db0 b_d5 b_d4 b_d3
+ b_d2 b_d1 b_d0 b_pb5 b_pb4 b_pb3 b_pb2 b_pb1 b_pb0 b_nb5 b_nb4 b_nb3 b_nb2
+ b_nb1 b_nb0 b_db5 b_db4 b_db3 b_db2 b_db1 b_db0 fb_d fb_pb fb_nb fb_db
+ tcxo_core

xxtal x1 x2 xtal_32k istart={istart}

* ============================================================================
* Runtime logic
* ============================================================================

xctrl vdd 0 clk_d rst_n d_dsm a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b12 b11 b10 b9 b8
+ b7 b6 b5 b4 b3 b2 b1 b0 ph1 ph1d rst clk_cmp cl1a_on cl1b_on bit win a_p5
+ a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3 b_p2
+ b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n a_pb5 a_pb4 a_pb3 a_pb2
+ a_pb1 a_pb0 a_nb5 a_nb4 a_nb3 a_nb2 a_nb1 a_nb0 b_pb5 b_pb4 b_pb3 b_pb2
+ b_pb1 b_pb0 b_nb5 b_nb4 b_nb3 b_nb2 b_nb1 b_nb0 fb_pb fb_nb a_d5 a_d4 a_d3
+ a_d2 a_d1 a_d0 b_d5 b_d4 b_d3 b_d2 b_d1 b_d0 fb_d a_db5 a_db4 a_db3 a_db2
+ a_db1 a_db0 b_db5 b_db4 b_db3 b_db2 b_db1 b_db0 fb_db ctrl_cosim

* The slicer drives a standard-cell clock input, and the logic sees the edge
* 2 ns later through its clock buffer.
aclk      [clk_xo] [clk_s] clock_in
.model clock_in adc_bridge in_low={vdd/2} in_high={vdd/2}
aclk_tree clk_s clk_d clock_tree
.model clock_tree d_buffer rise_delay=2n fall_delay=2n
xload_clk load_clk clk_xo vdd 0 sg13g2_buf_1

* A dummy bridge puts a time point on every edge that the logic takes,
* because the co-simulated logic cannot be backed up. Without it d_cosim cuts
* the step that holds an edge back to just after it, and a retry that fails
* there lands behind the logic. Its 1 ns ramp ends where the logic's outputs
* start.
aclk_mark [clk_d] [clk_mark] clock_mark
.model clock_mark dac_bridge out_low=0 out_high=1 t_rise=1n t_fall=1n
rclk_mark clk_mark 0 1meg

vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 20n} {vdd})
rrst rst_src rst_n 1k

* codes, set by the control section before the start search
va9  a9  0 {vdd*(floor(a_word/512) - 2*floor(a_word/1024))}
va8  a8  0 {vdd*(floor(a_word/256) - 2*floor(a_word/512))}
va7  a7  0 {vdd*(floor(a_word/128) - 2*floor(a_word/256))}
va6  a6  0 {vdd*(floor(a_word/64) - 2*floor(a_word/128))}
va5  a5  0 {vdd*(floor(a_word/32) - 2*floor(a_word/64))}
va4  a4  0 {vdd*(floor(a_word/16) - 2*floor(a_word/32))}
va3  a3  0 {vdd*(floor(a_word/8) - 2*floor(a_word/16))}
va2  a2  0 {vdd*(floor(a_word/4) - 2*floor(a_word/8))}
va1  a1  0 {vdd*(floor(a_word/2) - 2*floor(a_word/4))}
va0  a0  0 {vdd*(floor(a_word/1) - 2*floor(a_word/2))}
vb12 b12 0 {vdd*(floor(b_word/4096) - 2*floor(b_word/8192))}
vb11 b11 0 {vdd*(floor(b_word/2048) - 2*floor(b_word/4096))}
vb10 b10 0 {vdd*(floor(b_word/1024) - 2*floor(b_word/2048))}
vb9  b9  0 {vdd*(floor(b_word/512) - 2*floor(b_word/1024))}
vb8  b8  0 {vdd*(floor(b_word/256) - 2*floor(b_word/512))}
vb7  b7  0 {vdd*(floor(b_word/128) - 2*floor(b_word/256))}
vb6  b6  0 {vdd*(floor(b_word/64) - 2*floor(b_word/128))}
vb5  b5  0 {vdd*(floor(b_word/32) - 2*floor(b_word/64))}
vb4  b4  0 {vdd*(floor(b_word/16) - 2*floor(b_word/32))}
vb3  b3  0 {vdd*(floor(b_word/8) - 2*floor(b_word/16))}
vb2  b2  0 {vdd*(floor(b_word/4) - 2*floor(b_word/8))}
vb1  b1  0 {vdd*(floor(b_word/2) - 2*floor(b_word/4))}
vb0  b0  0 {vdd*(floor(b_word/1) - 2*floor(b_word/2))}

.csparam clocks_cs = {clocks}
.csparam trials_cs = {start_trials}

.ic v(xcore.xalc.vfilt) = {vfilt0}
.ic v(x1) = {x1_ic} v(x2) = {x2_ic} v(xcore.vrep) = {vrep_ic}

* ============================================================================
* Codes for mu 0.75 from the operating point
* ============================================================================

* The codes are set ahead of the start search, because its trials run the
* modulator as the main transient does.
.control
alterparam trel = 1.5259e-4
reset
op
let windows = clocks_cs
set clocks_s = "$&windows"

* Ia and Ib are the currents of the PTAT and VBE/R resistors over their unit
* counts (4 and 8). The last segment of each string gives the current.
let r_ptat = @n.xcore.xbias.xr4.nr1[r_dc]
let r_vbe  = @n.xcore.xbias.xr22.nr1[r_dc]
let ratio  = (v(xcore.xbias.ptat_r3)/r_ptat/4)/(v(xcore.xbias.vbe_r17)/r_vbe/8)
set r_ptat_s = "$&r_ptat"
set r_vbe_s  = "$&r_vbe"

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
set b_word_s  = "$&b_word"
set b_applied = "$&b_code"
alterparam a_word = 128
alterparam b_word = $b_word_s
.endc

* ============================================================================
* Start state
* ============================================================================

* First guesses are the running circuit's own state at a motional current
* peak at each corner, which the supply tells apart: the start of the search
* trial whose growth came nearest to zero. They are written as the search
* prints them, because a start current 0.01 % away can take another first
* decision and grow faster by about 4e-6 per period (see below).
.control
let trials = trials_cs
set start_trials  = "$&trials"
set start_periods = 108
set start_gain    = 2500

let start_supply = @vdd[dc]
let start_level  = start_supply/2
set start_level_s = "$&start_level"
set start_current = 1.09354E-07
set start_vfilt   = 0.258814
set start_x1      = 0.321445
set start_x2      = 0.318405
set start_vrep    = 0.33838
if start_supply < 1.14
  set start_current = 1.26750E-07
  set start_vfilt   = 0.377464
  set start_x1      = 0.40676
  set start_x2      = 0.403904
  set start_vrep    = 0.424409
end
if start_supply > 1.26
  set start_current = 1.29789E-07
  set start_vfilt   = 0.160776
  set start_x1      = 0.219877
  set start_x2      = 0.215608
  set start_vrep    = 0.242441
end
.endc

* ============================================================================
* Start search with the modulator running
* ============================================================================

* Each trial repeats the start of the main transient, reset release and
* codes included, because the decisions switch C_L1 and the running circuit
* settles at another amplitude than the reset state. The growth is taken
* from two stretches of four periods at the same phase of the modulator
* clock, from the starts of clocks 2 and 6, because C_L1 follows a pattern
* of four clocks at mu 0.75 and a straight-line fit reads its ripple as
* growth. The first step is proportional and the later ones are secants.
* The next trial starts from the last current peak with the new current.
* The search leaves the last trial's start state, which the main transient
* repeats, and start_residual, the last step over the new current.
*
* The comparator leaves the operating point unresolved, and its first
* decision sets C_L1 for clock 0, so trials from close states can take
* different paths. At tt one trial in three grew faster than the others by
* 4e-6 per period, about 1 % of start current.
.control
set search_k = 0
set start_residual = 1
while $search_k < $start_trials
  set search_start_current = $start_current
  set search_start_vfilt   = $start_vfilt
  set search_start_x1      = $start_x1
  set search_start_x2      = $start_x2
  set search_start_vrep    = $start_vrep
  alterparam istart  = $start_current
  alterparam vfilt0  = $start_vfilt
  alterparam x1_ic   = $start_x1
  alterparam x2_ic   = $start_x2
  alterparam vrep_ic = $start_vrep
  reset
  let search_period = 1/32768
  let search_stop   = $start_periods*search_period
  let search_step   = search_period/100
  set search_stop_s = "$&search_stop"
  set search_step_s = "$&search_step"
  save i(v.xxtal.vmot) xcore.xalc.vfilt x1 x2 xcore.vrep win
  tran $search_step_s $search_stop_s 0 $search_step_s

  * four periods from the start of clock 2, and the same four of clock 6
  let search_period = 1/32768
  meas tran search_win when v(win)=$start_level_s rise=1 td=1.5259e-4
  let search_ta = search_win + 32*search_period
  set search_ta_s = "$&search_ta"
  meas tran search_ca when i(v.xxtal.vmot)=0 rise=1 td=$search_ta_s
  let search_tb = search_ca + 3.5*search_period
  let search_tc = search_ca + 63.5*search_period
  set search_ca_s = "$&search_ca"
  set search_tb_s = "$&search_tb"
  set search_tc_s = "$&search_tc"
  meas tran search_cb when i(v.xxtal.vmot)=0 rise=1 td=$search_tb_s
  meas tran search_cc when i(v.xxtal.vmot)=0 rise=1 td=$search_tc_s
  let search_td = search_cc + 3.5*search_period
  set search_cb_s = "$&search_cb"
  set search_cc_s = "$&search_cc"
  set search_td_s = "$&search_td"
  meas tran search_cd when i(v.xxtal.vmot)=0 rise=1 td=$search_td_s
  set search_cd_s = "$&search_cd"
  meas tran search_ra rms i(v.xxtal.vmot) from=$search_ca_s to=$search_cb_s
  meas tran search_rb rms i(v.xxtal.vmot) from=$search_cc_s to=$search_cd_s
  meas tran search_vfa avg v(xcore.xalc.vfilt) from=$search_ca_s to=$search_cb_s
  meas tran search_vfb avg v(xcore.xalc.vfilt) from=$search_cc_s to=$search_cd_s
  let search_g = ln(search_rb/search_ra)/64

  let search_i = $start_current
  if $search_k = 0
    let search_new = search_i*(1 + $start_gain*search_g)
  else
    let search_new = search_i - search_g*(search_i - $search_i_old)/(search_g - $search_g_old)
  end
  let search_res = abs(search_new - search_i)/search_new
  echo "start trial $search_k: current $start_current growth $&search_g filter $&search_vfa to $&search_vfb"
  set search_i_old   = "$&search_i"
  set search_g_old   = "$&search_g"
  set start_growth   = "$&search_g"
  set start_residual = "$&search_res"

  * A far first guess steps by at most 25 %, because the filter and the DC
  * levels carried from the last peak belong to the old current.
  if search_new > 1.25*search_i
    let search_new = 1.25*search_i
  end
  if search_new < 0.8*search_i
    let search_new = 0.8*search_i
  end

  * state at the last current peak, with the swing scaled to the new current
  let search_slope = deriv(i(v.xxtal.vmot))
  meas tran search_tpeak when search_slope=0 fall=last
  set search_tpeak_s = "$&search_tpeak"
  let search_tlast = search_tpeak - search_period
  set search_tlast_s = "$&search_tlast"
  meas tran search_ipeak  find i(v.xxtal.vmot) at=$search_tpeak_s
  meas tran search_vfpeak find v(xcore.xalc.vfilt) at=$search_tpeak_s
  meas tran search_x1     find v(x1) at=$search_tpeak_s
  meas tran search_x2     find v(x2) at=$search_tpeak_s
  meas tran search_vrep   find v(xcore.vrep) at=$search_tpeak_s
  meas tran search_x1_mean avg v(x1) from=$search_tlast_s to=$search_tpeak_s
  meas tran search_x2_mean avg v(x2) from=$search_tlast_s to=$search_tpeak_s
  let search_scale = search_new/search_ipeak
  let search_x1 = search_x1_mean + (search_x1 - search_x1_mean)*search_scale
  let search_x2 = search_x2_mean + (search_x2 - search_x2_mean)*search_scale
  set start_current = "$&search_new"
  set start_vfilt   = "$&search_vfpeak"
  set start_x1      = "$&search_x1"
  set start_x2      = "$&search_x2"
  set start_vrep    = "$&search_vrep"
  echo "start trial $search_k end: current $&search_ipeak filter $&search_vfpeak x1 $&search_x1 x2 $&search_x2 vrep $&search_vrep"

  let search_next = $search_k + 1
  set search_k = "$&search_next"
  destroy all
end

* the main transient repeats the last trial
if $start_trials > 0
  set start_current = $search_start_current
  set start_vfilt   = $search_start_vfilt
  set start_x1      = $search_start_x1
  set start_x2      = $search_start_x2
  set start_vrep    = $search_start_vrep
end
.endc

* ============================================================================
* Counted window
* ============================================================================

* Reset is released 5 XO periods after the start, and the slicer's phase
* decides the first rising edge, so the window is found from win. The run
* ends after the decision that follows the last counted one.
.control
alterparam istart  = $start_current
alterparam vfilt0  = $start_vfilt
alterparam x1_ic   = $start_x1
alterparam x2_ic   = $start_x2
alterparam vrep_ic = $start_vrep
reset
let windows = $clocks_s
let tclk  = 1/32768
let tstop = (5 + 2 + 16*(windows + 2))*tclk
let tstep = tclk/100
set tstop_s = "$&tstop"
set tstep_s = "$&tstep"
save bit win d_dsm vdd x1 x2 i(v.xxtal.vmot) xcore.xmod.outp xcore.xmod.outn
+ xcore.xbias.ptat_r3 xcore.xbias.vbe_r17 a_p5 a_n5 b_p5 b_n5
tran $tstep_s $tstop_s 0 $tstep_s

* ngspice keeps its statistics out of vectors, so they are read back from
* its print
rusage rejected > rusage_rejected.txt
rusage accept > rusage_accept.txt
set rejected_s = `cut -c23- rusage_rejected.txt`
set accepted_s = `cut -c23- rusage_accept.txt`

* vectors of the operating point are out of scope from here
let tclk    = 1/32768
let windows = $clocks_s
meas tran supply avg v(vdd) from=0 to=$tstep_s
let threshold = supply/2
set threshold_s = "$&threshold"
meas tran window_start when v(win)=$threshold_s rise=1 td=1.5259e-4
let tfrom = window_start + 16*tclk + tclk/4
let tto   = tfrom + windows*16*tclk
set tfrom_s = "$&tfrom"
set tto_s   = "$&tto"

meas tran ptat_v avg v(xcore.xbias.ptat_r3) from=$tfrom_s to=$tto_s
meas tran vbe_v  avg v(xcore.xbias.vbe_r17) from=$tfrom_s to=$tto_s
meas tran bit_avg avg v(bit) from=$tfrom_s to=$tto_s
meas tran x2_trough min v(x2) from=$tfrom_s to=$tto_s

* meas clips its window to the data, so a transient that stopped early
* must leave the figures unset
let tlast = time[length(time) - 1]
let tneed = window_start + (16*windows + 15.5)*tclk
if tlast < tneed
  echo "transient stopped at $&tlast s, no figures"
  quit 1
end

* ============================================================================
* Integrator state at each decision
* ============================================================================

* As in the modulator bench: the state just after the comparator clock
* rises, the decision half a period later, and the dither units of the next
* clock in the middle of its steering.
let state    = v(xcore.xmod.outp) - v(xcore.xmod.outn)
let dither   = 2*(v(a_p5) + v(a_n5)) + v(b_p5) + v(b_n5)
let states   = vector(windows + 1)
let decided  = vector(windows)
let dithered = vector(windows)
let count = 0
dowhile count <= windows
  let tread = window_start + (16*count + 15)*tclk + 1u
  let tbit  = tread + tclk/2
  let tmid  = window_start + (16*count + 26)*tclk
  set tread_s = "$&tread"
  set tbit_s  = "$&tbit"
  set tmid_s  = "$&tmid"
  meas tran state_at find state at=$tread_s
  let states[count] = state_at
  let decision  = 0
  let dither_at = 0
  if count < windows
    meas tran decision find v(d_dsm) at=$tbit_s
    meas tran dither_at find dither at=$tmid_s
    let decided[count]  = floor(decision/supply + 0.5)
    let dithered[count] = floor(dither_at/supply + 0.5)
  end
  if windows <= 16
    let shown = decision/supply
    let shown_dither = dither_at/supply
    echo "clock $&count: state $&state_at V, d $&shown, next dither $&shown_dither"
  end
  let count = count + 1
end

let steps   = states[1,windows] - states[0,windows - 1]
let ones    = mean(decided)*windows
let best    = 0
let swing   = 0
let state_k = 0
dowhile state_k < 4
  let offset  = abs(dithered - state_k)
  let member  = 1 - offset/(offset + 1e-30)
  let zeros_k = mean(member*(1 - decided))*windows
  let ones_k  = mean(member*decided)*windows
  let least   = zeros_k
  if ones_k < least
    let least = ones_k
  end
  if least > best
    let best  = least
    let swing = mean(steps*member*(1 - decided))*windows/zeros_k - mean(steps*member*decided)*windows/ones_k
  end
  let state_k = state_k + 1
end

* no corrected density unless one dither state has clocks of both decisions
set rc_ok = 0
if best > 0
  set rc_ok = 1
  let residue = (states[windows] - states[0])/swing
end

* ============================================================================
* Envelope
* ============================================================================

* Motional current amplitude of each XO period over the counted window,
* between rising zero crossings, and a straight-line fit over its second
* half. A dead amplifier loses 1.2 % of amplitude in 128 periods.
let periods = windows*16
let edge_first = 0
meas tran edge_first when i(v.xxtal.vmot)=0 rise=1 td=$tfrom_s
let amplitude = vector(periods)
let index = vector(periods)
let zero_a = edge_first
let n = 0
dowhile n < periods
  let zero_b = zero_a + tclk/2
  set za_s = "$&zero_a"
  set zb_s = "$&zero_b"
  meas tran zero_next when i(v.xxtal.vmot)=0 rise=1 td=$zb_s
  let zero_b = zero_next
  set zb_s = "$&zero_b"
  meas tran period_rms rms i(v.xxtal.vmot) from=$za_s to=$zb_s
  let amplitude[n] = period_rms
  let index[n] = n
  let zero_a = zero_b
  let n = n + 1
end
let half  = floor(periods/2)
let xs    = index[half,periods - 1]
let ys    = amplitude[half,periods - 1]
let xm    = mean(xs)
let ym    = mean(ys)
let slope = mean((xs - xm)*(ys - ym))/mean((xs - xm)^2)
let envelope_change_pct = slope*half/ym*100
let amp_ratio = amplitude[periods - 1]/amplitude[0]

* gate amplitude over the last period
let zlast_a = zero_a - tclk
set zla_s = "$&zlast_a"
set zlb_s = "$&zero_a"
meas tran x1_top max v(x1) from=$zla_s to=$zlb_s
meas tran x1_bottom min v(x1) from=$zla_s to=$zlb_s

* ============================================================================
* Figures
* ============================================================================

let ia_avg       = ptat_v/$r_ptat_s/4
let ib_avg       = vbe_v/$r_vbe_s/8
let density      = bit_avg/supply
let mu_formula   = (8*ia_avg + $b_applied*ib_avg)/(4*ib_avg) + 0.5
let bd_error     = density - mu_formula
let bd_error_abs = abs(bd_error)
let a1_mv        = (x1_top - x1_bottom)/2*1000
let trough_mv    = x2_trough*1000
let im_first_na  = amplitude[0]*sqrt(2)*1e9
echo "b_code = $b_applied"
let swing_mv = swing*1000
echo "ones = $&ones"
echo "swing_mv = $&swing_mv"
echo "density = $&density"
echo "mu_formula = $&mu_formula"
echo "bd_error = $&bd_error"
echo "bd_error_abs = $&bd_error_abs"
if $rc_ok = 1
  let density_rc   = (ones + residue)/windows
  let rc_error     = density_rc - mu_formula
  let rc_error_abs = abs(rc_error)
  echo "density_rc = $&density_rc"
  echo "rc_error = $&rc_error"
  echo "rc_error_abs = $&rc_error_abs"
else
  echo "no corrected density: no dither state has clocks of both decisions"
end
echo "amp_ratio = $&amp_ratio"
echo "envelope_change_pct = $&envelope_change_pct"
echo "im_first_na = $&im_first_na"
echo "a1_mv = $&a1_mv"
echo "trough_mv = $&trough_mv"
echo "start_residual = $start_residual"
echo "accepted_points = $accepted_s"
echo "rejected_points = $rejected_s"
set cpu_s = `ps --no-headers -o times -p $$`
echo "cpu_seconds = $cpu_s"
.endc
