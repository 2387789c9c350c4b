* loop_settle.sp : settling run, phase-domain oscillator and divider
* ======================================================================
* The bias, PFD, pump and filter are transistors.  The oscillator and
* divider are one phase-domain block, which emits only the divided
* edges.  Its frequency is a piecewise-linear table of the band's
* monotone curve from the oscillator sweep of the same corner; the loop
* bench writes that table in place of the default below.
* ======================================================================

.include ../spice/bias_mirror.sp
.include ../spice/pfd.sp
.include ../spice/charge_pump.sp
.include ../spice/loop_filter.sp
.include clock_driver.sp

.param vdd=0.70 res_scale=1.0 cap_scale=1.0 wire_scale=1.0
.param fref=250e6 n=28 tstop=4u
.param vstart=0.35 phase0=0
.param tstep=1 pstep=0 ceiling=6p
.param band0=0 band1=0 band2=0
.param icp0=0 icp1=1 icp2=1 icp3=0
.param preset0=1 preset1=1 preset2=0

* ----------------------------------------------------------------------
* Supply, reference current and codes
* ----------------------------------------------------------------------
Vsupply  vdd   0  {vdd}
Iref     vdd   iref  10u
Vicp0    icp0  0  {vdd*icp0}
Vicp1    icp1  0  {vdd*icp1}
Vicp2    icp2  0  {vdd*icp2}
Vicp3    icp3  0  {vdd*icp3}
Venable  enable  0  {vdd}
Vhold    hold    0  0
Vpre0    preset0 0  {vdd*preset0}
Vpre1    preset1 0  {vdd*preset1}
Vpre2    preset2 0  {vdd*preset2}

* ----------------------------------------------------------------------
* Clock driver
* ----------------------------------------------------------------------

Vdriver vdrv  0  {vdd}
* The reference is drawn like the fb edges, so that its phase can step
* by pstep cycles, over 20 ps at tstep, once the loop has settled.  Both
* start half a cycle before their first rising edge, because an edge at
* the very start is lost to the PFD and the pump would then run a whole
* cycle one way.  Both are held low over the first nanosecond, because
* the sine would otherwise start them at vdd/2 and switch the drivers in
* the first steps (doc/notes/settle-step-ceiling.md).  The hold covers
* an fb start less than a quarter cycle from the reference.
Bref    ref_src 0 V={vdd/2}*(1+tanh(60*sin(2*pi*({fref}*time-0.5+{pstep}*min(max((time-{tstep})/20p,0),1)))-120*max(1-time/1n,0)))
Rref    ref_src ref_in 500
xrefdrv vdrv 0 ref_in refd clock_driver

* ----------------------------------------------------------------------
* Phase-domain oscillator and divider
* ----------------------------------------------------------------------
* v(phase) is the divided phase in cycles, less that of an ideal clock
* at fref, so it stays small and keeps its precision over the run.
Cphase  phase 0 1n
Bphase  0 phase I={1e-9/n}*pwl(v(vctrl), 0,4e9, 0.7,8e9)-{1e-9*fref}
Bedges  fb_src 0 V={vdd/2}*(1+tanh(60*sin(2*pi*(v(phase)+{fref}*time-0.5))-120*max(1-time/1n,0)))
Rfb     fb_src fb_in 500
xfbdrv  vdrv 0 fb_in fbd clock_driver
Cw_vco  vctrl 0 {0.5f*wire_scale}

* ----------------------------------------------------------------------
* Transistor blocks
* ----------------------------------------------------------------------
xbias  vdd 0 iref preset0 preset1 preset2 nbias pbias vpreset  bias_mirror
xpfd   vdd 0 refd fbd up upb dn dnb  pfd
xpump  vdd 0 up upb dn dnb nbias pbias icp0 icp1 icp2 icp3 enable hold
+      vpreset vctrl  charge_pump
xlf    vdd 0 vctrl  loop_filter

Cw_refd    refd    0 {1f*wire_scale}
Cw_fbd     fbd     0 {1f*wire_scale}
Cw_ref_in  ref_in  0 {1f*wire_scale}
Cw_fb_in   fb_in   0 {1f*wire_scale}
Cw_up      up      0 {1f*wire_scale}
Cw_upb     upb     0 {1f*wire_scale}
Cw_dn      dn      0 {1f*wire_scale}
Cw_dnb     dnb     0 {1f*wire_scale}
Cw_nbias   nbias   0 {1f*wire_scale}
Cw_pbias   pbias   0 {1f*wire_scale}
Cw_vpreset vpreset 0 {1f*wire_scale}
Cw_vctrl   vctrl   0 {1f*wire_scale}

.ic v(vctrl)={vstart} v(xlf.zero)={vstart} v(phase)={phase0}

* PFD idle.  Both inputs are held low at the start, which releases
* both input latches high (doc/notes/pfd-reset-delay.md).
.ic v(xpfd.up_x)={vdd} v(xpfd.up_xb)=0 v(xpfd.up_y)={vdd}
+   v(xpfd.up_on)=0 v(xpfd.up_t)={vdd} v(up)=0 v(upb)={vdd}
.ic v(xpfd.dn_x)={vdd} v(xpfd.dn_xb)=0 v(xpfd.dn_y)={vdd}
+   v(xpfd.dn_on)=0 v(xpfd.dn_t)={vdd} v(dn)=0 v(dnb)={vdd}
.ic v(xpfd.reset_b)={vdd} v(xpfd.delay1)=0 v(xpfd.delay2)={vdd}
+   v(xpfd.reset)=0
* The step ceiling comes from the run control, 6 ps, or 5 ps on the fast
* models.  Once a step fails to converge, ngspice cuts it down to nothing
* and aborts, and one picosecond more fails a PFD reset on the fast
* models (doc/notes/settle-step-ceiling.md).
.options rshunt=1e10
* KLU takes the same time points as Sparse and moves no edge by more
* than 0.0001 ps, in 4% less processor time on the tt run
* (doc/notes/settle-step-ceiling.md, section 7).
.options klu
.tran 2p {tstop} 0 {ceiling}

.control
run
wrdata settle_wave.txt v(refd) v(fbd) v(vctrl)
.endc

.end
