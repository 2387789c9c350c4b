PFD, charge pump and bias mirror, net charge of one edge pair
* =====================================================================
* pump_mc.sp : static phase error of one mismatch sample
* =====================================================================

.include ../spice/pfd.sp
.include ../spice/charge_pump.sp
.include ../spice/bias_mirror.sp

* The shunt lets the operating point converge at ff (-40 C), as in the
* pump bench.
.options method=trap gmin=1e-14 rshunt=1e10

Vsupply    vdd        0  {vdd}
Vhigh      high       0  {vdd}
Vlow       low        0  0

* ---------------------------------------------------------------------
* Clock drivers
* ---------------------------------------------------------------------
* 20 ps edges, 300 ohm source and one inverter of kit devices, as in
* the pump bench. The inverter turns each falling source edge into a
* rising PFD edge. ref and fb rise together at edge_time (fb late by
* phase_offset), fb falls at rearm_time and rises alone at lone_time,
* which leaves dn on to the end of the run.

.param phase_offset=0
.param edge_time=60p rearm_time=350p lone_time=420p stop_time=0.8n

Vref_src   ref_src    0  pwl(0 {vdd} {edge_time} {vdd} {edge_time+20p} 0)
Vfb_src    fb_src     0  pwl(0 {vdd} {edge_time+phase_offset} {vdd} {edge_time+phase_offset+20p} 0
+                            {rearm_time} 0 {rearm_time+20p} {vdd} {lone_time} {vdd} {lone_time+20p} 0)
Rref_src   ref_src    ref_in  300
Rfb_src    fb_src     fb_in   300
Cref_in    ref_in     0  {1f*wire_scale}
Cfb_in     fb_in      0  {1f*wire_scale}
Nref_n     ref        ref_in  0    0    nmos_rvt  nfin=4  l=20n $ as the pump bench
Nref_p     ref        ref_in  vdd  vdd  pmos_rvt  nfin=4  l=20n $ as the pump bench
Nfb_n      fb         fb_in   0    0    nmos_rvt  nfin=4  l=20n $ as the pump bench
Nfb_p      fb         fb_in   vdd  vdd  pmos_rvt  nfin=4  l=20n $ as the pump bench

* ---------------------------------------------------------------------
* PFD, pump at code 0 and bias, vctrl held at mid-window
* ---------------------------------------------------------------------
* Code 0 gives the lowest current (41.7 uA), where a given charge error
* reads as the largest phase error.

Iref       vdd        iref  10u
Xbias      vdd        0  iref  high  high  low  nbias  pbias  vpreset  bias_mirror
Xpfd       vdd        0  ref  fb  up  upb  dn  dnb  pfd
Xpump      vdd        0  up  upb  dn  dnb  nbias  pbias  low  low  low  low
+          high  low  vpreset  vctrl  charge_pump
Vsense     vctrl      vctrl_pin  0
Vpin       vctrl_pin  0  {vdd/2}

Cref       ref        0  {1f*wire_scale}
Cfb        fb         0  {1f*wire_scale}
Cup        up         0  {1f*wire_scale}
Cupb       upb        0  {1f*wire_scale}
Cdn        dn         0  {1f*wire_scale}
Cdnb       dnb        0  {1f*wire_scale}
Ciref      iref       0  {1f*wire_scale}
Cnbias     nbias      0  {1f*wire_scale}
Cpbias     pbias      0  {1f*wire_scale}
Cvpreset   vpreset    0  {1f*wire_scale}
Cvctrl     vctrl      0  {1f*wire_scale}

* PFD held in its reset state for the operating point. A .nodeset was
* not enough here: the operating point settled with up, dn and both
* latches near mid-rail, and the PFD fell into reset only after the run
* had started.
.ic v(xpfd.up_x)=0 v(xpfd.up_xb)={vdd} v(xpfd.up_y)={vdd} v(xpfd.up_on)=0
+   v(xpfd.up_t)={vdd} v(up)=0 v(upb)={vdd}
.ic v(xpfd.dn_x)=0 v(xpfd.dn_xb)={vdd} v(xpfd.dn_y)={vdd} v(xpfd.dn_on)=0
+   v(xpfd.dn_t)={vdd} v(dn)=0 v(dnb)={vdd}
.ic v(xpfd.reset_b)={vdd} v(xpfd.delay1)=0 v(xpfd.delay2)={vdd} v(xpfd.reset)=0

.tran 2p {stop_time} 0 2p
.csparam edge_time={edge_time}
.csparam rearm_time={rearm_time}
.csparam lone_time={lone_time}
.csparam stop_time={stop_time}

* ---------------------------------------------------------------------
* Run and windows for measure.pump_mc
* ---------------------------------------------------------------------
* The edge pair's charge is summed from just before its edges to the
* rearm edge, and the dn current is read over the last 150 ps.

.control
set noaskquit
run
wrdata pump_mc_wave.txt i(vsense)
let charge_from = edge_time - 50p
let dn_from = stop_time - 150p
echo "window charge from=$&charge_from to=$&rearm_time"
echo "window dn from=$&dn_from to=$&stop_time"
.endc

.end
