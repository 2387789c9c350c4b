PFD, charge pump, bias mirror and loop filter bench
* =====================================================================
* pump.sp : pump currents, hold settling and static charge
* =====================================================================

.include ../spice/pfd.sp
.include ../spice/charge_pump.sp
.include ../spice/bias_mirror.sp
.include ../spice/loop_filter.sp

* The shunt lets the operating point converge at ff (-40 C), where
* many nodes are held only by leakage. It draws under 0.1 nA from any
* node.
.options method=trap gmin=1e-14 rshunt=1e10

* ---------------------------------------------------------------------
* Supplies, one a block so each power is read alone
* ---------------------------------------------------------------------

Vpfd       vdd_pfd    0  {vdd}
Vpump      vdd_pump   0  {vdd}
Vbias      vdd_bias   0  {vdd}
Vlevel     vdd_level  0  {vdd}
Vtest      vdd_test   0  {vdd}
Vhold      vdd_hold   0  {vdd}

* ---------------------------------------------------------------------
* Static codes
* ---------------------------------------------------------------------

Vhigh      high       0  {vdd}
Vlow       low        0  0

* ---------------------------------------------------------------------
* Clock drivers
* ---------------------------------------------------------------------
* 250 MHz, 20 ps edges, 300 ohm source, one inverter of kit devices.
* The fb source carries the phase offset (fb late for a positive
* value) in its delay.

.param phase_offset=0

Vref_src   ref_src    0  pulse(0 {vdd} 1n    20p 20p 1.98n 4n)
Vfb_src    fb_src     0  pulse(0 {vdd} {1n+phase_offset} 20p 20p 1.98n 4n)
Rref_src   ref_src    ref_in  300
Rfb_src    fb_src     fb_in   300
Cref_in    ref_in     0  {1f*wire_scale}
Cfb_in     fb_in      0  {1f*wire_scale}
Nref_n     ref        ref_in  0          0          nmos_rvt  nfin=4  l=20n
Nref_p     ref        ref_in  vdd_level  vdd_level  pmos_rvt  nfin=4  l=20n
Nfb_n      fb         fb_in   0          0          nmos_rvt  nfin=4  l=20n
Nfb_p      fb         fb_in   vdd_level  vdd_level  pmos_rvt  nfin=4  l=20n

* ---------------------------------------------------------------------
* Loop path, vctrl pinned for the charge measurement
* ---------------------------------------------------------------------

Iref       vdd_bias   iref  10u
Xbias      vdd_bias   0  iref  high  high  low  nbias  pbias  vpreset  bias_mirror
Xpfd       vdd_pfd    0  ref  fb  up  upb  dn  dnb  pfd
Xpump      vdd_pump   0  up  upb  dn  dnb  nbias  pbias  low  high  high  low
+          high  low  vpreset  vctrl  charge_pump
Xfilter    vdd_pump   0  vctrl  loop_filter
Vsense     vctrl      vctrl_pin  0
Vpin       vctrl_pin  0  {vdd/2}

Cref       ref        0  {1f*wire_scale}
Cfb        fb         0  {1f*wire_scale}
Cup        up         0  {1f*wire_scale}
Cupb       upb        0  {1f*wire_scale}
Cdn        dn         0  {1f*wire_scale}
Cdnb       dnb        0  {1f*wire_scale}
Cnbias     nbias      0  {1f*wire_scale}
Cpbias     pbias      0  {1f*wire_scale}
Cvpreset   vpreset    0  {1f*wire_scale}
Cvctrl     vctrl      0  {1f*wire_scale}

* ---------------------------------------------------------------------
* Static current pumps
* ---------------------------------------------------------------------
* One pump has up held on, the other dn. Both share vctrl_test, swept
* over the window, and their own code lines.

Vcode0     code0      0  0
Vcode1     code1      0  {vdd}
Vcode2     code2      0  {vdd}
Vcode3     code3      0  0
Xpump_up   vdd_test   0  high  low   low   high  nbias  pbias  code0  code1  code2  code3
+          high  low  vpreset  up_out  charge_pump
Xpump_dn   vdd_test   0  low   high  high  low   nbias  pbias  code0  code1  code2  code3
+          high  low  vpreset  dn_out  charge_pump
Vup_sense  vctrl_test up_out  0
Vdn_sense  vctrl_test dn_out  0
Vctrl_test vctrl_test 0  {vdd/2}

