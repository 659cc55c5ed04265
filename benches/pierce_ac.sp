pierce_ac: negative resistance and pulling of the two load states
* ----------------------------------------------------------------------------
* pierce_ac.sp    Pierce small-signal load seen by the motional arm
* ----------------------------------------------------------------------------

* ============================================================================
* Oscillator blocks
* ============================================================================

vdd      vdd  0  {vdd}

xpierce  vdd 0 x1 x2 ibxo vrep  xo_pierce
xalc     vdd 0 x1 ibalc ibxo_alc vrep  xo_alc
xswitch  vdd 0 x1 x2 vrep on_a on_b  cl1_switch
xslicer  vdd 0 x1 ibsl clk vrep  xo_slicer
xload    clk_buf clk vdd 0  sg13g2_buf_1

xbias    vdd 0 ia_p ia_n ib_p ib_n vcp vcn ibalc ibota ibsl  bias_npn

* next stage of the bias output that this bench leaves out
xload_ota ibota ibota 0 0  sg13_lv_nmos w=1u l=10u ng=1 m=1

* The bias sweep returns part of the ALC pull to the Pierce diode, so the
* Pierce bias scales down while the ALC stays at its zero-amplitude point.
vsense   ibxo ibxo_alc  0
ishare   ibxo 0  0

* ============================================================================
* Load state inputs
* ============================================================================

va       drive_a 0     0
ra       drive_a in_a  1k
xbuf_a   on_a in_a vdd 0  sg13g2_buf_1
vb       drive_b 0     0
rb       drive_b in_b  1k
xbuf_b   on_b in_b vdd 0  sg13g2_buf_1

* ============================================================================
* Crystal shunt and test current
* ============================================================================

c0       x1 x2  1.2p
itest    x2 x1  dc 0 ac 1

.options itl1=1000

* Starting guesses for the bias loop, which the solver otherwise reaches only
* by source stepping.
.nodeset v(xalc.vfilt)=0.03 v(xalc.pd)=0.7 v(ibxo)=0.8 v(ibalc)=0.16

.control
set noaskquit
setplot const
let esr    = 50k
let c1m    = 3f
let w      = 2*pi*32768
compose shares values 1 0.8 0.6 0.5 0.4 0.32 0.26 0.21 0.17 0.14 0.12 0.1 0.085 0.07 0.058 0.048 0.04 0.032 0.025 0.018 0.012 0.008 0.005 0.003 0.002 0.001 0
let npts   = length(shares)
let rz0    = vector(npts)
let rz1    = vector(npts)
let xz0    = vector(npts)
let xz1    = vector(npts)

* Zero-amplitude pull of the ALC
op
let ipull = i(vsense)
let vsupply = v(vdd)
set ipull = "$&ipull"
set vsupply = "$&vsupply"
setplot const
let ipull = $ipull
let ibias_xo_na = ipull*1e9
echo "ibias_xo_na = $&ibias_xo_na"

* ============================================================================
* Bias sweep in both states
* ============================================================================

* Results are kept in the const plot, because every analysis opens a plot.
let k = 0
while k < npts
  let iback = -(1 - shares[k])*ipull
  alter ishare = $&iback
  alter va = 0
  alter vb = 0
  ac lin 1 32768 32768
  let zr = real(v(x1) - v(x2))
  let zi = imag(v(x1) - v(x2))
  set zr = "$&zr"
  set zi = "$&zi"
  setplot const
  let rz0[k] = $zr
  let xz0[k] = $zi
  alter va = $vsupply
  alter vb = $vsupply
  ac lin 1 32768 32768
  let zr = real(v(x1) - v(x2))
  let zi = imag(v(x1) - v(x2))
  set zr = "$&zr"
  set zi = "$&zi"
  setplot const
  let rz1[k] = $zr
  let xz1[k] = $zi
  let k = k + 1
end

print shares rz0 xz0 rz1 xz1

let rneg0_ratio = -rz0[0]/esr
let rneg1_ratio = -rz1[0]/esr
echo "rneg0_ratio = $&rneg0_ratio"
echo "rneg1_ratio = $&rneg1_ratio"

* ============================================================================
* Critical bias and pulling at each bit density
* ============================================================================

* The weighted resistance rises from below -ESR at full bias to above it at
* the lowest share; the crossing is interpolated linearly between points.
compose mus values 0.1 0.9 0.75
let p0   = vector(3)
let p1   = vector(3)
let hits = vector(3)
let j = 0
while j < 3
  let mu = mus[j]
  let found = 0
  let k = 0
  while k < npts - 1
    let sa = mu*rz1[k] + (1 - mu)*rz0[k] + esr
    let sb = mu*rz1[k+1] + (1 - mu)*rz0[k+1] + esr
    if found = 0
      if sa < 0
        if sb >= 0
          let frac  = sa/(sa - sb)
          let xa    = xz0[k] + frac*(xz0[k+1] - xz0[k])
          let xb    = xz1[k] + frac*(xz1[k+1] - xz1[k])
          let p0[j] = -xa*w*c1m/2*1e6
          let p1[j] = -xb*w*c1m/2*1e6
          let found = 1
        end
      end
    end
    let k = k + 1
  end
  let hits[j] = found
  if found = 0
    echo "note: the sweep holds no critical bias at mu = $&mu"
  end
  let j = j + 1
end

let span_lo  = p0[0] - p1[0]
let span_hi  = p0[1] - p1[1]
let span_ppm = span_lo
if span_hi < span_lo
  let span_ppm = span_hi
end
let f0_ppm = p0[2]
let f1_ppm = p1[2]
let fs25_hz = 32768*(0.75/(1 + f1_ppm*1e-6) + 0.25/(1 + f0_ppm*1e-6))
let fs25_ppm = (fs25_hz/32768 - 1)*1e6

* A span is printed only where both crossings exist, so a short sweep fails
* the row instead of reading zero.
if hits[0] + hits[1] = 2
  echo "span_lo_ppm = $&span_lo"
  echo "span_hi_ppm = $&span_hi"
  echo "span_ppm = $&span_ppm"
end
if hits[2] = 1
  echo "f0_ppm = $&f0_ppm"
  echo "f1_ppm = $&f1_ppm"
  echo "fs25_hz = $&fs25_hz"
  echo "fs25_ppm = $&fs25_ppm"
end
.endc
