* loop_lock.sp : transistor loop run started in lock
* ======================================================================
* Every block is transistors.  The run starts with the control voltage
* at the lock point of the calibrated band and every state node set:
* the divider from the divider bench's start state, and the ring from
* its parked state (ring0 and ring1 high, ring2 low), which is not a
* state of the running ring, so it starts at once.  The pump and bias
* start from their operating point with enable high.
* The run control places the reference edges against the first fb edge
* of a run with the reference held (pass 1), early or late (pass 2).
* ======================================================================

.include ../spice/bias_mirror.sp
.include ../spice/pfd.sp
.include ../spice/charge_pump.sp
.include ../spice/loop_filter.sp
.include ../spice/ring_vco.sp
.include ../spice/output_buffer.sp
.include ../spice/tspc_div2.sp
.include ../spice/quadrature_div2.sp
.include ../spice/phase_mux.sp
.include ../spice/modulus_control.sp
.include ../spice/s_counter.sp
.include ../spice/p_counter.sp
.include ../spice/prescaler.sp
.include ../spice/divider.sp
.include ../spice/synth_core.sp
.include clock_driver.sp

.param vdd=0.70 res_scale=1.0 cap_scale=1.0 wire_scale=1.0
.param fref=250e6 tstop=52n tref=100n vlock=0.35
.param band0=1 band1=1 band2=1
.param icp0=0 icp1=1 icp2=1 icp3=0
.param p0=1 p1=1 p2=1 s0=0 s1=0
.param preset0=1 preset1=1 preset2=0

* ----------------------------------------------------------------------
* Supplies, reference current and codes
* ----------------------------------------------------------------------
* One source for each supply pin of the core, for the power of each
* block.  The bias reference is drawn from the pump's supply, as the
* bias mirror is part of that group.
Vring     vdd_ring     0  {vdd}
Vbuffer   vdd_buffer   0  {vdd}
Vdivider  vdd_divider  0  {vdd}
Vpump     vdd_pump     0  {vdd}
Iref      vdd_pump     iref  10u
Vband0   band0 0  {vdd*band0}
Vband1   band1 0  {vdd*band1}
Vband2   band2 0  {vdd*band2}
Vicp0    icp0  0  {vdd*icp0}
Vicp1    icp1  0  {vdd*icp1}
Vicp2    icp2  0  {vdd*icp2}
Vicp3    icp3  0  {vdd*icp3}
Vp0      p0    0  {vdd*p0}
Vp1      p1    0  {vdd*p1}
Vp2      p2    0  {vdd*p2}
Vs0      s0    0  {vdd*s0}
Vs1      s1    0  {vdd*s1}
Venable  enable  0  {vdd}
Vhold    hold    0  0
* The preset stays at the mid tap (code 3), as after the controller's
* HOLD, since hold is low and vpreset does not reach vctrl.  At code 0
* the run at tt with doubled wire loads stopped on a time step too small
* at the preset's source (doc/notes/preset-code-solver.md).
Vpre0    preset0 0  {vdd*preset0}
Vpre1    preset1 0  {vdd*preset1}
Vpre2    preset2 0  {vdd*preset2}

* ----------------------------------------------------------------------
* Reference, and a copy of its driver that times the driver alone
* ----------------------------------------------------------------------
Vdriver  vdrv    0  {vdd}
Vref     ref_src 0  PULSE(0 {vdd} {tref} 20p 20p {0.5/fref-20p} {1/fref})
Rref     ref_src ref_in 500
xrefdrv  vdrv 0 ref_in refd  clock_driver
Vprobe   probe_src 0 PULSE(0 {vdd} 1n 20p 20p 1n 4n)
Rprobe   probe_src probe_in 500
xprobe   vdrv 0 probe_in probed  clock_driver
Cw_ref_in   ref_in   0 {1f*wire_scale}
Cw_refd     refd     0 {1f*wire_scale}
Cw_probe_in probe_in 0 {1f*wire_scale}
Cw_probed   probed   0 {1f*wire_scale}

* ----------------------------------------------------------------------
* Synthesizer and sampler load
* ----------------------------------------------------------------------
xcore  vdd_pump vdd_ring vdd_buffer vdd_divider 0 iref refd
+      band0 band1 band2 icp0 icp1 icp2 icp3 p0 p1 p2 s0 s1 preset0 preset1 preset2
+      enable hold vctrl clkout fb  synth_core
Csampler clkout 0 20f

