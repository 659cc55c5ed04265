Elmtick dc_step bench
* ----------------------------------------------------------------------------
* dc_step.sp    DC level step at X2 for each C_L1 switch
* ----------------------------------------------------------------------------

.include $ROOT/tests/fixtures/xtal_32k.spice
.include $ROOT/benches/include/cl1_cosim.spice

.param tclk    = {1/32768}
.param istart  = 151n
.param vfilt0  = 0.265
.param x1_ic   = 0.284
.param x2_ic   = 0.279
.param vrep_ic = 0.294
.param trel    = 1
.param periods = 456

* ============================================================================
* Oscillator with its bias
* ============================================================================

vdd vdd 0 {vdd}

xbias   vdd 0 ia_p ia_n ib_p ib_n vcp vcn ibias_alc ibias_ota ibias_sl bias_npn
xpierce vdd 0 x1 x2 ibias_xo vrep xo_pierce
xalc    vdd 0 x1 ibias_alc ibias_xo vrep xo_alc
xslicer vdd 0 x1 ibias_sl clk_xo vrep xo_slicer
xcl1    vdd 0 x1 x2 vrep cl1a_on cl1b_on cl1_switch
xxtal   x1 x2 xtal_32k istart={istart}

* next stage of the bias output that this bench leaves out
xload_ota ibias_ota ibias_ota 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* ============================================================================
* C_L1 timing logic and decisions
* ============================================================================

xlogic vdd 0 clk_xo rst_n d_dsm cl1a_on cl1b_on cl1_cosim

vrst rst_src 0 pwl(0 0 {trel} 0 {trel + 20n} {vdd})
rrst rst_src rst_n 1k

* mu 0.5 (bits 1 to 4), mu 0.1 (to bit 15) and mu 0.9 (to bit 27), one bit
* every 16 XO periods, changing between the logic's samples
vpat pat_src 0 pwl(
+ 0 0
+ {trel + 8*tclk} {0*vdd}
+ {trel + 8*tclk + 20n} {1*vdd}
+ {trel + 24*tclk} {1*vdd}
+ {trel + 24*tclk + 20n} {0*vdd}
+ {trel + 40*tclk} {0*vdd}
+ {trel + 40*tclk + 20n} {1*vdd}
+ {trel + 56*tclk} {1*vdd}
+ {trel + 56*tclk + 20n} {0*vdd}
+ {trel + 216*tclk} {0*vdd}
+ {trel + 216*tclk + 20n} {1*vdd}
+ {trel + 232*tclk} {1*vdd}
+ {trel + 232*tclk + 20n} {0*vdd}
+ {trel + 248*tclk} {0*vdd}
+ {trel + 248*tclk + 20n} {1*vdd}
+ {trel + 392*tclk} {1*vdd}
+ {trel + 392*tclk + 20n} {0*vdd}
+ {trel + 408*tclk} {0*vdd}
+ {trel + 408*tclk + 20n} {1*vdd})
rpat pat_src d_dsm 1k

.ic v(xalc.vfilt) = {vfilt0}
.ic v(x1) = {x1_ic} v(x2) = {x2_ic} v(vrep) = {vrep_ic}

* ============================================================================
* Start state
* ============================================================================

* First guesses are the state at a motional current peak at each corner,
* which the supply tells apart, so X1 and X2 start on their swing and not at
* the mean. The ss_cold and ff_hot states are far from the tt one (X1 about
* 0.1 V higher at ss_cold and lower at ff_hot), and a search from the tt
* state does not reach them.
.control
set vfilt_node      = xalc.vfilt
set start_x1_node   = x1
set start_x2_node   = x2
set start_vrep_node = vrep
set start_periods   = 32
set start_trials    = 4

let start_supply = @vdd[dc]
set start_current = 151n
set start_vfilt   = 0.265
set start_x1      = 0.284
set start_x2      = 0.279
set start_vrep    = 0.294
if start_supply < 1.14
  set start_current = 195.0n
  set start_vfilt   = 0.3822
  set start_x1      = 0.3630
  set start_x2      = 0.3570
  set start_vrep    = 0.3733