* ---------------------------------------------------------------------
* Hold pumps, one started from each rail
* ---------------------------------------------------------------------
* hold is high from the start, with preset code 3 and vctrl at a rail.
* The code then steps at 210 ns, to 2 for the pump started at vss and to
* 4 for the one started at vdd.

Vhold_on   hold_on    0  {vdd}
Vstep_fall preset_fall 0 pwl(0 {vdd} 210n {vdd} 210.02n 0)
Vstep_rise preset_rise 0 pwl(0 0 210n 0 210.02n {vdd})
Iref_a     vdd_bias   iref_a  10u
Iref_b     vdd_bias   iref_b  10u
Ciref      iref       0  {1f*wire_scale}
Ciref_a    iref_a     0  {1f*wire_scale}
Ciref_b    iref_b     0  {1f*wire_scale}
Xbias_a    vdd_bias   0  iref_a  preset_fall  high         low          nbias_a  pbias_a
+          vpreset_a  bias_mirror
Xbias_b    vdd_bias   0  iref_b  preset_fall  preset_fall  preset_rise  nbias_b  pbias_b
+          vpreset_b  bias_mirror
Xhold_a    vdd_hold   0  low  high  low  high  nbias_a  pbias_a  low  high  high  low
+          high  hold_on  vpreset_a  vctrl_a  charge_pump
Xhold_b    vdd_hold   0  low  high  low  high  nbias_b  pbias_b  low  high  high  low
+          high  hold_on  vpreset_b  vctrl_b  charge_pump
Xfilter_a  vdd_hold   0  vctrl_a  loop_filter
Xfilter_b  vdd_hold   0  vctrl_b  loop_filter
Cvctrl_a   vctrl_a    0  {1f*wire_scale}
Cvctrl_b   vctrl_b    0  {1f*wire_scale}
Cvpreset_a vpreset_a  0  {1f*wire_scale}
Cvpreset_b vpreset_b  0  {1f*wire_scale}
Cnbias_a   nbias_a    0  {1f*wire_scale}
Cnbias_b   nbias_b    0  {1f*wire_scale}
Cpbias_a   pbias_a    0  {1f*wire_scale}
Cpbias_b   pbias_b    0  {1f*wire_scale}

.ic v(vctrl_a)=0 v(xfilter_a.zero)=0 v(vctrl_b)={vdd} v(xfilter_b.zero)={vdd}

* PFD in its reset state for the operating point, which takes no .ic.
* Without it the operating point at tt ended in NaN on every node with
* some base fin counts (doc/notes/gain-spread.md).
.nodeset v(xpfd.up_x)=0 v(xpfd.up_xb)={vdd} v(xpfd.up_y)={vdd} v(xpfd.up_on)=0
+        v(xpfd.up_t)={vdd} v(up)=0 v(upb)={vdd}
.nodeset v(xpfd.dn_x)=0 v(xpfd.dn_xb)={vdd} v(xpfd.dn_y)={vdd} v(xpfd.dn_on)=0
+        v(xpfd.dn_t)={vdd} v(dn)=0 v(dnb)={vdd}
.nodeset v(xpfd.reset_b)={vdd} v(xpfd.delay1)=0 v(xpfd.delay2)={vdd} v(xpfd.reset)=0

.control
set noaskquit
option numdgt=6

* ---------------------------------------------------------------------
* Pump currents over the control window
* ---------------------------------------------------------------------

