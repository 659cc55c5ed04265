dac_mismatch: static DAC density error at the mu 0.75 code
* ----------------------------------------------------------------------------
* dac_mismatch.sp    Static DAC density error from operating points
* ----------------------------------------------------------------------------

.param mu = 0.75

* The integrator's VCM sits at 0.51 of the supply (0.55, 0.61 and 0.68 V in
* ota_loop at ss_cold, tt and ff_hot).
.param vcm = {0.51*vdd}

* ============================================================================
* Supply, bias and DAC
* ============================================================================

vdd vdd 0 {vdd}

xbias vdd 0 ia_p ia_n ib_p ib_n vcp vcn ibias_alc ibias_ota ibias_sl bias_npn

* next stages of the bias outputs
xload_alc ibias_alc ibias_alc 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xload_sl  ibias_sl  ibias_sl  0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
xload_ota ibias_ota ibias_ota 0 0 sg13_lv_nmos w=2u l=8u  ng=2 m=1

xdac vdd 0 ia_p ia_n ib_p ib_n vcp vcn outp outn dump a_p5 a_p4 a_p3 a_p2
+ a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5
+ b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n a_d5 a_d4 a_d3 a_d2 a_d1 a_d0 a_pb5 a_pb4
+ a_pb3 a_pb2 a_pb1 a_pb0 a_nb5 a_nb4 a_nb3 a_nb2 a_nb1 a_nb0 a_db5 a_db4
+ a_db3 a_db2 a_db1 a_db0 b_d5 b_d4 b_d3 b_d2 b_d1 b_d0 b_pb5 b_pb4 b_pb3
+ b_pb2 b_pb1 b_pb0 b_nb5 b_nb4 b_nb3 b_nb2 b_nb1 b_nb0 b_db5 b_db4 b_db3
+ b_db2 b_db1 b_db0 fb_d fb_pb fb_nb fb_db dac_array

* integrator inputs and DUMP at VCM, each through its current probe
vcm   vcm  0   {vcm}
voutp outp vcm 0
voutn outn vcm 0
vdump dump vcm 0

* ============================================================================
* Steering of each group
* ============================================================================

* The state of a group runs from +1 (to OUTP) through 0 (to DUMP) to -1 (to
* OUTN). Between the states the lines move linearly, so a sweep can carry
* its solution from one state to the next.
.subckt steering state vdd p n d pb nb db
bp  p  0 v = v(vdd)*max(v(state), 0)
bn  n  0 v = v(vdd)*max(-v(state), 0)
bd  d  0 v = v(vdd)*(1 - abs(v(state)))
bpb pb 0 v = v(vdd)*(1 - max(v(state), 0))
bnb nb 0 v = v(vdd)*(1 - max(-v(state), 0))
bdb db 0 v = v(vdd)*abs(v(state))
.ends steering

* measurement steps, swept from 0 to 5 by the control section
vstep step 0 0
bact_a  act_a  0 v = max(0, min(1, 2*min(v(step) - 0.5, 2.5 - v(step))))
bact_b  act_b  0 v = max(0, 1 - 2*abs(v(step) - 2))
bact_d  act_d  0 v = max(0, 1 - 2*abs(v(step) - 3))

* signed code bits, set by the control section
vca0 ca0 0 0
vca1 ca1 0 0
vca2 ca2 0 0
vca3 ca3 0 0
vca4 ca4 0 0
vcb0 cb0 0 0
vcb1 cb1 0 0
vcb2 cb2 0 0
vcb3 cb3 0 0
vcb4 cb4 0 0
vcd  cd  0 0

bsa0 sa0 0 v = v(ca0)*v(act_a)
bsa1 sa1 0 v = v(ca1)*v(act_a)
bsa2 sa2 0 v = v(ca2)*v(act_a)
bsa3 sa3 0 v = v(ca3)*v(act_a)
bsa4 sa4 0 v = v(ca4)*v(act_a)
vsa5 sa5 0 0
bsb0 sb0 0 v = v(cb0)*v(act_b)
bsb1 sb1 0 v = v(cb1)*v(act_b)
bsb2 sb2 0 v = v(cb2)*v(act_b)
bsb3 sb3 0 v = v(cb3)*v(act_b)
bsb4 sb4 0 v = v(cb4)*v(act_b)
bsb5 sb5 0 v = v(cd)*v(act_d)
bsfb sfb 0 v = max(0, 1 - 2*abs(v(step) - 4)) - max(0, 1 - 2*abs(v(step) - 5))

