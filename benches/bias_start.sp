bias_start: bias cell start-up after slow supply ramps from zero
* ----------------------------------------------------------------------------
* bias_start.sp    Bias start-up against its operating point
* ----------------------------------------------------------------------------

.param tramp=1m

* ============================================================================
* Supply and common mode
* ============================================================================

vdd vdd 0 dc {vdd} pwl(0 0 {tramp} {vdd})
vbias_supply vdd vdd_bias 0
vdac_supply vdd vdd_dac 0
rmid_top vdd mid 1meg
rmid_bottom mid 0 1meg

* ============================================================================
* Bias cell and its loads
* ============================================================================

xbias vdd_bias 0 ia_p ia_n ib_p ib_n vcp vcn alc ota sl bias_npn

* xo_alc input, with the Pierce's PMOS diode on IBIAS_XO and X1, VREP at mid-supply
valc alc alc_in 0
xalc vdd 0 mid alc_in ixo mid xo_alc
xpierce_diode ixo ixo vdd vdd sg13_lv_pmos w=2u l=10u ng=1 m=1

* integrator and slicer inputs
vota ota ota_in 0
xota_diode ota_in ota_in 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1
vsl sl sl_in 0
xsl_diode sl_in sl_in 0 0 sg13_lv_nmos w=1u l=10u ng=1 m=1

* dac_array as gate-line load, steering fixed through 1 kOhm
xdac vdd_dac 0 ia_p ia_n ib_p ib_n vcp vcn mid mid mid a_p5 a_p4 a_p3 a_p2
+ a_p1 a_p0 a_n5 a_n4 a_n3 a_n2 a_n1 a_n0 b_p5 b_p4 b_p3 b_p2 b_p1 b_p0 b_n5
+ b_n4 b_n3 b_n2 b_n1 b_n0 fb_p fb_n a_d5 a_d4 a_d3 a_d2 a_d1 a_d0 a_pb5 a_pb4
+ a_pb3 a_pb2 a_pb1 a_pb0 a_nb5 a_nb4 a_nb3 a_nb2 a_nb1 a_nb0 a_db5 a_db4
+ a_db3 a_db2 a_db1 a_db0 b_d5 b_d4 b_d3 b_d2 b_d1 b_d0 b_pb5 b_pb4 b_pb3
+ b_pb2 b_pb1 b_pb0 b_nb5 b_nb4 b_nb3 b_nb2 b_nb1 b_nb0 b_db5 b_db4 b_db3
+ b_db2 b_db1 b_db0 fb_d fb_pb fb_nb fb_db dac_array
rap5 a_p5 vdd 1k
rap4 a_p4 vdd 1k
rap3 a_p3 0 1k
rap2 a_p2 vdd 1k
rap1 a_p1 0 1k
rap0 a_p0 vdd 1k
ran5 a_n5 0 1k
ran4 a_n4 0 1k
ran3 a_n3 vdd 1k
ran2 a_n2 0 1k
ran1 a_n1 0 1k
ran0 a_n0 0 1k
rbp5 b_p5 0 1k
rbp4 b_p4 0 1k
rbp3 b_p3 0 1k
rbp2 b_p2 vdd 1k
rbp1 b_p1 0 1k
rbp0 b_p0 0 1k
rbn5 b_n5 vdd 1k
rbn4 b_n4 vdd 1k
rbn3 b_n3 0 1k
rbn2 b_n2 0 1k
rbn1 b_n1 vdd 1k
rbn0 b_n0 0 1k
rfbp fb_p vdd 1k
rfbn fb_n 0 1k

* complements and dump gates of the same code
rad5 a_d5 0 1k
rapb5 a_pb5 0 1k
ranb5 a_nb5 vdd 1k
radb5 a_db5 vdd 1k
rad4 a_d4 0 1k
rapb4 a_pb4 0 1k
ranb4 a_nb4 vdd 1k
radb4 a_db4 vdd 1k
rad3 a_d3 0 1k
rapb3 a_pb3 vdd 1k
ranb3 a_nb3 0 1k
radb3 a_db3 vdd 1k
rad2 a_d2 0 1k
rapb2 a_pb2 0 1k
ranb2 a_nb2 vdd 1k
radb2 a_db2 vdd 1k
rad1 a_d1 vdd 1k
rapb1 a_pb1 vdd 1k
ranb1 a_nb1 vdd 1k
radb1 a_db1 0 1k
rad0 a_d0 0 1k
rapb0 a_pb0 0 1k
ranb0 a_nb0 vdd 1k
radb0 a_db0 vdd 1k
rbd5 b_d5 0 1k
rbpb5 b_pb5 vdd 1k
rbnb5 b_nb5 0 1k
rbdb5 b_db5 vdd 1k
rbd4 b_d4 0 1k
rbpb4 b_pb4 vdd 1k
rbnb4 b_nb4 0 1k
rbdb4 b_db4 vdd 1k
rbd3 b_d3 vdd 1k
rbpb3 b_pb3 vdd 1k
rbnb3 b_nb3 vdd 1k
rbdb3 b_db3 0 1k
rbd2 b_d2 0 1k
rbpb2 b_pb2 0 1k
rbnb2 b_nb2 vdd 1k
rbdb2 b_db2 vdd 1k
rbd1 b_d1 0 1k
rbpb1 b_pb1 vdd 1k
rbnb1 b_nb1 0 1k
rbdb1 b_db1 vdd 1k
rbd0 b_d0 vdd 1k
rbpb0 b_pb0 vdd 1k
rbnb0 b_nb0 vdd 1k
rbdb0 b_db0 0 1k
rfbd fb_d 0 1k
rfbpb fb_pb 0 1k
rfbnb fb_nb vdd 1k
rfbdb fb_db vdd 1k

