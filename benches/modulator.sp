Elmtick modulator bench
* ----------------------------------------------------------------------------
* modulator.sp    Bit density of the modulator against its formula
* ----------------------------------------------------------------------------

.param mu     = 0.75
.param clocks = 256

.include $ROOT/spice/modulator_core.spice
.include $ROOT/benches/include/ctrl_cosim.spice
.include $ROOT/benches/include/unit_replica.spice

* ============================================================================
* Supply, bias and modulator
* ============================================================================

vdd vdd 0 {vdd}

xbias vdd 0 ia_p ia_n ib_p ib_n vcp vcn ibias_alc ibias_ota ibias_sl bias_npn

* next stages of the bias outputs that this bench leaves out
xload_alc ibias_alc ibias_alc 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xload_sl  ibias_sl  ibias_sl  0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

xmod vdd 0 ia_p ia_n ib_p ib_n vcp vcn ibias_ota
+ ph1 ph1d ph2 ph2d rst clk_cmp
+ a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n
+ d_dsm modulator_core

* ============================================================================
* Runtime logic
* ============================================================================

xctrl vdd 0 clk_xo rst_n d_dsm
+ a9 a8 a7 a6 a5 a4 a3 a2 a1 a0 b12 b11 b10 b9 b8 b7 b6 b5 b4 b3 b2 b1 b0
+ ph1 ph1d ph2 ph2d rst clk_cmp cl1a_on cl1b_on bit win
+ a_p5 a_p4 a_p3 a_p2 a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5 b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n ctrl_cosim

* The XO clock is a digital source at the logic's input. An analog clock
* with 20 ns edges costs about 36 time points per XO period at its corners.
vosc_ctl osc_ctl 0 0
aosc osc_ctl clk_xo xo_clock
.model xo_clock d_osc cntl_array=[-1 1] freq_array=[32768 32768]
+ duty_cycle=0.5 init_phase=180 rise_delay=1n fall_delay=1n

vrst rst_src 0 pwl(0 0 200u 0 200.02u {vdd})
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

* ============================================================================
* Unit currents and target
* ============================================================================

xunits vdd 0 ia_p ia_n ib_p ib_n vcp vcn unit_replica
bmu mu_node 0 v={mu}
rmu mu_node 0 1meg
bclocks clocks_node 0 v={clocks}
rclocks clocks_node 0 1meg

.options method=gear trtol=1
.control
save bit win d_dsm vdd mu_node clocks_node xmod.outp xmod.outn xmod.sump xmod.sumn
+ v.xunits.vsrc_ia#branch v.xunits.vsnk_ia#branch
+ v.xunits.vsrc_ib#branch v.xunits.vsnk_ib#branch

* ============================================================================
* Test codes from this operating point
* ============================================================================

op
let target  = v(mu_node)
let windows = v(clocks_node)
let vsupply = v(vdd)
let ratio   = (i(v.xunits.vsrc_ia) + i(v.xunits.vsnk_ia))/(i(v.xunits.vsrc_ib) + i(v.xunits.vsnk_ib))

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
* count starts one modulator period after the window's first edge
let tclk  = 1/32768
let tstop = (7 + 16*(windows + 1) + 1)*tclk
set tstop_s = "$&tstop"

* Steps are held to 2.5 us. With 10 us steps gear stops with 'timestep too
* small' in xbias.xq1 at the first falling XO edge, where PH1D rises.
tran 10u $tstop_s 0 2.5u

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

meas tran ia_src avg i(v.xunits.vsrc_ia) from=$tfrom_s to=$tto_s
meas tran ia_snk avg i(v.xunits.vsnk_ia) from=$tfrom_s to=$tto_s
meas tran ib_src avg i(v.xunits.vsrc_ib) from=$tfrom_s to=$tto_s
meas tran ib_snk avg i(v.xunits.vsnk_ib) from=$tfrom_s to=$tto_s
meas tran bit_avg avg v(bit) from=$tfrom_s to=$tto_s
meas tran vdd_avg avg v(vdd) from=$tfrom_s to=$tto_s

* meas clips its window to the data, so a transient that stopped early
* must leave the figures unset
let tlast = time[length(time) - 1]
if tlast < tto
  echo "transient stopped at $&tlast s"
  unlet bit_avg
end

* integrator state per clock on short runs
if windows <= 16
  let state = v(xmod.outp) - v(xmod.outn)
  let count = 0
  dowhile count < windows
    let tstart    = window_start + 16*count*tclk + 6.4*tclk
    let tdecision = tstart + 8*tclk
    let tbit      = tstart + 9.9*tclk
    set tstart_s    = "$&tstart"
    set tdecision_s = "$&tdecision"
    set tbit_s      = "$&tbit"
    meas tran state_start find state at=$tstart_s
    meas tran state_end find state at=$tdecision_s
    meas tran outp_end find v(xmod.outp) at=$tdecision_s
    meas tran outn_end find v(xmod.outn) at=$tdecision_s
    meas tran decision find v(d_dsm) at=$tbit_s
    echo "clock $&count: state $&state_start to $&state_end V, outp $&outp_end, outn $&outn_end, d $&decision"
    let count = count + 1
  end
end

* ============================================================================
* Figures
* ============================================================================

let ia_avg       = (ia_src + ia_snk)/2
let ib_avg       = (ib_src + ib_snk)/2
let density      = bit_avg/vdd_avg
let mu_formula   = ($a_applied*ia_avg + $b_applied*ib_avg)/(4*ib_avg) + 0.5
let bd_error     = density - mu_formula
let bd_error_abs = abs(bd_error)
let ia_na        = ia_avg*1e9
let ib_na        = ib_avg*1e9
echo "ia_na = $&ia_na"
echo "ib_na = $&ib_na"
echo "a_code = $a_applied"
echo "b_code = $b_applied"
echo "density = $&density"
echo "mu_formula = $&mu_formula"
echo "bd_error = $&bd_error"
echo "bd_error_abs = $&bd_error_abs"
.endc
