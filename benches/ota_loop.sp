ota_loop: integrator OTA loops in the auto-zero connection
* ----------------------------------------------------------------------------
* ota_loop.sp    Integrator OTA loop gains by Tian's method
* ----------------------------------------------------------------------------

* The auto-zero connection (PH1 and PH1D high, so AZ high and SH low) is drawn
* again around integrator_ota with the switch and capacitor sizes of
* integrator.sch, because both loops close inside the cell. The CMFB is in its
* AZ state (refresh capacitors across the sense capacitors).

vdd    vdd    0      {vdd}

* ============================================================================
* Bias
* ============================================================================

xbias  vdd 0 ia_p ia_n ib_p ib_n vcp vcn ibias_alc ibias ibias_sl bias_npn

* next stages of the other bias outputs
xlalc  ibias_alc ibias_alc 0 0 sg13_lv_nmos w=2u l=10u ng=1 m=1
xlsl   ibias_sl  ibias_sl  0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* The reference copy, used for its operating point alone, takes a bench
* source of 10 nA with 1 GOhm of source resistance.
iref   vdd    iref   10n
rref   vdd    iref   1g

* ============================================================================
* Phases, static in the auto-zero state
* ============================================================================

vph    ph     0      {vdd}
rph1   ph     ph1    1k
rph1d  ph     ph1d   1k
rrst   rst    0      1k
rshare ph     share  1k
rchg   charge 0      1k
rclk   clk    0      1k

* ============================================================================
* Integrator as drawn, for its operating point
* ============================================================================

vddi   vddi   0      {vdd}
xref   vddi 0 sref nref routp routn rvcm iref ph1 ph1d rst integrator
xrcmp  vdd 0 routp routn clk rq comparator

* same DC setting of its CMFB node as below
bref   rcmdc  0      v = v(xref.xota.vbn) + (v(routp) + v(routn))/2 - v(rvcm)
lref   rcmdc  xref.cmfb 1e15

* ============================================================================
* OTA in the auto-zero connection, loops opened by Tian's probes
* ============================================================================

xota   vdd 0 gp gn outp outn vcm ibias cmo cmi share charge rst integrator_ota
xcmp   vdd 0 outp outn clk q comparator

* differential probe at the outputs
vtp    outn_b outn   dc 0 ac 0.5
vtn    outp_b outp   dc 0 ac 0.5 180
itp    0      outn_b dc 0 ac 0
itn    0      outp_b dc 0 ac 0 180

* common-mode probe between the CMFB capacitors and the sink gates
vtc    cmi    cmo    dc 0 ac 0
itc    0      cmi    dc 0 ac 0

* The CMFB node is floating at DC. A huge inductor sets it to the switched
* steady state, sink reference plus output common mode minus VCM, and opens
* above a few mHz.
bcm    cmdc   0      v = v(xota.vbn) + (v(outp) + v(outn))/2 - v(vcm)
lcm    cmdc   cmi    1e15

* auto-zero switches, on
xazpn  outn_b vdd gp  0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xazpp  outn_b 0   gp  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xaznn  outp_b vdd gn  0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xaznp  outp_b 0   gn  vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* C_A, its input plate held at VCM
xcap   sp     gp      cap_cmim w=25.8e-6 l=25.8e-6 m=1
xcan   sn     gn      cap_cmim w=25.8e-6 l=25.8e-6 m=1
xsvpn  sp     vdd vcm 0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsvpp  sp     0   vcm vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xsvnn  sn     vdd vcm 0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsvnp  sn     0   vcm vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

* C_INT output switches, off, towards the ring held near VCM
xsrpn  outn   0   vcm 0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsrpp  outn   vdd vcm vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1
xsrnn  outp   0   vcm 0   sg13_lv_nmos w=0.5u l=0.13u ng=1 m=1
xsrnp  outp   vdd vcm vdd sg13_lv_pmos w=1.0u l=0.13u ng=1 m=1

.control
op
let vocm      = (v(outp) + v(outn))/2
let vocm_ref  = (v(routp) + v(routn))/2
let op_mv     = 1000*(vocm - vocm_ref)
let vcm_v     = v(vcm)
let idd_na    = -1e9*i(vddi)
echo "idd_na = $&idd_na"
echo "vcm_v = $&vcm_v"
echo "vocm_v = $&vocm"
echo "op_match_mv = $&op_mv"
let ibias_na = 1e9*@n.xota.xmnb.nsg13_lv_nmos[ids]
echo "ibias_ota_na = $&ibias_na"

* With the voltage probe alone (v1, i1) and the current probe alone (v2) at
* one break, the loop gain is v1/(v1^2 + i1 v2) - 1. The OTA's own open-loop
* gain follows from the load and source impedances of the same break.

* differential loop
ac dec 20 1 1e8
let v1 = v(outn_b) - v(outp_b)
let i1 = (i(vtn) - i(vtp))/2
alter @vtp[acmag] = 0
alter @vtn[acmag] = 0
alter @itp[acmag] = 1
alter @itn[acmag] = 1
ac dec 20 1 1e8
let v2    = v(outn_b) - v(outp_b)
let loop  = ac1.v1/(ac1.v1*ac1.v1 + ac1.i1*v2) - 1
let zl    = ac1.v1/ac1.i1
let zo    = v2/ac1.v1
let gain  = loop*(zl + zo)/zl
let gdb   = db(gain)
let ldb   = db(loop)
let lph   = 180/pi*cph(loop)
meas ac dm_ugf_hz when ldb=0 fall=last
meas ac dm_phase find lph at=dm_ugf_hz
let dm_pm = 180 + dm_phase
let a0    = gdb[0]
echo "dm_pm_deg = $&dm_pm"
echo "dc_gain_db = $&a0"

* common-mode loop
alter @itp[acmag] = 0
alter @itn[acmag] = 0
alter @vtc[acmag] = 1
ac dec 20 1 1e8
let v1 = v(cmi)
let i1 = -i(vtc)
alter @vtc[acmag] = 0
alter @itc[acmag] = 1
ac dec 20 1 1e8
let v2    = v(cmi)
let loop  = ac3.v1/(ac3.v1*ac3.v1 + ac3.i1*v2) - 1
let ldb   = db(loop)
let lph   = 180/pi*cph(loop)
meas ac cm_ugf_hz when ldb=0 fall=last
meas ac cm_phase find lph at=cm_ugf_hz
let cm_pm = 180 + cm_phase
echo "cm_pm_deg = $&cm_pm"
.endc

.end
