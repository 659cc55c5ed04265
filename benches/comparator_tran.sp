comparator_tran: comparator decisions on small and large inputs
* ----------------------------------------------------------------------------
* comparator_tran.sp    Comparator resolution, delay and idle current
* ----------------------------------------------------------------------------

.param tclk  = 4u
.param tedge = 20n
.param vcm   = {vdd/2}

vdd    vdd    0      {vdd}

* ============================================================================
* Clock and inputs through 1 kOhm
* ============================================================================

* CLK high for the second half of each 4 us slot, ten decisions
vclk   clks   0 pulse(0 {vdd} {tclk/2} {tedge} {tedge} {tclk/2-tedge} {tclk})
rclk   clks   clk    1k

* differential input per slot: +2m -2m +1m -1m +300m -300m +2m -2m +2m -2m,
* common mode at VDD/2 for six slots, then 0.2 V below and 0.2 V above it
bdif   dif    0 v = (time < 4u ? 2m : time < 8u ? -2m : time < 12u ? 1m : time < 16u ? -1m :
+                    time < 20u ? 300m : time < 24u ? -300m : time < 28u ? 2m : time < 32u ? -2m :
+                    time < 36u ? 2m : -2m)
bcm    cm     0 v = time < 24u ? {vcm} : time < 32u ? {vcm} - 0.2 : {vcm} + 0.2
bp     inps   0 v = v(cm) + v(dif)/2
bn     inns   0 v = v(cm) - v(dif)/2
rinp   inps   inp    1k
rinn   inns   inn    1k

* integrator output load, estimate
cinp   inp    0      1p
cinn   inn    0      1p

* ============================================================================
* Device under test and its load
* ============================================================================

vddc   vddc   0      {vdd}
xcmp   vddc 0 inp inn clk q comparator
xload  qb q vdd 0 sg13g2_inv_1

* gear with a tight truncation tolerance resolves the latch
.tran 1n 40u 0 20n
.options method=gear trtol=1

.control
save v(q) v(clk) v(vdd) i(vddc) v(xcmp.din) v(xcmp.dip) v(xcmp.lp) v(xcmp.ln)
run
let half = v(vdd)[0]/2

* Q sampled 1 us after each rising CLK edge, sign expected from the input
let errors = 0
let k = 0
while k < 10
  let tq = 4e-6*k + 3e-6
  meas tran qk find v(q) at=$&tq
  let want = 1 - (k - 2*floor(k/2))
  let got = 0
  if qk > half
    let got = 1
  end
  echo "slot $&k q = $&qk"
  if want ne got
    let errors = errors + 1
  end
  let k = k + 1
end
echo "decision_errors = $&errors"

* delay of the 1 mV decision that sets Q
meas tran tdelay trig v(clk) val=$&half td=9.5u rise=1 targ v(q) val=$&half td=9.5u rise=1
let delay_ns = tdelay*1e9
echo "decision_delay_ns = $&delay_ns"

* idle supply current with CLK low and high
meas tran ilow  avg i(vddc) from=37.0u to=37.9u
meas tran ihigh avg i(vddc) from=39.0u to=39.9u
let idle_na = 1e9*max(abs(ilow), abs(ihigh))
echo "idle_na = $&idle_na"
.endc

.end
