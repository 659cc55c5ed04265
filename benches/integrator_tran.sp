integrator_tran: integrator and comparator over a few modulator periods
* ----------------------------------------------------------------------------
* integrator_tran.sp    Integrator and comparator in a bench loop
* ----------------------------------------------------------------------------

.param txo   = 30.5176u
.param tmod  = {16*txo}
.param tedge = 20n
.param tdel  = 1u
.param iin   = 3n
.param ifb   = 8n

vdd    vdd    0      {vdd}

* ============================================================================
* Bias
* ============================================================================

* Bench bias of 10 nA with 1 GOhm of source resistance
ibias  vdd    ibias  10n
rbias  vdd    ibias  1g

* ============================================================================
* Phases through 1 kOhm
* ============================================================================

* PH1 from 0 to 4 txo, PH2 from 4.5 to 12.5 txo, CLK from 13 to 14 txo,
* RST from the start to 2 txo, so the operating point starts from reset
vph1   ph1s   0 pulse({vdd} 0 {4*txo}          {tedge} {tedge} {12*txo}          {tmod})
vph1d  ph1ds  0 pulse({vdd} 0 {4*txo+tdel}     {tedge} {tedge} {12*txo-tdel}     {tmod})
vph2   ph2s   0 pulse(0 {vdd} {4.5*txo}         {tedge} {tedge} {8*txo}           {tmod})
vph2d  ph2ds  0 pulse(0 {vdd} {4.5*txo+tdel}    {tedge} {tedge} {8*txo}           {tmod})
vclk   clks   0 pulse(0 {vdd} {13*txo}          {tedge} {tedge} {txo}             {tmod})
vrst   rsts   0 pulse({vdd} 0 {2*txo}          {tedge} {tedge} {100*tmod}        {200*tmod})
rph1   ph1s   ph1    1k
rph1d  ph1ds  ph1d   1k
rph2   ph2s   ph2    1k
rph2d  ph2ds  ph2d   1k
rclk   clks   clk    1k
rrst   rsts   rst    1k

* ============================================================================
* Device under test
* ============================================================================

xint   vdd 0 inp inn outp outn vcm ibias ph1 ph1d rst integrator
xcmp   vdd 0 outp outn clk q comparator
xload  qb q vdd 0 sg13g2_inv_1

* DAC output capacitance, estimate
cdacp  inp    0      1p
cdacn  inn    0      1p

* ============================================================================
* Input and feedback current
* ============================================================================

* Stands in for the DAC: iin plus a feedback of ifb whose sign follows Q,
* into INP and out of INN during PH2 only. tanh keeps the step smooth for
* the timestep control.
vwin   win    0 pulse(0 1 {4.5*txo+tdel} {tedge} {tedge} {8*txo-tdel} {tmod})
bin    0      inp    i = v(win)*({iin} - {ifb}*tanh(20*(v(q) - {vdd/2})))
bip    inn    0      i = v(win)*({iin} - {ifb}*tanh(20*(v(q) - {vdd/2})))

* gear with a tight truncation tolerance resolves the latch
.tran 0.2u {6*tmod} 0 2u
.options method=gear trtol=1

.control
save v(outp) v(outn) v(inp) v(inn) v(q) v(vcm) v(clk) v(vdd) v(xcmp.lp) v(xcmp.ln)
run
let half = v(vdd)[0]/2
let vod  = v(outp) - v(outn)
let vicm = (v(inp) + v(inn))/2 - v(vcm)
let vocm = (v(outp) + v(outn))/2 - v(vcm)

* each period: decision, hold until the next PH1, auto-zero residue
let txo = 30.5176e-6
let errors = 0
let ones = 0
let hold_max = 0
let az_max = 0
let k = 0
while k < 6
  let t0    = 16*txo*k
  let tdec  = t0 + 13*txo - 10e-9
  let tq    = t0 + 14.5*txo
  let tend  = t0 + 15.9*txo
  let taz   = t0 + 3.9*txo
  meas tran vdec find vod at=$&tdec
  meas tran vend find vod at=$&tend
  meas tran qk   find v(q) at=$&tq
  meas tran vaz  find vod at=$&taz
  let got = 0
  if qk > half
    let got = 1
    let ones = ones + 1
  end
  let want = 0
  if vdec > 0
    let want = 1
  end
  if want ne got
    let errors = errors + 1
  end
  let hold_uv = 1e6*abs(vend - vdec)
  let az_uv = 1e6*abs(vaz)
  if hold_uv > hold_max
    let hold_max = hold_uv
  end
  if az_uv > az_max
    let az_max = az_uv
  end
  let vdec_mv = 1000*vdec
  echo "period $&k: vod_mv = $&vdec_mv q = $&got hold_uv = $&hold_uv az_uv = $&az_uv"
  let k = k + 1
end
echo "sign_errors = $&errors"
echo "ones = $&ones"
echo "hold_drift_uv = $&hold_max"
echo "az_residue_uv = $&az_max"

* latch delay of the second decision
let ldiff = abs(v(xcmp.lp) - v(xcmp.ln))
meas tran tlatch trig v(clk) val=$&half rise=2 targ ldiff val=$&half rise=2
let latch_ns = 1e9*tlatch
echo "latch_delay_ns = $&latch_ns"

meas tran vicm_max max vicm
meas tran vicm_min min vicm
meas tran vocm_max max vocm
meas tran vocm_min min vocm
.endc

.end