* ============================================================================
* Unit mirrors, built as DAC units
* ============================================================================

xia_source ia_sd ia_p vdd vdd sg13_lv_pmos w=4u l=45u ng=1 m=1
xia_source_cascode ia_sc vcp ia_sd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
via_source ia_sc mid 0
xia_sink ia_nd ia_n 0 0 sg13_lv_nmos w=2u l=90u ng=1 m=1
xia_sink_cascode ia_nc vcn ia_nd 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
via_sink mid ia_nc 0
xib_source ib_sd ib_p vdd vdd sg13_lv_pmos w=4u l=45u ng=1 m=1
xib_source_cascode ib_sc vcp ib_sd vdd sg13_lv_pmos w=1u l=2u ng=1 m=1
vib_source ib_sc mid 0
xib_sink ib_nd ib_n 0 0 sg13_lv_nmos w=2u l=90u ng=1 m=1
xib_sink_cascode ib_nc vcn ib_nd 0 sg13_lv_nmos w=1u l=2u ng=1 m=1
vib_sink mid ib_nc 0

.control
save i(via_source) i(via_sink) i(vib_source) i(vib_sink) i(valc) i(vota) i(vsl) i(vbias_supply) i(vdac_supply)

* operating point
op
let op_cur = vector(7)
let op_cur[0] = i(via_source)
let op_cur[1] = i(via_sink)
let op_cur[2] = i(vib_source)
let op_cur[3] = i(vib_sink)
let op_cur[4] = i(valc)
let op_cur[5] = i(vota)
let op_cur[6] = i(vsl)
let ia_na = 1e9 * (op_cur[0] + op_cur[1]) / 2
let ib_na = 1e9 * (op_cur[2] + op_cur[3]) / 2
let ratio = ia_na / ib_na
let ia_source_sink_pct = 100 * (op_cur[0] - op_cur[1]) / op_cur[1]
let ib_source_sink_pct = 100 * (op_cur[2] - op_cur[3]) / op_cur[3]
let ibias_alc_na = 1e9 * op_cur[4]
let ibias_ota_na = 1e9 * op_cur[5]
let ibias_sl_na = 1e9 * op_cur[6]
let bias_supply_na = 1e9 * i(vbias_supply)
let dac_supply_na = 1e9 * i(vdac_supply)
echo "ia_na = $&ia_na"
echo "ib_na = $&ib_na"
echo "ratio = $&ratio"
echo "ia_source_sink_pct = $&ia_source_sink_pct"
echo "ib_source_sink_pct = $&ib_source_sink_pct"
echo "ibias_alc_na = $&ibias_alc_na"
echo "ibias_ota_na = $&ibias_ota_na"
echo "ibias_sl_na = $&ibias_sl_na"
echo "bias_supply_na = $&bias_supply_na"
echo "dac_supply_na = $&dac_supply_na"

* The VBE/R loop passes through a stiff region near 0.6 V on the slow ramp, where
* trap stalls at ss_cold. Gear is safe here because no crystal is in the circuit,
* and the tighter reltol is kept out of the operating point, which it stalls.
option method=gear reltol=1e-4

* fast ramp, all nodes from zero. The VBE/R loop takes about 10 ms to start at ss_cold.
tran 10u 21m 0 10u uic
let last = length(time) - 1
let fast_cur = vector(7)
let fast_cur[0] = i(via_source)[last]
let fast_cur[1] = i(via_sink)[last]
let fast_cur[2] = i(vib_source)[last]
let fast_cur[3] = i(vib_sink)[last]
let fast_cur[4] = i(valc)[last]
let fast_cur[5] = i(vota)[last]
let fast_cur[6] = i(vsl)[last]
let start_fast_pct = vecmax(100 * abs(fast_cur - op1.op_cur) / abs(op1.op_cur))

* slow ramp. The time step grows on the ramp, so its largest step is capped at 0.5 ms.
alterparam tramp=1
reset
* reset reloads the options of the deck, so they are set again
option method=gear reltol=1e-4
tran 500u 1.02 0 500u uic
let last = length(time) - 1
let slow_cur = vector(7)
let slow_cur[0] = i(via_source)[last]
let slow_cur[1] = i(via_sink)[last]
let slow_cur[2] = i(vib_source)[last]
let slow_cur[3] = i(vib_sink)[last]
let slow_cur[4] = i(valc)[last]
let slow_cur[5] = i(vota)[last]
let slow_cur[6] = i(vsl)[last]
let start_slow_pct = vecmax(100 * abs(slow_cur - op1.op_cur) / abs(op1.op_cur))

let start_fast_pct = tran1.start_fast_pct
let start_error_pct = start_fast_pct
if start_slow_pct > start_fast_pct
  let start_error_pct = start_slow_pct
end

* An operating point that lands in the dead state would compare zero with zero.
if vecmin(abs(op1.op_cur)) < 1e-9
  let start_error_pct = 100
end

echo "start_fast_pct = $&start_fast_pct"
echo "start_slow_pct = $&start_slow_pct"
echo "start_error_pct = $&start_error_pct"
.endc
.end
