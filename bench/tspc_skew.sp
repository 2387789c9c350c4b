divide-by-2 rising and falling output delay at 7.7 GHz
* ======================================================================
* tspc_skew.sp : clock-to-output delay of tspc_div2, by output edge
* ======================================================================

.param vdd=0.70 wire_scale=1.0 res_scale=1.0 cap_scale=1.0
.param fin=7.7e9
.param tstop={16/fin}

.include ../spice/tspc_div2.sp
.include ../spice/quadrature_div2.sp

Vsupply  vdd  0  {vdd}

* ----------------------------------------------------------------------
* Input clock
* ----------------------------------------------------------------------
Vclock   clock_source  0            pulse(0 {vdd} 0 20p 20p {0.5/fin-20p} {1/fin})
Rsource  clock_source  clock_drive  {300*res_scale}
Nclk1_p  clock_mid     clock_drive  vdd  vdd  pmos_rvt  nfin=2  l=20n $ as the output buffer input stage
Nclk1_n  clock_mid     clock_drive  0    0    nmos_rvt  nfin=2  l=20n $ as the output buffer input stage
Nclk2_p  clkin         clock_mid    vdd  vdd  pmos_rvt  nfin=4  l=20n $ as the clkdiv driver
Nclk2_n  clkin         clock_mid    0    0    nmos_rvt  nfin=4  l=20n $ as the clkdiv driver
Cw_clock_drive  clock_drive  0  {1f*wire_scale}
Cw_clock_mid    clock_mid    0  {1f*wire_scale}
Cw_clkin        clkin        0  {1f*wire_scale}

* ----------------------------------------------------------------------
* Divider and its prescaler load
* ----------------------------------------------------------------------
* The phase mux and the modulus control are left out. Each phase carries
* its wire and 0.7 fF for the twelve fins of lvt gate that it drives
* there, at the 0.62 fF drawn by eleven fins in the osc bench.
xdiv   vdd  0  clkin  half  tspc_div2
xquad  vdd  0  half   i  q  ib  qb  quadrature_div2
Cw_half   half  0  {1f*wire_scale}
Cload_i   i     0  {1f*wire_scale + 0.7f}
Cload_q   q     0  {1f*wire_scale + 0.7f}
Cload_ib  ib    0  {1f*wire_scale + 0.7f}
Cload_qb  qb    0  {1f*wire_scale + 0.7f}

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* The shunt and the start values give the latch loops a defined
* operating point.
.ic v(xdiv.fb)={vdd}  v(xquad.m)=0  v(xquad.mb)={vdd}  v(xquad.s)=0  v(xquad.sb)={vdd}
.options method=trap rshunt=1e10
.tran 1p {tstop} 0 0.5p
.csparam period={1/fin}

.control
set noaskquit
set num_threads=1
run

* ----------------------------------------------------------------------
* Edge delays
* ----------------------------------------------------------------------
* Four edges of each sense are read after six input cycles. Each delay
* runs from the last clkin rising edge before the output edge, which
* lies well inside 0.8 of a period at every corner.
let vhalf  = v(vdd)[0]/2
set vhalf  = "$&vhalf"
let settle = 6*period
set settle = "$&settle"
let failed = 0
let rise_sum = 0
let fall_sum = 0
let rise_max = 0
let rise_min = 1
let fall_max = 0
let fall_min = 1
let edge = 1
while edge <= 4
  set edge = "$&edge"

  let tout = -1
  meas tran tout when v(half)=$vhalf rise=$edge td=$settle
  let start = tout - 0.8*period
  set start = "$&start"
  let tclock = -1
  meas tran tclock when v(clkin)=$vhalf rise=1 td=$start
  let delay = tout - tclock
  if tout < 0
    let failed = 1
  end
  if tclock < 0
    let failed = 1
  end
  let rise_sum = rise_sum + delay
  if delay > rise_max
    let rise_max = delay
  end
  if delay < rise_min
    let rise_min = delay
  end

  let tout = -1
  meas tran tout when v(half)=$vhalf fall=$edge td=$settle
  let start = tout - 0.8*period
  set start = "$&start"
  let tclock = -1
  meas tran tclock when v(clkin)=$vhalf rise=1 td=$start
  let delay = tout - tclock
  if tout < 0
    let failed = 1
  end
  if tclock < 0
    let failed = 1
  end
  let fall_sum = fall_sum + delay
  if delay > fall_max
    let fall_max = delay
  end
  if delay < fall_min
    let fall_min = delay
  end

  let edge = edge + 1
end

* ----------------------------------------------------------------------
* Quadrature spacing
* ----------------------------------------------------------------------
* Rising edges of i, q, ib and qb in turn, after the same six cycles,
* as a share of the input period.
let ti  = -1
meas tran ti  when v(i)=$vhalf rise=1 td=$settle
set ti  = "$&ti"
let tq  = -1
meas tran tq  when v(q)=$vhalf rise=1 td=$ti
set tq  = "$&tq"
let tib = -1
meas tran tib when v(ib)=$vhalf rise=1 td=$tq
set tib = "$&tib"
let tqb = -1
meas tran tqb when v(qb)=$vhalf rise=1 td=$tib
set tqb = "$&tqb"
let tnext = -1
meas tran tnext when v(i)=$vhalf rise=1 td=$tqb
if ti < 0
  let failed = 1
end
if tnext < tqb
  let failed = 1
end

* ----------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------
if failed = 0
  let rise_ps = rise_sum/4*1e12
  let fall_ps = fall_sum/4*1e12
  let skew_ps = fall_ps - rise_ps
  let rise_spread_ps = (rise_max - rise_min)*1e12
  let fall_spread_ps = (fall_max - fall_min)*1e12
  let space_iq  = (tq - ti)/period
  let space_qib = (tib - tq)/period
  let space_ibqb = (tqb - tib)/period
  let space_qbi = (tnext - tqb)/period
  echo "rise_ps = $&rise_ps"
  echo "fall_ps = $&fall_ps"
  echo "skew_ps = $&skew_ps"
  echo "rise_spread_ps = $&rise_spread_ps"
  echo "fall_spread_ps = $&fall_spread_ps"
  echo "space_i_q = $&space_iq"
  echo "space_q_ib = $&space_qib"
  echo "space_ib_qb = $&space_ibqb"
  echo "space_qb_i = $&space_qbi"
else
  echo "tspc_skew: an edge was not found, figures withheld"
end
quit
.endc

.end
