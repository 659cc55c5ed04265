* ----------------------------------------------------------------------------
* modulator_run.spice    Modulator with its logic, counted from a defined start
* ----------------------------------------------------------------------------
* The deck sets the parameters mu and clocks and includes this file.

.include $ROOT/spice/modulator_core.spice
.include $ROOT/benches/include/ctrl_cosim.spice

* ============================================================================
* Supply, bias and modulator
* ============================================================================

vdd vdd 0 {vdd}

xbias vdd 0 ia_p ia_n ib_p ib_n vcp vcn ibias_alc ibias_ota ibias_sl bias_npn

* next stages of the bias outputs that this bench leaves out
xload_alc ibias_alc ibias_alc 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xload_sl  ibias_sl  ibias_sl  0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

xmod vdd 0 ia_p ia_n ib_p ib_n vcp vcn ibias_ota ph1 ph1d rst clk_cmp d_dsm
+ a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3
+ b_p2 b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n a_d5 a_d4 a_d3 a_d2
+ a_d1 a_d0 a_pb5 a_pb4 a_pb3 a_pb2 a_pb1 a_pb0 a_nb5 a_nb4 a_nb3 a_nb2 a_nb1
+ a_nb0 a_db5 a_db4 a_db3 a_db2 a_db1 a_db0 b_d5 b_d4 b_d3 b_d2 b_d1 b_d0
+ b_pb5 b_pb4 b_pb3 b_pb2 b_pb1 b_pb0 b_nb5 b_nb4 b_nb3 b_nb2 b_nb1 b_nb0
+ b_db5 b_db4 b_db3 b_db2 b_db1 b_db0 fb_d fb_pb fb_nb fb_db modulator_core

* ============================================================================
* Runtime logic
* ============================================================================

xctrl vdd 0 clk_xo rst_n d_dsm a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b12 b11 b10 b9 b8
+ b7 b6 b5 b4 b3 b2 b1 b0 ph1 ph1d rst clk_cmp cl1a_on cl1b_on bit win a_p5
+ a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3 b_p2
+ b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n a_pb5 a_pb4 a_pb3 a_pb2
+ a_pb1 a_pb0 a_nb5 a_nb4 a_nb3 a_nb2 a_nb1 a_nb0 b_pb5 b_pb4 b_pb3 b_pb2
+ b_pb1 b_pb0 b_nb5 b_nb4 b_nb3 b_nb2 b_nb1 b_nb0 fb_pb fb_nb a_d5 a_d4 a_d3
+ a_d2 a_d1 a_d0 b_d5 b_d4 b_d3 b_d2 b_d1 b_d0 fb_d a_db5 a_db4 a_db3 a_db2
+ a_db1 a_db0 b_db5 b_db4 b_db3 b_db2 b_db1 b_db0 fb_db ctrl_cosim

* The XO clock is a digital source at the logic's input. An analog clock
* with 20 ns edges costs about 36 time points per XO period at its corners.
vosc_ctl osc_ctl 0 0
aosc osc_ctl clk_xo xo_clock
.model xo_clock d_osc cntl_array=[-1 1] freq_array=[32768 32768]
+ duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n

