xo_tran: oscillator at its steady amplitude with the ALC
* ----------------------------------------------------------------------------
* xo_tran.sp    Crystal oscillator transient, 100 periods
* ----------------------------------------------------------------------------

.include $ROOT/tests/fixtures/xtal_32k.spice

.param istart  = 146n
.param vfilt0  = 0.265
.param vmean0  = 0.297
.param cl1a    = 0
.param cl1b    = 0
.param periods = 100

* ============================================================================
* Oscillator blocks
* ============================================================================

vdd      vdd  0  {vdd}

xpierce  vdd 0 x1 x2 ibxo vrep  xo_pierce
xalc     vdd 0 x1 ibalc ibxo vrep  xo_alc
xswitch  vdd 0 x1 x2 vrep on_a on_b  cl1_switch
xslicer  vdd 0 x1 ibsl clk vrep  xo_slicer
xload    clk_buf clk vdd 0  sg13g2_buf_1
xcrystal x1 x2  xtal_32k  istart={istart}

* Bench sources stand in for bias_npn, whose npn13G2 stops this transient
* with 'timestep too small' at some corners and start values.
ialc     vdd ibalc  20n
ralc     ibalc 0    1g
isl      vdd ibsl   5n
rsl      ibsl 0     1g

va       drive_a 0     {cl1a*vdd}
ra       drive_a in_a  1k
xbuf_a   on_a in_a vdd 0  sg13g2_buf_1
vb       drive_b 0     {cl1b*vdd}
rb       drive_b in_b  1k
xbuf_b   on_b in_b vdd 0  sg13g2_buf_1

* ============================================================================
* Transient
* ============================================================================

* The ALC filter and the running mean of X1 and X2 start at their steady
* values. A source-stepped operating point is avoided with itl1, because the
* transient after it loses crystal energy. gmin is lowered because the default
* stopped ss_cold runs with 'timestep too small' at X2.
.ic v(xalc.vfilt) = {vfilt0}
.ic v(x1) = {vmean0} v(x2) = {vmean0}
.options method=trap itl1=1000 gmin=1e-15

.param tper = {1/32768}
.param tend = {periods*tper}
.tran {tper/100} {tend}

.save v(x1) v(x2) v(vrep) v(clk) v(xalc.vfilt) i(v.xcrystal.vmot) i(vdd)

.meas tran im_first  max i(v.xcrystal.vmot) from={tper}  to={2*tper}
.meas tran im_last   max i(v.xcrystal.vmot) from={tend - tper} to={tend}
.meas tran amp_ratio param='im_last/im_first'
.meas tran x1_top    max v(x1)   from={tend - tper} to={tend}
.meas tran x1_bottom min v(x1)   from={tend - tper} to={tend}
.meas tran a1_mv     param='(x1_top - x1_bottom)/2*1000'
.meas tran x2_min    min v(x2)   from={tend - 10*tper} to={tend}
.meas tran trough_mv param='x2_min*1000'
.meas tran x1_mean   avg v(x1)   from={tend - tper} to={tend}
.meas tran x2_mean   avg v(x2)   from={tend - tper} to={tend}
.meas tran vrep_mean avg v(vrep) from={tend - tper} to={tend}
.meas tran vrep_err_mv param='(vrep_mean - (x1_mean + x2_mean)/2)*1000'
.meas tran vfilt_end find v(xalc.vfilt) at={tend}
.meas tran clk_last_rise when v(clk)='vdd/2' rise=last from={tend - 2*tper} to={tend}
.meas tran idd       avg i(vdd)  from={tend - 10*tper} to={tend}
.meas tran supply_na param='-idd*1e9'