xsa0 sa0 vdd a_p0 a_n0 a_d0 a_pb0 a_nb0 a_db0 steering
xsa1 sa1 vdd a_p1 a_n1 a_d1 a_pb1 a_nb1 a_db1 steering
xsa2 sa2 vdd a_p2 a_n2 a_d2 a_pb2 a_nb2 a_db2 steering
xsa3 sa3 vdd a_p3 a_n3 a_d3 a_pb3 a_nb3 a_db3 steering
xsa4 sa4 vdd a_p4 a_n4 a_d4 a_pb4 a_nb4 a_db4 steering
xsa5 sa5 vdd a_p5 a_n5 a_d5 a_pb5 a_nb5 a_db5 steering
xsb0 sb0 vdd b_p0 b_n0 b_d0 b_pb0 b_nb0 b_db0 steering
xsb1 sb1 vdd b_p1 b_n1 b_d1 b_pb1 b_nb1 b_db1 steering
xsb2 sb2 vdd b_p2 b_n2 b_d2 b_pb2 b_nb2 b_db2 steering
xsb3 sb3 vdd b_p3 b_n3 b_d3 b_pb3 b_nb3 b_db3 steering
xsb4 sb4 vdd b_p4 b_n4 b_d4 b_pb4 b_nb4 b_db4 steering
xsb5 sb5 vdd b_p5 b_n5 b_d5 b_pb5 b_nb5 b_db5 steering
xsfb sfb vdd fb_p fb_n fb_d fb_pb fb_nb fb_db steering

bmu mu_node 0 v={mu}
rmu mu_node 0 1meg

* The default reltol moved the density error by 3e-4 between solutions.
.options reltol=1e-4

* Without a first guess the bias cell's operating point failed in one of 20
* samples at ss_cold and at ff_hot. The values are those of tt.
.nodeset v(ia_p)={vdd - 0.316} v(ib_p)={vdd - 0.316} v(vcp)={vdd - 0.605}
.nodeset v(ia_n)=0.143 v(ib_n)=0.145 v(vcn)=0.275
.nodeset v(xbias.vbe1)=0.558 v(xbias.vbe3)=0.463 v(xbias.vbe_gate)={vdd - 0.305}
.nodeset v(xbias.ptat_emitter)=0.054 v(xbias.start)={vdd}

.control
set num_threads=1

* ============================================================================
* Unit currents of the bias cell
* ============================================================================

* Ia and Ib are the PTAT and VBE/R resistor currents over their unit counts
* (4 and 8), read from the last segment of each string as the modulator
* bench reads them. The codes come from this operating point, the formula
* from the sweep below.
op
set base = $curplot
let target  = v(mu_node)
let r_ptat  = @n.xbias.xr4.nr1[r_dc]
let r_vbe   = @n.xbias.xr22.nr1[r_dc]
let r_ptat2 = @n.xbias.xr3.nr1[r_dc]
let r_vbe2  = @n.xbias.xr21.nr1[r_dc]
let ratio_op = (v(xbias.ptat_r3)/r_ptat/4)/(v(xbias.vbe_r17)/r_vbe/8)

* ============================================================================
* Test codes from this operating point
* ============================================================================

* a is the table's largest code, b with 7 fraction bits sets the target
if target >= 0.5
  let a_code = 8
else
  let a_code = -8
end
let b_value = 4*(target - 0.5) - a_code*ratio_op
let b_steps = floor(abs(b_value)*128 + 0.5)
let b_code  = b_steps/128
let b_sign  = 1
if b_value < 0
  let b_code = -b_code
  let b_sign = -1
end
let a_sign = 1
if a_code < 0
  let a_sign = -1
end
let a_units  = abs(a_code)
let b_units  = floor(b_steps/128)
let b_frac   = b_steps/128 - b_units
let b_int    = b_sign*b_units

* ============================================================================
* Differential current in each step
* ============================================================================

let k = 0
dowhile k < 5
  let bit_a   = floor(a_units/2^k) - 2*floor(a_units/2^(k+1))
  let bit_b   = floor(b_units/2^k) - 2*floor(b_units/2^(k+1))
  let state_a = a_sign*bit_a
  let state_b = b_sign*bit_b
  alter vca$&k dc = $&state_a
  alter vcb$&k dc = $&state_b
  let k = k + 1
end
let state_dither = b_sign
alter vcd dc = $&state_dither

* Steps: 0 all groups to DUMP, 1 the a groups, 2 the a and b groups, 3 the
* dither unit of array B alone, 4 and 5 the feedback pair to OUTP and OUTN.
* Separate operating points for the steps failed now and then at ss_cold,
* so the steps are one sweep, each started from the solution before it.
dc vstep 0 5 0.05
let differential = (i(voutp) - i(voutn))/2
let points = length(differential)
let ptat_r2 = v(xbias.ptat_r2)
let ptat_r3 = v(xbias.ptat_r3)
let vbe_r16 = v(xbias.vbe_r16)
let vbe_r17 = v(xbias.vbe_r17)
set now = $curplot
setplot $base

