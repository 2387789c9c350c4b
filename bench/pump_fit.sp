Pump currents, output noise and PFD on-time at the lock point
* =====================================================================
* pump_fit.sp : pump fit at one code and control voltage
* =====================================================================

.include ../spice/bias_mirror.sp
.include ../spice/pfd.sp
.include ../spice/charge_pump.sp

.options method=trap gmin=1e-14 rshunt=1e10

.param vlock=0.35
.param icp0=0 icp1=1 icp2=1 icp3=0

* ---------------------------------------------------------------------
* Supply, reference current and codes
* ---------------------------------------------------------------------

Vsupply  vdd    0  {vdd}
Iref     vdd    iref  10u
Vhigh    high   0  {vdd}
Vlow     low    0  0
Vicp0    icp0   0  {vdd*icp0}
Vicp1    icp1   0  {vdd*icp1}
Vicp2    icp2   0  {vdd*icp2}
Vicp3    icp3   0  {vdd*icp3}
Vlock    lock   0  {vlock}  ac 1

Xbias    vdd  0  iref  high  high  low  nbias  pbias  vpreset  bias_mirror

* ---------------------------------------------------------------------
* Static pump, switches set by the run control
* ---------------------------------------------------------------------
* The output noise is read as a voltage across a noiseless 1 ohm
* transresistance, so no resistor adds its own noise. Vlock carries an
* AC value only because the noise analysis's operating point fails
* to converge here when its input source has none.

Vup      up_s   0  0
Vupb     upb_s  0  {vdd}
Vdn      dn_s   0  0
Vdnb     dnb_s  0  {vdd}
Xstatic  vdd  0  up_s  upb_s  dn_s  dnb_s  nbias  pbias  icp0  icp1  icp2  icp3
+        high  low  vpreset  static_out  charge_pump
Vsense   lock   static_out  0
Hnoise   noise_out  0  Vsense  1

* ---------------------------------------------------------------------
* PFD and pump in lock, ref and fb aligned
* ---------------------------------------------------------------------
* 250 MHz, 20 ps edges, 300 ohm source, one inverter of kit devices,
* as in bench/pump.sp. ref and fb rise together at about 2 ns and 6 ns,
* and the pulses after 6 ns give the on-time.

Vref_src  ref_src  0  pulse(0 {vdd} 0 20p 20p 1.98n 4n)
Vfb_src   fb_src   0  pulse(0 {vdd} 0 20p 20p 1.98n 4n)
Rref_src  ref_src  ref_in  300
Rfb_src   fb_src   fb_in   300
Nref_n    ref      ref_in  0    0    nmos_rvt  nfin=4  l=20n
Nref_p    ref      ref_in  vdd  vdd  pmos_rvt  nfin=4  l=20n
Nfb_n     fb       fb_in   0    0    nmos_rvt  nfin=4  l=20n
Nfb_p     fb       fb_in   vdd  vdd  pmos_rvt  nfin=4  l=20n

Xpfd      vdd  0  ref  fb  up  upb  dn  dnb  pfd
Xpump     vdd  0  up  upb  dn  dnb  nbias  pbias  icp0  icp1  icp2  icp3
+         high  low  vpreset  pump_out  charge_pump
Vpin      lock  pump_out  0

Cref_in   ref_in    0  {1f*wire_scale}
Cfb_in    fb_in     0  {1f*wire_scale}
Cref      ref       0  {1f*wire_scale}
Cfb       fb        0  {1f*wire_scale}
Cup       up        0  {1f*wire_scale}
Cupb      upb       0  {1f*wire_scale}
Cdn       dn        0  {1f*wire_scale}
Cdnb      dnb       0  {1f*wire_scale}
Cnbias    nbias     0  {1f*wire_scale}
Cpbias    pbias     0  {1f*wire_scale}
Cvpreset  vpreset   0  {1f*wire_scale}

.ic v(xpfd.up_x)=0 v(xpfd.up_xb)={vdd} v(xpfd.up_y)={vdd}
+   v(xpfd.up_on)=0 v(xpfd.up_t)={vdd} v(up)=0 v(upb)={vdd}
.ic v(xpfd.dn_x)=0 v(xpfd.dn_xb)={vdd} v(xpfd.dn_y)={vdd}
+   v(xpfd.dn_on)=0 v(xpfd.dn_t)={vdd} v(dn)=0 v(dnb)={vdd}
.ic v(xpfd.reset_b)={vdd} v(xpfd.delay1)=0 v(xpfd.delay2)={vdd}
+   v(xpfd.reset)=0

.control
set noaskquit
option numdgt=6

* ---------------------------------------------------------------------
* Up and dn currents
* ---------------------------------------------------------------------

op
let supply_now = v(vdd)
set supply = "$&supply_now"
echo "fit_vdd_v = $&supply_now"
let lock_now = v(lock)
echo "fit_vctrl_v = $&lock_now"

alter vup dc = $supply
alter vupb dc = 0
op
let up_current = -i(vsense)
echo "fit_i_up_a = $&up_current"

alter vup dc = 0
alter vupb dc = $supply
alter vdn dc = $supply
alter vdnb dc = 0
op
let dn_current = i(vsense)
echo "fit_i_dn_a = $&dn_current"

* ---------------------------------------------------------------------
* Output noise, up and dn both on
* ---------------------------------------------------------------------
* Every device's contribution is kept (one point a summary), so that
* the bias block's share can be told apart from the pump's own.

alter vup dc = $supply
alter vupb dc = 0
noise v(noise_out) vlock dec 10 1k 10g 1
setplot previous
wrdata pump_noise.txt onoise_spectrum
set filetype=ascii
write pump_noise_parts.raw

* ---------------------------------------------------------------------
* PFD in lock
* ---------------------------------------------------------------------

* The current through Vpin over the whole reference cycle from 4 to 8 ns
* (edges at 6 ns) gives the net charge that aligned edges leave on the
* filter: on-time mismatch, switch charge and leakage together.
tran 2p 8.5n 0 2p
wrdata pfd_wave.txt v(up) v(dn) i(vpin) v(upb) v(dnb)
.endc

.end
