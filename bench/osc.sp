oscillator bench: band edges and ring power
* ======================================================================
* osc.sp : band coverage and ring power of ring_vco
* ======================================================================

.param vdd=0.70 wire_scale=1.0 cap_scale=1.0 res_scale=1.0

.include ../spice/ring_vco.sp
.include ../spice/output_buffer.sp
.include ../spice/tspc_div2.sp

* ----------------------------------------------------------------------
* Supplies, control voltage and band code
* ----------------------------------------------------------------------
* The ring has a supply of its own, so that its current is read apart
* from the buffer's and the divider's.
Vsupply  vdd    0  {vdd}
Vring    vring  0  {vdd}
Vtune    vctrl  0  0.35
Vband0   band0  0  0
Vband1   band1  0  0
Vband2   band2  0  0

* ----------------------------------------------------------------------
* Enable driver
* ----------------------------------------------------------------------
* The ring starts from its stopped state when enable rises, so every run
* begins from the same phase instead of the metastable operating point.
Vstart   start   0  pwl(0 {vdd} 100p {vdd} 115p 0)
Nen_p    enable  start  vdd  vdd  pmos_rvt  nfin=2  l=20n  $ controller output stage
Nen_n    enable  start  0    0    nmos_rvt  nfin=2  l=20n  $ controller output stage

* ----------------------------------------------------------------------
* Oscillator and loads
* ----------------------------------------------------------------------
* Only the prescaler's first divide-by-2 is kept, because it alone is
* clocked by clkdiv. Cquad stands for the clock input of quadrature_div2
* (eleven fins of lvt gate), at the 0.62 fF that its input drew
* on a 0 to vdd ramp at tt.
xvco     vring  0  vctrl  band0  band1  band2  enable  out  ring_vco
xbuf     vdd    0  out    clkout clkdiv  output_buffer
xdiv2    vdd    0  clkdiv half   tspc_div2

Cclk     clkout  0  {20f*cap_scale}
Cquad    half    0  0.62f

Cw_vctrl   vctrl    0  {1f*wire_scale}
Cw_enable  enable   0  {1f*wire_scale}
Cw_out     out      0  {1f*wire_scale}
Cw_clkout  clkout   0  {1f*wire_scale}
Cw_clkdiv  clkdiv   0  {1f*wire_scale}
Cw_half    half     0  {1f*wire_scale}

.options method=trap

.control
set noaskquit
set num_threads=1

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
* the whole deck failed to converge at some codes. Edges are counted
* from 200 ps on, after enable has risen, because clkout crosses mid
* supply once or twice while the deck powers up, and a window that began
* on such a crossing read up to 13% off. The window starts on the second
* edge after 200 ps. Each run lasts seven cycles of a frequency known to
* lie below its own, so it never ends short. The step is held at 1 ps or
* less, because longer steps abort on the kit's models.
set skip   = 2
set last   = 5
set after  = 200p
let cycles = $last - $skip
let fguess = 1.0e9
let fband  = fguess
let failed = 0

* ----------------------------------------------------------------------
* Sweep
* ----------------------------------------------------------------------
* Points 0 to 15 are the two window ends of each band.
let fcurve = vector(16)
let icurve = vector(16)
let index  = 0
while index < 16
  let band = floor(index/2)
  let side = index - 2*band
  let vnow = vlow + side*(vhigh - vlow)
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

  let tstop = 200e-12 + ($last + 2)/fguess
  let tmax  = 1/(70*fguess)
  if tmax > 1e-12
    let tmax = 1e-12
  end
  set tstop = "$&tstop"
  set tmax  = "$&tmax"
  tran 1p $tstop 0 $tmax uic

  let tfirst = 0
  let tlast  = 0
  meas tran tfirst when v(clkout)=$vhalf rise=$skip td=$after
  meas tran tlast  when v(clkout)=$vhalf rise=$last td=$after
  let fnow = 0
  let inow = 0
  if tlast > tfirst
    let fnow = cycles/(tlast - tfirst)
    set tfirst = "$&tfirst"
    set tlast  = "$&tlast"
    meas tran iring avg i(vring) from=$tfirst to=$tlast
    let inow = -iring
  end
  set fnow = "$&fnow"
  set inow = "$&inow"
  setplot const
  destroy all
  let fnow = $fnow
  let inow = $inow

  if fnow <= 0
    let failed = 1
    echo "osc: no period at band $&band, vctrl $&vnow"
  else
    if fnow*tmax > 0.02
      let failed = 1
      echo "osc: fewer than 50 steps a cycle at band $&band, vctrl $&vnow"
    end
    let fcurve[index] = fnow/1e9
    let icurve[index] = inow
    let fghz = fnow/1e9
    let iua  = inow*1e6
    echo "curve band=$&band vctrl=$&vnow f_ghz=$&fghz"
    echo "# osc: band $&band, vctrl $&vnow V, $&fghz GHz, ring $&iua uA"
    let fguess = fnow
    if side = 0
      let fband = fnow
    end
    if side = 1
      if index < 15
        let fguess = fband
      end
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
  let flow[k]  = fcurve[2*k]
  let fhigh[k] = fcurve[2*k + 1]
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
* Ring power at 7.0 GHz
* ----------------------------------------------------------------------
* Taken in the band whose window holds 7.0 GHz nearest its middle, with
* the current interpolated between the window ends. When no band holds
* 7.0 GHz the nearest end stands in, and the log says so.
let chosen  = -1
let nearest = 1e9
let k = 0
while k < 8
  if flow[k] <= 7.0
    if fhigh[k] >= 7.0
      let distance = abs(7.0 - (flow[k] + fhigh[k])/2)
      if distance < nearest
        let nearest = distance
        let chosen  = k
      end
    end
  end
  let k = k + 1
end
if chosen >= 0
  let share = (7.0 - flow[chosen])/(fhigh[chosen] - flow[chosen])
  let iseven = icurve[2*chosen] + share*(icurve[2*chosen + 1] - icurve[2*chosen])
  echo "# osc: ring power read in band $&chosen at 7.0 GHz"
else
  let point = 0
  let k = 0
  while k < 16
    if abs(fcurve[k] - 7.0) < abs(fcurve[point] - 7.0)
      let point = k
    end
    let k = k + 1
  end
  let iseven = icurve[point]
  let fnear = fcurve[point]
  echo "# osc: no band holds 7.0 GHz, ring power read at $&fnear GHz"
end
let ring_power = iseven*vsup*1e3

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if failed = 0
  let fmin = flow[0]
  let fmax = fhigh[7]
  echo "fmin_ghz = $&fmin"
  echo "fmax_ghz = $&fmax"
  echo "overlap_pct = $&worst"
  echo "ring_power_mw = $&ring_power"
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
