Hold follower preset steps from a cold start
* =====================================================================
* hold_steps.sp : preset walk with hold on, loop filter attached
* =====================================================================

.include ../spice/bias_mirror.sp
.include ../spice/charge_pump.sp
.include ../spice/loop_filter.sp

.options method=trap gmin=1e-14 rshunt=1e10

.param twait=256n tedge=20p

* ---------------------------------------------------------------------
* Supply, reference current and static pump inputs
* ---------------------------------------------------------------------

Vsupply  vdd     0  {vdd}
Iref     vdd     iref  10u
Vhigh    high    0  {vdd}
Vlow     low     0  0

* ---------------------------------------------------------------------
* Hold and preset sequence
* ---------------------------------------------------------------------
* The run starts at the end of the bias period, with the bias settled,
* hold high, preset code 3 and the filter discharged. The code then
* walks 4, 5, 6, 7, jumps back to 3 and walks 2, 1, 0, one step every
* twait.
* hold is high from the operating point, and the code edges are kept at
* 20 ps, because a hold edge, or a code edge of 0.2 ns or more, stalls
* the solver at node iref with the 0.5 ns step that keeps the run short.

Vhold    hold     0  {vdd}
Vpre0    preset0  0  pwl(0 {vdd}
+                        {1*twait} {vdd} {1*twait+tedge} 0
+                        {2*twait} 0     {2*twait+tedge} {vdd}
+                        {3*twait} {vdd} {3*twait+tedge} 0
+                        {4*twait} 0     {4*twait+tedge} {vdd}
+                        {6*twait} {vdd} {6*twait+tedge} 0
+                        {7*twait} 0     {7*twait+tedge} {vdd}
+                        {8*twait} {vdd} {8*twait+tedge} 0)
Vpre1    preset1  0  pwl(0 {vdd}
+                        {1*twait} {vdd} {1*twait+tedge} 0
+                        {3*twait} 0     {3*twait+tedge} {vdd}
+                        {7*twait} {vdd} {7*twait+tedge} 0)
Vpre2    preset2  0  pwl(0 0
+                        {1*twait} 0     {1*twait+tedge} {vdd}
+                        {5*twait} {vdd} {5*twait+tedge} 0)

* ---------------------------------------------------------------------
* Bias, pump and filter
* ---------------------------------------------------------------------

Xbias    vdd  0  iref  preset0  preset1  preset2  nbias  pbias  vpreset  bias_mirror
Xpump    vdd  0  low  high  low  high  nbias  pbias  low  low  low  low
+        high  hold  vpreset  vctrl  charge_pump
Xfilter  vdd  0  vctrl  loop_filter

Ciref     iref     0  {1f*wire_scale}
Cnbias    nbias    0  {1f*wire_scale}
Cpbias    pbias    0  {1f*wire_scale}
Cvpreset  vpreset  0  {1f*wire_scale}
Cvctrl    vctrl    0  {1f*wire_scale}

.ic v(vctrl)=0 v(xfilter.zero)=0

.tran 0.5n {9*twait} 0 500p

.control
run
linearize v(vctrl) v(vpreset) v(preset0) v(preset1) v(preset2) v(hold)
wrdata hold_wave.txt v(vctrl) v(vpreset) v(preset0) v(preset1) v(preset2) v(hold)
.endc

.end
