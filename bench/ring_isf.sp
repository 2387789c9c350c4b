ring impulse sensitivity: charge kicks into ring0
* ======================================================================
* ring_isf.sp : impulse sensitivity of ring_vco from charge kicks
* ======================================================================

.param vdd=0.70 wire_scale=1.0 cap_scale=1.0 res_scale=1.0
.param code0=0 code1=1 code2=1 vtune=0.27
.param charge=0.5f width=2p first=3n spacing=580p

.include ../spice/ring_vco.sp
.include ../spice/output_buffer.sp
.include ../spice/tspc_div2.sp

* ----------------------------------------------------------------------
* Supplies, control voltage and band code
* ----------------------------------------------------------------------
Vsupply  vdd    0  {vdd}
Vring    vring  0  {vdd}
Vtune    vctrl  0  {vtune}
Vband0   band0  0  {code0*vdd}
Vband1   band1  0  {code1*vdd}
Vband2   band2  0  {code2*vdd}

* ----------------------------------------------------------------------
* Enable driver
* ----------------------------------------------------------------------
Vstart   start   0  pwl(0 {vdd} 100p {vdd} 115p 0)
Nen_p    enable  start  vdd  vdd  pmos_rvt  nfin=2  l=20n  $ controller output stage
Nen_n    enable  start  0    0    nmos_rvt  nfin=2  l=20n  $ controller output stage

* ----------------------------------------------------------------------
* Oscillator and loads
* ----------------------------------------------------------------------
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

* ----------------------------------------------------------------------
* Kicks
* ----------------------------------------------------------------------
* Twenty triangles of one charge each, spacing apart. The spacing is
* four periods and a twentieth, so the kicks step through the cycle.
* Every corner of the triangles is a breakpoint, so the charge is exact
* whatever the step.
Ikick    0  xvco.ring0  pwl(0 0
+ {first+0*spacing-width/2}  0 {first+0*spacing}  {2*charge/width} {first+0*spacing+width/2}  0
+ {first+1*spacing-width/2}  0 {first+1*spacing}  {2*charge/width} {first+1*spacing+width/2}  0
+ {first+2*spacing-width/2}  0 {first+2*spacing}  {2*charge/width} {first+2*spacing+width/2}  0
+ {first+3*spacing-width/2}  0 {first+3*spacing}  {2*charge/width} {first+3*spacing+width/2}  0
+ {first+4*spacing-width/2}  0 {first+4*spacing}  {2*charge/width} {first+4*spacing+width/2}  0
+ {first+5*spacing-width/2}  0 {first+5*spacing}  {2*charge/width} {first+5*spacing+width/2}  0
+ {first+6*spacing-width/2}  0 {first+6*spacing}  {2*charge/width} {first+6*spacing+width/2}  0
+ {first+7*spacing-width/2}  0 {first+7*spacing}  {2*charge/width} {first+7*spacing+width/2}  0
+ {first+8*spacing-width/2}  0 {first+8*spacing}  {2*charge/width} {first+8*spacing+width/2}  0
+ {first+9*spacing-width/2}  0 {first+9*spacing}  {2*charge/width} {first+9*spacing+width/2}  0
+ {first+10*spacing-width/2} 0 {first+10*spacing} {2*charge/width} {first+10*spacing+width/2} 0
+ {first+11*spacing-width/2} 0 {first+11*spacing} {2*charge/width} {first+11*spacing+width/2} 0
+ {first+12*spacing-width/2} 0 {first+12*spacing} {2*charge/width} {first+12*spacing+width/2} 0
+ {first+13*spacing-width/2} 0 {first+13*spacing} {2*charge/width} {first+13*spacing+width/2} 0
+ {first+14*spacing-width/2} 0 {first+14*spacing} {2*charge/width} {first+14*spacing+width/2} 0
+ {first+15*spacing-width/2} 0 {first+15*spacing} {2*charge/width} {first+15*spacing+width/2} 0
+ {first+16*spacing-width/2} 0 {first+16*spacing} {2*charge/width} {first+16*spacing+width/2} 0
+ {first+17*spacing-width/2} 0 {first+17*spacing} {2*charge/width} {first+17*spacing+width/2} 0
+ {first+18*spacing-width/2} 0 {first+18*spacing} {2*charge/width} {first+18*spacing+width/2} 0
+ {first+19*spacing-width/2} 0 {first+19*spacing} {2*charge/width} {first+19*spacing+width/2} 0)

.options method=trap

.control
set noaskquit
set num_threads=1

* ----------------------------------------------------------------------
* Period and ring current, kicks far off
* ----------------------------------------------------------------------
* The short run places the kicks. Its edges 4 to 8 also give the ring's
* current, because the long run carries the kicks' own charge.
tran 1p 3n 0 1p uic
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
meas tran tfour  when v(xvco.ring0)=$vhalf rise=4
meas tran teight when v(xvco.ring0)=$vhalf rise=8
set tfour  = "$&tfour"
set teight = "$&teight"
meas tran iring avg i(vring) from=$tfour to=$teight
let period = (teight - tfour)/4
let power  = -iring*v(vdd)[0]
set period = "$&period"
set power  = "$&power"
echo "isf period=$period power=$power"

* ----------------------------------------------------------------------
* Kicked run
* ----------------------------------------------------------------------
* Twelve settled cycles come ahead of the first kick and four after the
* last. The step is held to 1/200 of a cycle, as for jitter.
setplot const
destroy all
let period = $period
let first   = $tfour + 12.3*period
let spacing = 4.05*period
let tstop   = first + 19*spacing + 4*period
let tmax    = period/200
if tmax > 1e-12
  let tmax = 1e-12
end
set first   = "$&first"
set spacing = "$&spacing"
set tstop   = "$&tstop"
set tmax    = "$&tmax"
alterparam first   = $first
alterparam spacing = $spacing
reset
tran 1p $tstop 0 $tmax uic
echo "isf first=$first spacing=$spacing kicks=20"
wrdata isf_wave.txt v(xvco.ring0)
quit
.endc

.end
