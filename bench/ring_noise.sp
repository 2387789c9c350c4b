ring device noise at bias points of the cycle
* ======================================================================
* ring_noise.sp : noise current into ring0 across the cycle
* ======================================================================

.param vdd=0.70 wire_scale=1.0 cap_scale=1.0 res_scale=1.0
.param code0=0 code1=1 code2=1 vtune=0.27

.include ../spice/ring_vco.sp
.include ../spice/output_buffer.sp
.include ../spice/tspc_div2.sp

* ----------------------------------------------------------------------
* Supplies, control voltage and band code
* ----------------------------------------------------------------------
Vsupply  vdd    0  {vdd}
Vring    vring  0  {vdd}
Vtune    vctrl  0  {vtune}  ac 1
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
* Holds
* ----------------------------------------------------------------------
* Each ring node meets a source through a resistor that is open in the
* transient and 1 Ohm in the noise runs, where the sources impose the
* node voltages of one phase. The resistors are noiseless, and 1 Ohm
* against a node impedance of over 100 Ohm loses under 1% of the
* current. Hprobe turns the current into ring0 into the output voltage.
Vhold0   hold0  0  0
Vhold1   hold1  0  0
Vhold2   hold2  0  0
Rhold0   hold0  xvco.ring0  1e12  noisy=0
Rhold1   hold1  xvco.ring1  1e12  noisy=0
Rhold2   hold2  xvco.ring2  1e12  noisy=0
Hprobe   probe  0  Vhold0  1

.options method=trap

.control
set noaskquit
set num_threads=1
set sqrnoise
set filetype=ascii

* ----------------------------------------------------------------------
* Node voltages across one settled cycle
* ----------------------------------------------------------------------
* Phase 0 is the rising crossing of ring0 through vdd/2, as in the kick
* bench. The levels are kept in the const plot, which outlives the runs.
let level0 = vector(24)
let level1 = vector(24)
let level2 = vector(24)
tran 1p 3n 0 1p uic
let vhalf = v(vdd)[0]/2
set vhalf = "$&vhalf"
meas tran tsix   when v(xvco.ring0)=$vhalf rise=6
meas tran tseven when v(xvco.ring0)=$vhalf rise=7
let period = tseven - tsix
set period = "$&period"
set tsix = "$&tsix"
setplot const
let index = 0
while index < 24
  let tnow = $tsix + index*$period/24
  set tnow = "$&tnow"
  setplot tran1
  meas tran vzero find v(xvco.ring0) at=$tnow
  meas tran vone  find v(xvco.ring1) at=$tnow
  meas tran vtwo  find v(xvco.ring2) at=$tnow
  set vzero = "$&vzero"
  set vone  = "$&vone"
  set vtwo  = "$&vtwo"
  setplot const
  let level0[index] = $vzero
  let level1[index] = $vone
  let level2[index] = $vtwo
  let index = index + 1
end
echo "noise period=$period points=24"

* ----------------------------------------------------------------------
* Noise at each phase
* ----------------------------------------------------------------------
* The default sparse solver is kept, because KLU breaks .noise. The
* shunts let the operating point converge at every phase (at ff the
* trim gates' own nodes left the matrix singular at one phase without
* them, and at tt with doubled wire loads in band 5 at 0.448 V one
* phase still failed with 1e10: doc/notes/ring-noise-shunt.md). Their
* 1.7e-29 A^2/Hz is far below the devices' noise: 1e9 and 1e8 give the
* same fit to six digits.
* Enable is taken high for the noise runs' operating points, because
* Vstart's DC value is its first, low-enable level: there the rising
* sources' divider is open and the first stage is parked.
alter vstart dc = 0
option rshunt=1e9
alter rhold0 = 1
alter rhold1 = 1
alter rhold2 = 1
let index = 0
while index < 24
  let hold = level0[index]
  set hold = "$&hold"
  alter vhold0 dc = $hold
  let hold = level1[index]
  set hold = "$&hold"
  alter vhold1 dc = $hold
  let hold = level2[index]
  set hold = "$&hold"
  alter vhold2 dc = $hold
  let phase = index/24
  set phase = "$&phase"
  set number = "$&index"
  noise v(probe) vtune dec 1 1e4 1e9 1
  setplot previous
  if $number < 10
    write noise_0{$number}.raw all
  else
    write noise_{$number}.raw all
  end
  echo "bias index=$number phase=$phase"
  setplot const
  let index = index + 1
end
quit
.endc

.end
