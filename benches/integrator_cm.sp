integrator_cm: input common mode under a common-mode input current
* ----------------------------------------------------------------------------
* integrator_cm.sp    Input common-mode drift over 260 clocks
* ----------------------------------------------------------------------------

.param txo   = 30.5176u
.param tmod  = {16*txo}
.param tedge = 20n
.param tdel  = 1u
.param iin   = 2n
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
* Input, feedback and common-mode current
* ============================================================================

* Stands in for the DAC: iin plus a feedback of ifb whose sign follows Q,
* into INP and out of INN during PH2 only. tanh keeps the step smooth for
* the timestep control.
vwin   win    0 pulse(0 1 {4.5*txo+tdel} {tedge} {tedge} {8*txo-tdel} {tmod})
bin    0      inp    i = v(win)*({iin} - {ifb}*tanh(20*(v(q) - {vdd/2})))
bip    inn    0      i = v(win)*({iin} - {ifb}*tanh(20*(v(q) - {vdd/2})))

* DAC source and sink mismatch, into both inputs all the time
icmp   0      inp    dc 17p
icmn   0      inn    dc 17p

* gear stops with a timestep error within 260 clocks here, so trap is used.
* The decisions matter little to the common mode.
.tran 1u {260*tmod} 0 5u
.options method=trap trtol=1

.control
save v(inp) v(inn) v(vcm) v(q)
let txo = 30.5176e-6
foreach icm 17p 170p
  alter icmp dc = $icm
  alter icmn dc = $icm
  run
  let vicm = (v(inp) + v(inn))/2 - v(vcm)

  * input common mode at the end of PH2 of clocks 131 and 259
  let tmid  = 16*txo*131 + 12.5*txo - 1e-6
  let tlast = 16*txo*259 + 12.5*txo - 1e-6
  meas tran cm_mid  find vicm at=$&tmid
  meas tran cm_last find vicm at=$&tlast
  let tpeak = 16*txo*243
  meas tran cm_low  min vicm from=$&tpeak
  meas tran cm_high max vicm from=$&tpeak
  let drift_mv = 1000*(cm_last - cm_mid)
  let last_mv  = 1000*cm_last
  let peak_mv  = 1000*max(abs(cm_low), abs(cm_high))
  echo "vin_cm_drift_mv_$icm = $&drift_mv"
  echo "vin_cm_end_ph2_mv_$icm = $&last_mv"
  echo "vin_cm_peak_mv_$icm = $&peak_mv"
end
.endc

.end
