* ----------------------------------------------------------------------------
* xo_start.spice    Search for the oscillator's steady start state
* ----------------------------------------------------------------------------
* The deck defines the parameters istart (the crystal's start current) and
* vfilt0 (the ALC filter's start voltage, set with .ic), and sets in an
* earlier control block: vfilt_node (the filter net), start_current and
* start_vfilt (first guesses), start_periods (the length of one trial) and
* start_trials. Each trial starts from the last one's final filter voltage,
* so the filter follows the amplitude, and the start current moves by a
* secant step on the amplitude's growth per period. The search leaves
* start_current, start_vfilt, start_growth and start_residual, the last
* step of the start current over its new value.
*
* A deck that also sets start_x1_node, start_x2_node and start_vrep_node,
* with .ic on those nets from the parameters x1_ic, x2_ic and vrep_ic and
* first guesses start_x1, start_x2 and start_vrep, gets them carried too.
* Each trial then starts at the last current peak of the one before, with
* the nets at their values at that instant, so the DC levels, the filter
* and the crystal start together. The search then leaves start_current at
* the last peak, and start_residual is its distance from the estimate of
* the steady current.

.control
set search_k = 0
set start_residual = 1
set start_growth = 0
while $search_k < $start_trials
  alterparam istart = $start_current
  alterparam vfilt0 = $start_vfilt
  if $?start_x1_node
    alterparam x1_ic   = $start_x1
    alterparam x2_ic   = $start_x2
    alterparam vrep_ic = $start_vrep
  end
  reset
  let search_period = 1/32768
  let search_stop   = $start_periods*search_period
  let search_step   = search_period/100
  set search_stop_s = "$&search_stop"
  set search_step_s = "$&search_step"
  if $?start_x1_node
    save i(v.xxtal.vmot) v($vfilt_node) v($start_x1_node) v($start_x2_node) v($start_vrep_node)
  else
    save i(v.xxtal.vmot) v($vfilt_node)
  end
  tran $search_step_s $search_stop_s 0 $search_step_s

  * Growth from a straight-line fit of the log amplitude over whole periods
  * of the motional current, between its rising zero crossings, because a
  * window of 1/32768 s beats with the pulled period and two periods alone
  * leave a growth error as large as the growth itself.
  let search_n    = $start_periods - 3
  let search_x    = vector(search_n)
  let search_y    = vector(search_n)
  let search_w    = vector(search_n)
  let search_edge = 2
  while search_edge < search_n + 2
    let search_next_edge = search_edge + 1
    meas tran search_ca when i(v.xxtal.vmot)=0 rise=$&search_edge
    meas tran search_cb when i(v.xxtal.vmot)=0 rise=$&search_next_edge
    set search_ca_s = "$&search_ca"
    set search_cb_s = "$&search_cb"
    meas tran search_rms rms i(v.xxtal.vmot) from=$search_ca_s to=$search_cb_s
    meas tran search_vfw avg v($vfilt_node) from=$search_ca_s to=$search_cb_s
    let search_x[search_edge - 2] = search_edge
    let search_y[search_edge - 2] = ln(search_rms)
    let search_w[search_edge - 2] = search_vfw
    let search_edge = search_edge + 1
  end
  let search_xm = mean(search_x)
  let search_ym = mean(search_y)
  let search_g  = mean((search_x - search_xm)*(search_y - search_ym))/mean((search_x - search_xm)^2)
  let search_wm = mean(search_w)
  let search_d  = mean((search_x - search_xm)*(search_w - search_wm))/mean((search_x - search_xm)^2)
  let search_c0 = search_ca
  let search_c3 = search_cb
  set search_c0_s = "$&search_c0"
  set search_c3_s = "$&search_c3"
  meas tran search_vfend find v($vfilt_node) at=$search_stop_s

  * secant on the growth per period, a proportional step the first time and
  * always where the nets are carried, because a 24-period trial is too short
  * for the ALC filter and a secant between close currents then sees noise
  let search_i = $start_current
  if $search_k = 0 or $?start_x1_node
    let search_new = search_i*(1 + 2000*search_g)
  else
    let search_new = search_i - search_g*(search_i - $search_i_old)/(search_g - $search_g_old)
  end
  let search_res = abs(search_new - search_i)/search_new
  echo "start trial $search_k: current $start_current growth $&search_g filter $&search_wm drift $&search_d"
  set search_i_old   = "$&search_i"
  set search_g_old   = "$&search_g"
  set start_growth   = "$&search_g"
  set start_residual = "$&search_res"
  set start_current  = "$&search_new"
  set start_vfilt    = "$&search_vfend"

  * state at the last current peak, which the next trial starts from
  if $?start_x1_node
    let search_slope = deriv(i(v.xxtal.vmot))
    meas tran search_tpeak when search_slope=0 fall=last
    set search_tpeak_s = "$&search_tpeak"
    meas tran search_ipeak  find i(v.xxtal.vmot) at=$search_tpeak_s
    meas tran search_vfpeak find v($vfilt_node) at=$search_tpeak_s
    meas tran search_x1     find v($start_x1_node) at=$search_tpeak_s
    meas tran search_x2     find v($start_x2_node) at=$search_tpeak_s
    meas tran search_vrep   find v($start_vrep_node) at=$search_tpeak_s
    let search_res = abs(search_new - search_ipeak)/search_new
    set start_residual = "$&search_res"
    set start_vfilt    = "$&search_vfpeak"
    set start_vrep     = "$&search_vrep"
    if $search_k < $start_trials - 1
      * A far first guess, as at a corner, steps by at most 25 %, because
      * the ALC filter cannot follow a larger step within one trial.
      if search_new > 1.25*search_ipeak
        let search_new = 1.25*search_ipeak
      end
      if search_new < 0.8*search_ipeak
        let search_new = 0.8*search_ipeak
      end
      set start_current = "$&search_new"

      * a new current scales the swing about the last period's mean
      meas tran search_x1_mean avg v($start_x1_node) from=$search_c0_s to=$search_c3_s
      meas tran search_x2_mean avg v($start_x2_node) from=$search_c0_s to=$search_c3_s
      let search_scale = search_new/search_ipeak
      let search_x1 = search_x1_mean + (search_x1 - search_x1_mean)*search_scale
      let search_x2 = search_x2_mean + (search_x2 - search_x2_mean)*search_scale
    else
      set start_current = "$&search_ipeak"
    end
    set start_x1 = "$&search_x1"
    set start_x2 = "$&search_x2"
  end

  let search_next = $search_k + 1
  set search_k = "$&search_next"
  destroy all
end
.endc
