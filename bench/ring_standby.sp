ring standby bench: supply current with enable low
* ======================================================================
* ring_standby.sp : ring supply current with enable low
* ======================================================================

.param vdd=0.70 wire_scale=1.0 cap_scale=1.0 res_scale=1.0

.include ../spice/ring_vco.sp
.include ../spice/output_buffer.sp

* ----------------------------------------------------------------------
* Supplies, control voltage and band code
* ----------------------------------------------------------------------
Vsupply  vdd    0  {vdd}
Vring    vring  0  {vdd}
Vtune    vctrl  0  0
Vband0   band0  0  0
Vband1   band1  0  0
Vband2   band2  0  0

* ----------------------------------------------------------------------
* Enable driver, held low
* ----------------------------------------------------------------------
Vstart   start   0  {vdd}
Nen_p    enable  start  vdd  vdd  pmos_rvt  nfin=2  l=20n  $ controller output stage
Nen_n    enable  start  0    0    nmos_rvt  nfin=2  l=20n  $ controller output stage

* ----------------------------------------------------------------------
* Oscillator and load
* ----------------------------------------------------------------------
xvco     vring  0  vctrl  band0  band1  band2  enable  out  ring_vco
xbuf     vdd    0  out    clkout clkdiv  output_buffer

Cclk       clkout   0  {20f*cap_scale}
Cw_vctrl   vctrl    0  {1f*wire_scale}
Cw_enable  enable   0  {1f*wire_scale}
Cw_out     out      0  {1f*wire_scale}
Cw_clkout  clkout   0  {1f*wire_scale}
Cw_clkdiv  clkdiv   0  {1f*wire_scale}

.control
set noaskquit
set num_threads=1

* ----------------------------------------------------------------------
* Operating points
* ----------------------------------------------------------------------
* The replica's tuned copy follows vctrl, so the current is read with
* the loop filter discharged and at the middle of the window. The
* operating point takes no .ic, so vrise is the divider's own value.
op
let standby_ua = -i(vring)*1e6
let divider_ua = @r.xvco.rrise_top[i]*1e6
let replica_ua = -@n.xvco.nrep_p[ids]*1e6
let vrise_mv   = v(xvco.vrise)*1e3
print standby_ua divider_ua replica_ua vrise_mv

alter vtune dc = 0.35
op
let standby_mid_ua = -i(vring)*1e6
let replica_mid_ua = -@n.xvco.nrep_p[ids]*1e6
print standby_mid_ua replica_mid_ua
quit
.endc

.end