* The digital clock alone puts no time point on its edges, so a step can
* pass an edge and be backed up when the logic's outputs follow it, and the
* co-simulated logic cannot be backed up with it. A dummy source puts time
* points on every edge (at 0 and 1 ns, the clock's delay).
vedges edges 0 pulse(0 1m 0 1n 1n {0.5/32768 - 1n} {1/32768})
redges edges 0 1meg

vrst rst_src 0 pwl(0 0 200u 0 200.02u {vdd})
rrst rst_src rst_n 1k

* codes, set by the control section
va9  a9  0 0
va8  a8  0 0
va7  a7  0 0
va6  a6  0 0
va5  a5  0 0
va4  a4  0 0
va3  a3  0 0
va2  a2  0 0
va1  a1  0 0
va0  a0  0 0
vb12 b12 0 0
vb11 b11 0 0
vb10 b10 0 0
vb9  b9  0 0
vb8  b8  0 0
vb7  b7  0 0
vb6  b6  0 0
vb5  b5  0 0
vb4  b4  0 0
vb3  b3  0 0
vb2  b2  0 0
vb1  b1  0 0
vb0  b0  0 0

bmu     mu_node     0 v={mu}
rmu     mu_node     0 1meg
bclocks clocks_node 0 v={clocks}
rclocks clocks_node 0 1meg

.options method=gear trtol=1
* Looser absolute tolerances keep the decisions and the integrator state
* within 0.2 mV at about 0.65 of the CPU. The crystal benches cannot take
* them.
.options abstol=1e-11 vntol=1e-5

.control
save bit win d_dsm vdd mu_node clocks_node xmod.outp xmod.outn xbias.ptat_r3
+ xbias.vbe_r17 a_p5 a_n5 b_p5 b_n5

* ============================================================================
* Unit currents of the bias cell
* ============================================================================

* Ia and Ib are the currents of the PTAT and VBE/R resistors over their unit
* counts (4 and 8). The last segment of each string gives the current.
op
let target  = v(mu_node)
let windows = v(clocks_node)
let vsupply = v(vdd)
let r_ptat  = @n.xbias.xr4.nr1[r_dc]
let r_vbe   = @n.xbias.xr22.nr1[r_dc]
let ratio   = (v(xbias.ptat_r3)/r_ptat/4)/(v(xbias.vbe_r17)/r_vbe/8)
set r_ptat_s = "$&r_ptat"
set r_vbe_s  = "$&r_vbe"

* ============================================================================
* Test codes from this operating point
* ============================================================================

* a is the table's largest code, b with 7 fraction bits sets the target
if target >= 0.5
  let a_code = 8
else
  let a_code = -8
end
let b_value = 4*(target - 0.5) - a_code*ratio
let b_steps = floor(abs(b_value)*128 + 0.5)
let b_code  = b_steps/128
if b_value < 0
  let b_code = -b_code
end

* sign and magnitude words, 4 and 7 fraction bits
let a_word = abs(a_code)*16
if a_code < 0
  let a_word = a_word + 512
end
let b_word = b_steps
if b_value < 0
  let b_word = b_word + 4096
end
let k = 0
dowhile k < 10
  let level = vsupply*(floor(a_word/2^k) - 2*floor(a_word/2^(k+1)))
  alter va$&k dc = $&level
  let k = k + 1
end
let k = 0
dowhile k < 13
  let level = vsupply*(floor(b_word/2^k) - 2*floor(b_word/2^(k+1)))
  alter vb$&k dc = $&level
  let k = k + 1
end
set a_applied = "$&a_code"
set b_applied = "$&b_code"
set clocks_s  = "$&windows"

* ============================================================================
* Counted window
* ============================================================================

* bit carries each decision for the 16 XO periods that follow it, so the
* count starts one modulator period after the window's first edge, and the
* run ends after the decision that follows the last counted one
let tclk  = 1/32768
let tstop = (7 + 16*(windows + 2))*tclk
set tstop_s = "$&tstop"

* Steps are held to 2.5 us. With 10 us steps gear stops with 'timestep too
* small' at the first falling XO edge, where PH1D rises.
tran 10u $tstop_s 0 2.5u

* ngspice keeps its statistics out of vectors, so they are read back from
* its print
rusage rejected > rusage_rejected.txt
rusage accept > rusage_accept.txt
set rejected_s = `cut -c23- rusage_rejected.txt`
set accepted_s = `cut -c23- rusage_accept.txt`

* vectors of the operating point are out of scope from here
let tclk    = 1/32768
let windows = $clocks_s
meas tran supply avg v(vdd) from=0 to=10u
let threshold = supply/2
set threshold_s = "$&threshold"
meas tran window_start when v(win)=$threshold_s rise=1 td=200u
let tfrom = window_start + 16*tclk + tclk/4
let tto   = tfrom + windows*16*tclk
set tfrom_s = "$&tfrom"
set tto_s   = "$&tto"

meas tran ptat_v avg v(xbias.ptat_r3) from=$tfrom_s to=$tto_s
meas tran vbe_v  avg v(xbias.vbe_r17) from=$tfrom_s to=$tto_s
meas tran bit_avg avg v(bit) from=$tfrom_s to=$tto_s
meas tran vdd_avg avg v(vdd) from=$tfrom_s to=$tto_s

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

* The state is read just after the comparator clock rises (phase 15), when
* the steering has ended and C_INT holds its charge. Decision i sets the
* feedback of clock i + 1 and is counted as bit i. The dither units of
* clock i + 1 are read in the middle of its steering.
let state    = v(xmod.outp) - v(xmod.outn)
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
  let decision = 0
  if count < windows
    meas tran decision find v(d_dsm) at=$tbit_s
    meas tran dither_at find dither at=$tmid_s
    let decided[count]  = floor(decision/vdd_avg + 0.5)
    let dithered[count] = floor(dither_at/vdd_avg + 0.5)
  end
  if windows <= 16
    let shown = decision/vdd_avg
    echo "clock $&count: state $&state_at V, d $&shown"
  end
  let count = count + 1
end

* One clock moves the state by g(X + 2 Ib) after a 0 and by g(X - 2 Ib)
* after a 1, so the difference of the two means is the full feedback swing
* 4 Ib g, read from the run itself. X changes with the dither units, so the
* means are taken over the clocks of the commonest dither state that has
* both decisions.
let steps  = states[1,windows] - states[0,windows - 1]
let ones   = mean(decided)*windows
let best   = 0
let swing  = 0
let state_k = 0
dowhile state_k < 4
  let offset = abs(dithered - state_k)
  let member = 1 - offset/(offset + 1e-30)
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
* Figures
* ============================================================================

let ia_avg       = ptat_v/$r_ptat_s/4
let ib_avg       = vbe_v/$r_vbe_s/8
let density      = bit_avg/vdd_avg
let mu_formula   = ($a_applied*ia_avg + $b_applied*ib_avg)/(4*ib_avg) + 0.5
let bd_error     = density - mu_formula
let bd_error_abs = abs(bd_error)
let ia_na        = ia_avg*1e9
let ib_na        = ib_avg*1e9
let swing_mv     = swing*1000
let out_high     = vecmax(v(xmod.outp))
let out_low      = vecmin(v(xmod.outp))
if vecmax(v(xmod.outn)) > out_high
  let out_high = vecmax(v(xmod.outn))
end
if vecmin(v(xmod.outn)) < out_low
  let out_low = vecmin(v(xmod.outn))
end
echo "ia_na = $&ia_na"
echo "ib_na = $&ib_na"
echo "a_code = $a_applied"
echo "b_code = $b_applied"
echo "ones = $&ones"
echo "out_high_v = $&out_high"
echo "out_low_v = $&out_low"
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
echo "accepted_points = $accepted_s"
echo "rejected_points = $rejected_s"
set cpu_s = `ps --no-headers -o times -p $$`
echo "cpu_seconds = $cpu_s"
.endc