end
if start_supply > 1.26
  set start_current = 224.8n
  set start_vfilt   = 0.1905
  set start_x1      = 0.1692
  set start_x2      = 0.1834
  set start_vrep    = 0.1856
end
.endc

.include $ROOT/benches/include/xo_start.spice

* ============================================================================
* Toggles
* ============================================================================

.control
alterparam istart  = $start_current
alterparam vfilt0  = $start_vfilt
alterparam x1_ic   = $start_x1
alterparam x2_ic   = $start_x2
alterparam vrep_ic = $start_vrep
alterparam trel    = 1.5259e-4
reset
let tclk  = 1/32768
let tstop = (456 + 5)*tclk
set tstop_s = "$&tstop"
let tstep = tclk/100
set tstep_s = "$&tstep"
save x2 cl1a_on cl1b_on clk_xo vdd
tran $tstep_s $tstop_s 0 $tstep_s

* The statistics of the main transient alone, since reset clears them.
* ngspice keeps them out of vectors, so they are read back from its print.
rusage rejected > rusage_rejected.txt
rusage accept > rusage_accept.txt
set rejected_s = `cut -c23- rusage_rejected.txt`
set accepted_s = `cut -c23- rusage_accept.txt`
let tran_end_ms = time[length(time) - 1]*1000

meas tran supply avg v(vdd) from=0 to=$tstep_s
let threshold = supply/2
set threshold_s = "$&threshold"

let worst_adjacent = 0
let worst_settled  = 0
let last_toggle    = 0
let toggle         = 0
let edge = 1
dowhile edge <= 9
  let half = floor((edge + 1)/2)
  if edge - 2*floor(edge/2) = 1
    meas tran toggle when v(cl1a_on)=$threshold_s rise=$&half
  else
    meas tran toggle when v(cl1a_on)=$threshold_s fall=$&half
  end
  * A failed meas keeps its old time, and a transient stopped early leaves
  * the last toggles unmeasured, so a toggle that does not move on fails.
  if toggle <= last_toggle
    let worst_adjacent = 1000
    let worst_settled  = 1000
    echo "toggle $&edge not found"
    let edge = edge + 1
    continue
  end
  let last_toggle = toggle
  let b0 = toggle - tclk
  let a0 = toggle + tclk
  let a1 = toggle + 2*tclk
  let s0 = toggle + 8*tclk
  let s1 = toggle + 16*tclk
  set b0_s = "$&b0"
  set t0_s = "$&toggle"
  set a0_s = "$&a0"
  set a1_s = "$&a1"
  set s0_s = "$&s0"
  set s1_s = "$&s1"
  meas tran mean_before  avg v(x2) from=$b0_s to=$t0_s
  meas tran mean_after   avg v(x2) from=$a0_s to=$a1_s
  meas tran mean_settled avg v(x2) from=$s0_s to=$s1_s
  let adjacent = abs(mean_after - mean_before)*1000
  let settled  = abs(mean_settled - mean_before)*1000
  echo "toggle $&edge at $&toggle: adjacent $&adjacent mV, settled $&settled mV"
  if adjacent > worst_adjacent
    let worst_adjacent = adjacent
  end
  if settled > worst_settled
    let worst_settled = settled
  end
  let edge = edge + 1
end

let step_mv = worst_adjacent
if worst_settled > step_mv
  let step_mv = worst_settled
end
echo "step_adjacent_mv = $&worst_adjacent"
echo "step_settled_mv = $&worst_settled"
echo "step_mv = $&step_mv"
echo "start_residual = $start_residual"
echo "tran_end_ms = $&tran_end_ms"
echo "accepted_points = $accepted_s"
echo "rejected_points = $rejected_s"
set cpu_s = `ps --no-headers -o times -p $$`
echo "cpu_seconds = $cpu_s"
.endc
