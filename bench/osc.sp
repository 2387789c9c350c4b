oscillator bench: band edges, tuning curves and gain
* ======================================================================
* osc.sp : band coverage and tuning of ring_vco
* ======================================================================

.param vdd=0.70 wire_scale=1.0 cap_scale=1.0 res_scale=1.0

.include ../spice/ring_vco.sp
.include ../spice/output_buffer.sp
.include ../spice/prescaler.sp
.include ../spice/tspc_div2.sp
.include ../spice/quadrature_div2.sp
.include ../spice/phase_mux.sp
.include ../spice/modulus_control.sp

* ----------------------------------------------------------------------
* Supply, control voltage and band code
* ----------------------------------------------------------------------
Vsupply  vdd    0  {vdd}
Vtune    vctrl  0  0.35
Vband0   band0  0  0
Vband1   band1  0  0
Vband2   band2  0  0

* ----------------------------------------------------------------------
* Enable driver
* ----------------------------------------------------------------------
* The ring starts from its stopped state when enable rises, so every run
* begins from the same phase instead of the metastable operating point.
* Enable is a static code, so its inverter is driven straight from the
* source.
Vstart   start   0  pwl(0 {vdd} 100p {vdd} 115p 0)
Nen_p    enable  start  vdd  vdd  pmos_rvt  nfin=2  l=20n  $ controller output stage
Nen_n    enable  start  0    0    nmos_rvt  nfin=2  l=20n  $ controller output stage

* ----------------------------------------------------------------------
* Oscillator, buffer and loads
* ----------------------------------------------------------------------
xvco     vdd  0  vctrl  band0  band1  band2  enable  out  ring_vco
xbuf     vdd  0  out    clkout clkdiv  output_buffer

Cclk     clkout  0  {20f*cap_scale}

xpre     vdd  0  clkdiv  0  pout  prescaler

Cw_vctrl   vctrl    0  {1f*wire_scale}
Cw_enable  enable   0  {1f*wire_scale}
Cw_out     out      0  {1f*wire_scale}
Cw_clkout  clkout   0  {1f*wire_scale}
Cw_clkdiv  clkdiv   0  {1f*wire_scale}

.options method=trap

.control
set noaskquit

* ----------------------------------------------------------------------
* Control window
* ----------------------------------------------------------------------
tran 1p 2p 0 1p uic
let vsup = v(vdd)[0]
set vsup = "$&vsup"
setplot const
destroy all
let vsup  = $vsup
let vhalf = vsup/2
let vlow  = 0.15
let vhigh = vsup - 0.15
set vhalf = "$&vhalf"

* Every run starts from zero volts (uic), because the operating point of
* the whole deck failed to converge at some codes. Runs are cut to six
* cycles of the lowest frequency seen so far, because frequency
* rises with both vctrl and the band code. The step is held at 1 ps or
* less, because longer steps abort on the kit's models.
set skip   = 2
set last   = 5
let cycles = $last - $skip
let fguess = 1.0e9
let fband  = fguess
let failed = 0