.ic v(vctrl)={vlock} v(xcore.xlf.zero)={vlock}
.ic v(xcore.xvco.ring0)={vdd} v(xcore.xvco.ring1)={vdd} v(xcore.xvco.ring2)=0
* Each bank capacitor that the band switches off starts uncharged, its
* plate at its ring node, as in the oscillator benches, which start every
* node from zero: in a running ring an off switch clamps its plate's low
* swing at about ground, so the plate follows its node with almost no
* charge. A plate started at zero under a node at vdd swings 0.3 V below
* ground, the off switch conducts, and the ring settled over more than 30
* periods at ss in band 7 (doc/notes/loop-correction.md, attempt 4).
* Band k switches on capacitors k to 6, whose plates start at ground, as
* do all those of ring2, which starts at ground.
.param bandcode={band0+2*band1+4*band2}
.ic v(xcore.xvco.plate1_0)={vdd*min(max(bandcode-0,0),1)} v(xcore.xvco.plate1_1)={vdd*min(max(bandcode-1,0),1)} v(xcore.xvco.plate1_2)={vdd*min(max(bandcode-2,0),1)} v(xcore.xvco.plate1_3)={vdd*min(max(bandcode-3,0),1)}
+   v(xcore.xvco.plate1_4)={vdd*min(max(bandcode-4,0),1)} v(xcore.xvco.plate1_5)={vdd*min(max(bandcode-5,0),1)} v(xcore.xvco.plate1_6)={vdd*min(max(bandcode-6,0),1)}
.ic v(xcore.xvco.plate2_0)={vdd*min(max(bandcode-0,0),1)} v(xcore.xvco.plate2_1)={vdd*min(max(bandcode-1,0),1)} v(xcore.xvco.plate2_2)={vdd*min(max(bandcode-2,0),1)} v(xcore.xvco.plate2_3)={vdd*min(max(bandcode-3,0),1)}
+   v(xcore.xvco.plate2_4)={vdd*min(max(bandcode-4,0),1)} v(xcore.xvco.plate2_5)={vdd*min(max(bandcode-5,0),1)} v(xcore.xvco.plate2_6)={vdd*min(max(bandcode-6,0),1)}
.ic v(xcore.xvco.plate3_0)=0 v(xcore.xvco.plate3_1)=0 v(xcore.xvco.plate3_2)=0 v(xcore.xvco.plate3_3)=0
+   v(xcore.xvco.plate3_4)=0 v(xcore.xvco.plate3_5)=0 v(xcore.xvco.plate3_6)=0

* PFD idle, each input latch in the state that its input holds.  The
* reference starts low, which releases up_x high, and fb starts high in
* the divider start state, which keeps dn_x low.  A latch started
* against its input flips in the first steps, while the ring and the
* divider start (doc/notes/pfd-reset-delay.md).
.ic v(xcore.xpfd.up_x)={vdd} v(xcore.xpfd.up_xb)=0 v(xcore.xpfd.up_y)={vdd}
+   v(xcore.xpfd.up_on)=0 v(xcore.xpfd.up_t)={vdd} v(xcore.up)=0 v(xcore.upb)={vdd}
.ic v(xcore.xpfd.dn_x)=0 v(xcore.xpfd.dn_xb)={vdd} v(xcore.xpfd.dn_y)={vdd}
+   v(xcore.xpfd.dn_on)=0 v(xcore.xpfd.dn_t)={vdd} v(xcore.dn)=0 v(xcore.dnb)={vdd}
.ic v(xcore.xpfd.reset_b)={vdd} v(xcore.xpfd.delay1)=0 v(xcore.xpfd.delay2)={vdd}
+   v(xcore.xpfd.reset)=0
.options rshunt=1e10
* The whole synthesizer takes 10 to 36% less processor time with KLU
* than with the default Sparse solver, the most over the ring's start,
* with the same figures.
* KLU breaks .noise, which this deck does not run
* (doc/notes/ci-processor-time.md, attempt 8).
.options klu
* Only the written vectors are kept: with every node saved, a 1.2 us run
* (make loop-full) held about 8 GB, and one was ended for memory
* (doc/loop_full.rst).
.save v(refd) v(fb) v(xcore.clkdiv) v(vctrl) v(xcore.xlf.zero) v(clkout) v(probe_src) v(probed)
.save i(vring) i(vbuffer) i(vdivider) i(vpump)
.tran 1p {tstop} 0 2p

.control
run
let supply = i(vring) + i(vbuffer) + i(vdivider) + i(vpump)
wrdata lock_wave.txt v(refd) v(fb) v(xcore.clkdiv) v(vctrl) v(xcore.xlf.zero) supply
wrdata probe_wave.txt v(fb) v(probe_src) v(probed)
* The supplies in the order that measure/loopcheck.py reads them
wrdata supply_wave.txt i(vring) i(vbuffer) i(vdivider) i(vpump)
wrdata clock_wave.txt v(clkout)
.endc

.end