op
let supply_now = v(vdd_test)
let top_now = supply_now - 0.15
let step_now = (top_now - 0.15) / 40
set supply = "$&supply_now"
set top = "$&top_now"
set step = "$&step_now"
foreach code 0 1 6 15
  alter vcode0 dc = 0
  alter vcode1 dc = 0
  alter vcode2 dc = 0
  alter vcode3 dc = 0
  if $code = 1
    alter vcode0 dc = $supply
  end
  if $code = 6
    alter vcode1 dc = $supply
    alter vcode2 dc = $supply
  end
  if $code = 15
    alter vcode0 dc = $supply
    alter vcode1 dc = $supply
    alter vcode2 dc = $supply
    alter vcode3 dc = $supply
  end
  dc vctrl_test 0.15 $top $step
  let nominal = 5u / 3 * (3 * $code + 25)
  let up_current = -i(vup_sense)
  let dn_current = i(vdn_sense)
  let up_error = 100 * vecmax(abs(up_current - nominal)) / nominal
  let dn_error = 100 * vecmax(abs(dn_current - nominal)) / nominal
  let worst = up_error
  if dn_error > up_error
    let worst = dn_error
  end
  let mismatch = 100 * vecmax(abs(up_current - dn_current)) / nominal
  echo "code{$code}_error_pct = $&worst"
  echo "code{$code}_mismatch_pct = $&mismatch"
  if $code = 0
    let base_up = up_current
    let base_dn = dn_current
  end
  if $code = 1
    let up_step = 100 * vecmax((up_current - dc1.base_up) / dc1.base_up)
    let dn_step = 100 * vecmax((dn_current - dc1.base_dn) / dc1.base_dn)
    echo "step_up_max_pct = $&up_step"
    echo "step_dn_max_pct = $&dn_step"
  end
  if $code = 6
    let last = length(up_current) - 1
    let up_low = up_current[0] * 1e6
    let up_mid = up_current[20] * 1e6
    let up_top = up_current[last] * 1e6
    let dn_low = dn_current[0] * 1e6
    let dn_mid = dn_current[20] * 1e6
    let dn_top = dn_current[last] * 1e6
    echo "up_low_ua = $&up_low"
    echo "up_mid_ua = $&up_mid"
    echo "up_top_ua = $&up_top"
    echo "dn_low_ua = $&dn_low"
    echo "dn_mid_ua = $&dn_mid"
    echo "dn_top_ua = $&dn_top"
  end
end

* ---------------------------------------------------------------------
* Net charge per reference cycle, ref and fb aligned
* ---------------------------------------------------------------------

alter vtest dc = 0
tran 2p 14n 0 2p
let middle = $supply / 2
let window = (time ge 9n) * (time le 13n)
let charge_fc = 1e15 * integ(i(vsense) * window)
let net_fc = charge_fc[length(charge_fc) - 1]
let static_error_ps = net_fc / 70e-3
let pump_power_uw = -1e6 * $supply * (integ(i(vpump) * window))[length(time) - 1] / 4n
let pfd_power_uw = -1e6 * $supply * (integ(i(vpfd) * window))[length(time) - 1] / 4n
let bias_power_uw = -1e6 * $supply * (integ(i(vbias) * window))[length(time) - 1] / 4n / 3
let up_high = (v(up) gt middle) * window
let dn_high = (v(dn) gt middle) * window
let up_pulse_ps = 1e12 * (integ(up_high))[length(time) - 1]
let dn_pulse_ps = 1e12 * (integ(dn_high))[length(time) - 1]
echo "net_charge_fc = $&net_fc"
echo "static_error_ps = $&static_error_ps"
echo "up_pulse_ps = $&up_pulse_ps"
echo "dn_pulse_ps = $&dn_pulse_ps"
echo "pump_power_uw = $&pump_power_uw"
echo "pfd_power_uw = $&pfd_power_uw"
echo "bias_power_uw = $&bias_power_uw"

* ---------------------------------------------------------------------
* Hold settling
* ---------------------------------------------------------------------
* Settling time is the last time the error exceeds its limit, so a
* run that never settles reports the whole window. hold is high from
* the operating point and the code edges are sharp, because a hold edge
* or a slow code edge stalls the solver at node iref with a long step.

alter vpfd dc = 0
alter vpump dc = 0
alter @vref_src[pulse] = [ 0 0 1n 20p 20p 1.98n 4n ]
alter @vfb_src[pulse] = [ 0 0 1n 20p 20p 1.98n 4n ]
tran 0.5n 420n 0 500p
let error_a = abs(v(vctrl_a) - v(vpreset_a))
let error_b = abs(v(vctrl_b) - v(vpreset_b))
let rail = time lt 209n
let step = (time gt 210n)
let from_vss_ns = 1e9 * vecmax((error_a gt 2m) * rail * time)
let from_vdd_ns = 1e9 * vecmax((error_b gt 2m) * rail * time)
let step_down_ns = 1e9 * vecmax((error_a gt 1m) * step * (time - 210n))
let step_up_ns = 1e9 * vecmax((error_b gt 1m) * step * (time - 210n))
let hold_window = (time ge 160n) * (time le 209n)
let hold_power_uw = -1e6 * $supply * (integ(i(vhold) * hold_window))[length(time) - 1] / 49n / 2
echo "hold_from_vss_ns = $&from_vss_ns"
echo "hold_from_vdd_ns = $&from_vdd_ns"
echo "hold_step_down_ns = $&step_down_ns"
echo "hold_step_up_ns = $&step_up_ns"
echo "hold_power_uw = $&hold_power_uw"
.endc

.end