* ----------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------
* Points 0 to 39 are five control voltages in each band. Point 40 is the
* top band with vctrl at the supply, for the divider headroom.
let fcurve = vector(41)
let vcurve = vector(41)
let index  = 0
while index < 41
  let band = floor(index/5)
  let step = index - 5*band
  let vnow = vlow + step*(vhigh - vlow)/4
  if index = 40
    let band = 7
    let vnow = vsup
  end
  let bit2 = floor(band/4)
  let bit1 = floor(band/2) - 2*bit2
  let bit0 = band - 2*floor(band/2)
  let level0 = bit0*vsup
  let level1 = bit1*vsup
  let level2 = bit2*vsup
  alter vband0 dc = level0
  alter vband1 dc = level1
  alter vband2 dc = level2
  alter vtune  dc = vnow

  let tstop = 100e-12 + ($last + 1)/fguess
  let tmax  = 1/(70*fguess)
  if tmax > 1e-12
    let tmax = 1e-12
  end
  set tstop = "$&tstop"
  set tmax  = "$&tmax"
  tran 1p $tstop 0 $tmax uic

  let tfirst = 0
  let tlast  = 0
  meas tran tfirst when v(clkout)=$vhalf rise=$skip
  meas tran tlast  when v(clkout)=$vhalf rise=$last
  let fnow = 0
  if tlast > tfirst
    let fnow = cycles/(tlast - tfirst)
  end
  set fnow = "$&fnow"
  setplot const
  destroy all
  let fnow = $fnow

  if fnow <= 0
    let failed = 1
    echo "osc: no period at band $&band, vctrl $&vnow"
  else
    if fnow*tmax > 0.02
      let failed = 1
      echo "osc: fewer than 50 steps a cycle at band $&band, vctrl $&vnow"
    end
    let fcurve[index] = fnow/1e9
    let vcurve[index] = vnow
    let fghz = fnow/1e9
    if index < 40
      echo "curve band=$&band vctrl=$&vnow f_ghz=$&fghz"
    end
    let fguess = fnow
    if step = 0
      let fband = fnow
    end
  end
  if step = 4
    if index < 39
      let fguess = fband
    end
  end
  let index = index + 1
end

* ----------------------------------------------------------------------
* Band edges and overlap
* ----------------------------------------------------------------------
let flow  = vector(8)
let fhigh = vector(8)
let worst = 1e9
let k = 0
while k < 8
  let flow[k]  = fcurve[5*k]
  let fhigh[k] = fcurve[5*k + 4]
  let k = k + 1
end
let k = 0
while k < 7
  let narrow = fhigh[k] - flow[k]
  let upper  = fhigh[k + 1] - flow[k + 1]
  if upper < narrow
    let narrow = upper
  end
  let overlap = (fhigh[k] - flow[k + 1])/narrow*100
  if overlap < worst
    let worst = overlap
  end
  let k = k + 1
end

* ----------------------------------------------------------------------
* Gain near 7.0 GHz
* ----------------------------------------------------------------------
* Taken in the band whose mid-window frequency is nearest 7.0 GHz, which
* is the band that calibration picks, across the pair of points around it.
let chosen = 0
let nearest = 1e9
let k = 0
while k < 8
  let distance = abs(fcurve[5*k + 2] - 7.0)
  if distance < nearest
    let nearest = distance
    let chosen  = k
  end
  let k = k + 1
end
let kvco = 0
let i = 0
while i < 4
  let point = 5*chosen + i
  if fcurve[point] <= 7.0
    if fcurve[point + 1] >= 7.0
      let kvco = (fcurve[point + 1] - fcurve[point])/(vcurve[point + 1] - vcurve[point])
    end
  end
  let i = i + 1
end

* When no band reaches 7.0 GHz the slope at the nearer end stands in, so
* the coverage figures still print and fail on their own rows.
if kvco = 0
  let point = 5*chosen
  if fcurve[point + 4] < 7.0
    let point = point + 3
  end
  let kvco = (fcurve[point + 1] - fcurve[point])/(vcurve[point + 1] - vcurve[point])
  echo "osc: 7.0 GHz lies outside band $&chosen, gain taken at its nearer end"
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if failed = 0
  let fmin = flow[0]
  let fmax = fhigh[7]
  let fvdd = fcurve[40]
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&worst"
  echo "fvdd_ghz = $&fvdd"
  echo "kvco_ghz_per_v = $&kvco"
  let k = 0
  while k < 8
    set band = "$&k"
    let edge = flow[k]
    echo "band{$band}_lo_ghz = $&edge"
    let edge = fhigh[k]
    echo "band{$band}_hi_ghz = $&edge"
    let k = k + 1
  end
else
  echo "osc: figures withheld after a failed point"
end
quit
.endc

.end