* Each current is half of OUTP's minus OUTN's, positive towards OUTP.
let points  = {$now}.points
let current = vector(6)
if points < 101
  echo "sweep stopped after $&points points"
  quit 1
end
let step = 0
dowhile step < 6
  let current[step] = {$now}.differential[20*step]
  let step = step + 1
end

* Ia and Ib of the formula at step 2, with the code applied
let ia       = {$now}.ptat_r3[40]/r_ptat/4
let ib       = {$now}.vbe_r17[40]/r_vbe/8
let ia_upper = ({$now}.ptat_r2[40] - {$now}.ptat_r3[40])/r_ptat2/4
let ib_upper = ({$now}.vbe_r16[40] - {$now}.vbe_r17[40])/r_vbe2/8
let ratio    = ia/ib

* ============================================================================
* Densities
* ============================================================================

let i_dump   = current[0]
let i_a      = current[1] - current[0]
let i_b      = current[2] - current[1]
let i_dither = current[3] - current[0]
let i_fb     = (current[4] - current[5])/2
let i_code   = current[2] + b_frac*i_dither

let mu_dac     = i_code/(2*i_fb) + 0.5
let mu_formula = (a_code*ia + b_code*ib)/(4*ib) + 0.5
let dac_error     = mu_dac - mu_formula
let dac_error_abs = abs(dac_error)

* An operating point that does not converge falls back to a transient one,
* which can leave the bias loop off. The run then ends without figures: the
* codes must meet the target within 1/256 and the feedback pair must carry
* about 2 Ib.
let fb_share = i_fb/(2*ib)
if abs(mu_formula - target) > 1/256 or fb_share < 0.8 or fb_share > 1.2
  echo "bias loop not settled: mu_formula $&mu_formula, feedback $&fb_share of 2 Ib"
  quit 1
end

* ============================================================================
* Spread of the measurement
* ============================================================================

* The DAC's own unit currents: a's group per unit, and the feedback pair per
* Ib unit. The formula's offset from the target is the quantization of b.
let ia_dac         = i_a/a_code
let ib_dac         = i_fb/2
let ratio_dac      = ia_dac/ib_dac
let ratio_dev_pct  = 100*(ratio_dac/ratio - 1)
let ia_dev_pct     = 100*(ia_dac/ia - 1)
let ib_dev_pct     = 100*(ib_dac/ib - 1)
let b_unit_dev_pct = 100*(i_b/b_int/ib_dac - 1)
let dither_dev_pct = 100*(i_dither/b_sign/ib_dac - 1)
let ia_read_pct    = 100*(ia_upper/ia - 1)
let ib_read_pct    = 100*(ib_upper/ib - 1)
let formula_offset = mu_formula - target
let ratio_op_ppm   = 1e6*(ratio_op/ratio - 1)

* ============================================================================
* Figures
* ============================================================================

let ia_na       = ia*1e9
let ib_na       = ib*1e9
let i_a_na      = i_a*1e9
let i_b_na      = i_b*1e9
let i_code_na   = i_code*1e9
let i_fb_na     = i_fb*1e9
let i_dump_pa   = i_dump*1e12
let i_dither_na = i_dither*1e9
echo "ia_na = $&ia_na"
echo "ib_na = $&ib_na"
echo "ratio = $&ratio"
echo "a_code = $&a_code"
echo "b_code = $&b_code"
echo "i_a_na = $&i_a_na"
echo "i_b_na = $&i_b_na"
echo "i_code_na = $&i_code_na"
echo "i_fb_na = $&i_fb_na"
echo "i_dither_na = $&i_dither_na"
echo "i_dump_pa = $&i_dump_pa"
echo "mu_dac = $&mu_dac"
echo "mu_formula = $&mu_formula"
echo "formula_offset = $&formula_offset"
echo "dac_error = $&dac_error"
echo "dac_error_abs = $&dac_error_abs"
echo "ratio_dac = $&ratio_dac"
echo "ratio_dev_pct = $&ratio_dev_pct"
echo "ia_dev_pct = $&ia_dev_pct"
echo "ib_dev_pct = $&ib_dev_pct"
echo "b_unit_dev_pct = $&b_unit_dev_pct"
echo "dither_dev_pct = $&dither_dev_pct"
echo "ia_read_pct = $&ia_read_pct"
echo "ib_read_pct = $&ib_read_pct"
echo "ratio_op_ppm = $&ratio_op_ppm"
.endc
