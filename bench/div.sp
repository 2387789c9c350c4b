divider testbench, moduli 16 to 28 in one transient
* ======================================================================
* div.sp : divider counts every modulus at 7.7 GHz
* ======================================================================

.param vdd=0.70 wire_scale=1.0 res_scale=1.0 cap_scale=1.0
.param fin=7.7e9
* time of the first pout rising edge after the start state
.param first_load={1.8/fin}
* The last fb edge comes up to 160 ps after its load edge at 378 cycles
* (ss, doubled wire loads), so the run ends two cycles after that load edge.
.param tstop={first_load + 380/fin}

.include ../spice/tspc_div2.sp
.include ../spice/quadrature_div2.sp
.include ../spice/phase_mux.sp
.include ../spice/modulus_control.sp
.include ../spice/prescaler.sp
.include ../spice/s_counter.sp
.include ../spice/p_counter.sp
.include ../spice/divider.sp

Vsupply  vdd  0  {vdd}
* own supply, so that the divider's power is read alone
Vdivider  vdd_divider  0  {vdd}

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
* Code schedule
* ----------------------------------------------------------------------
* Each modulus holds for one fb period, except N = 19, which holds for
* five. Its successor's code steps six input cycles into the last, so
* that period spans the change and must count the old N, and the code is
* taken at the load edge that ends it. fb starts high and first rises at
* the second load edge, so N = 16 runs one count ahead of its fb period.
* The sources carry inverted levels because an inverter buffers each
* code pin.
* N = 19 (P = 4, S = 3) puts its third advance in the load period, next
* to the load edge, and moves the pointer three phases a period. Its
* first period starts at qb after N = 18, and the other four start at
* ib, q, i and qb, each after a whole count of 19.
.param change1  = {first_load + 22/fin}
.param change2  = {first_load + 38/fin}
.param change3  = {first_load + 55/fin}
.param change4  = {first_load + 149/fin}
.param change5  = {first_load + 168/fin}
.param change6  = {first_load + 188/fin}
.param change7  = {first_load + 209/fin}
.param change8  = {first_load + 231/fin}
.param change9  = {first_load + 254/fin}
.param change10 = {first_load + 278/fin}
.param change11 = {first_load + 303/fin}
.param change12 = {first_load + 329/fin}

Vp0_source  p0_source  0  pwl(
+ 0 {vdd}  {change4} {vdd} {change4+20p} 0  {change8} 0 {change8+20p} {vdd}
+ {change12} {vdd} {change12+20p} 0
+ )
Vp1_source  p1_source  0  pwl(
+ 0 {vdd}  {change8} {vdd} {change8+20p} 0
+ )
Vs0_source  s0_source  0  pwl(
+ 0 {vdd}  {change1} {vdd} {change1+20p} 0  {change2} 0 {change2+20p} {vdd}
+ {change3} {vdd} {change3+20p} 0  {change4} 0 {change4+20p} {vdd}  {change5} {vdd} {change5+20p} 0
+ {change6} 0 {change6+20p} {vdd}  {change7} {vdd} {change7+20p} 0  {change8} 0 {change8+20p} {vdd}
+ {change9} {vdd} {change9+20p} 0  {change10} 0 {change10+20p} {vdd}  {change11} {vdd} {change11+20p} 0
+ {change12} 0 {change12+20p} {vdd}
+ )
Vs1_source  s1_source  0  pwl(
+ 0 {vdd}  {change2} {vdd} {change2+20p} 0  {change4} 0 {change4+20p} {vdd}
+ {change6} {vdd} {change6+20p} 0  {change8} 0 {change8+20p} {vdd}  {change10} {vdd} {change10+20p} 0
+ {change12} 0 {change12+20p} {vdd}
+ )
* p2 is 1 for every P from 4 to 7
Vp2_source  p2_source  0  0

Np0_p  p0  p0_source  vdd  vdd  pmos_rvt  nfin=1  l=20n $ static code
Np0_n  p0  p0_source  0    0    nmos_rvt  nfin=1  l=20n $ static code
Np1_p  p1  p1_source  vdd  vdd  pmos_rvt  nfin=1  l=20n $ static code
Np1_n  p1  p1_source  0    0    nmos_rvt  nfin=1  l=20n $ static code
Np2_p  p2  p2_source  vdd  vdd  pmos_rvt  nfin=1  l=20n $ static code
Np2_n  p2  p2_source  0    0    nmos_rvt  nfin=1  l=20n $ static code
Ns0_p  s0  s0_source  vdd  vdd  pmos_rvt  nfin=1  l=20n $ static code
Ns0_n  s0  s0_source  0    0    nmos_rvt  nfin=1  l=20n $ static code
Ns1_p  s1  s1_source  vdd  vdd  pmos_rvt  nfin=1  l=20n $ static code
Ns1_n  s1  s1_source  0    0    nmos_rvt  nfin=1  l=20n $ static code
Cw_p0  p0  0  {1f*wire_scale}
Cw_p1  p1  0  {1f*wire_scale}
Cw_p2  p2  0  {1f*wire_scale}
Cw_s0  s0  0  {1f*wire_scale}
Cw_s1  s1  0  {1f*wire_scale}

* ----------------------------------------------------------------------
* Divider and fb load
* ----------------------------------------------------------------------
xdiv  vdd_divider  0  clkin  p0  p1  p2  s0  s1  fb  divider
Nfb_p  fb_load  fb  vdd  vdd  pmos_rvt  nfin=2  l=20n $ PFD input and monitor clock
Nfb_n  fb_load  fb  0    0    nmos_rvt  nfin=2  l=20n $ PFD input and monitor clock
Cw_fb_load  fb_load  0  {1f*wire_scale}

* ----------------------------------------------------------------------
* Start state
* ----------------------------------------------------------------------
* Every flip-flop is set so that no run starts at a metastable point. The
* counters sit in a load period with P = 4 and S = 0 on the codes, so the
* first pout rising edge is the first load edge. The prescaler values come
* from a free-running tt transient at the start of an input cycle, with pout
* low and the pointer at i. The pointer's true-sense stages (x2, y2, z0n,
* x3, y3, z1n) are set to match.
.ic v(xdiv.xp_counter.count0_master)={vdd}  v(xdiv.xp_counter.count0_master_b)=0  v(xdiv.xp_counter.count0_master_fb)={vdd}  v(xdiv.xp_counter.count0_slave)={vdd}  v(xdiv.xp_counter.count0_slave_fb)={vdd}
.ic v(xdiv.xp_counter.count1_master)={vdd}  v(xdiv.xp_counter.count1_master_b)=0  v(xdiv.xp_counter.count1_master_fb)={vdd}  v(xdiv.xp_counter.count1_slave)=0  v(xdiv.xp_counter.count1_slave_fb)=0
.ic v(xdiv.xp_counter.count2_master)=0  v(xdiv.xp_counter.count2_master_b)={vdd}  v(xdiv.xp_counter.count2_master_fb)=0  v(xdiv.xp_counter.count2_slave)=0  v(xdiv.xp_counter.count2_slave_fb)=0
.ic v(xdiv.xp_counter.reload_master)={vdd}  v(xdiv.xp_counter.reload_master_b)=0  v(xdiv.xp_counter.reload_master_fb)={vdd}  v(xdiv.xp_counter.reload_slave)={vdd}  v(xdiv.xp_counter.reload_slave_fb)={vdd}
.ic v(xdiv.xp_counter.retime_master)=0  v(xdiv.xp_counter.retime_master_b)={vdd}  v(xdiv.xp_counter.retime_master_fb)=0  v(xdiv.xp_counter.retime_slave)={vdd}  v(xdiv.xp_counter.retime_slave_fb)={vdd}
.ic v(xdiv.xs_counter.stage0_master)={vdd}  v(xdiv.xs_counter.stage0_master_b)=0  v(xdiv.xs_counter.stage0_master_fb)={vdd}  v(xdiv.xs_counter.stage0_slave)=0  v(xdiv.xs_counter.stage0_slave_fb)=0
.ic v(xdiv.xs_counter.stage1_master)={vdd}  v(xdiv.xs_counter.stage1_master_b)=0  v(xdiv.xs_counter.stage1_master_fb)={vdd}  v(xdiv.xs_counter.stage1_slave)=0  v(xdiv.xs_counter.stage1_slave_fb)=0
.ic v(xdiv.xs_counter.stage2_master)={vdd}  v(xdiv.xs_counter.stage2_master_b)=0  v(xdiv.xs_counter.stage2_master_fb)={vdd}  v(xdiv.xs_counter.stage2_slave)=0  v(xdiv.xs_counter.stage2_slave_fb)=0
.ic v(xdiv.xpre.advance)=0  v(xdiv.xpre.half)=0  v(xdiv.xpre.i)=0  v(xdiv.xpre.ib)={vdd}
+   v(xdiv.xpre.q)={vdd}  v(xdiv.xpre.qb)=0  v(xdiv.xpre.sel0)=0  v(xdiv.xpre.sel1)=0
.ic v(xdiv.xpre.xdiv.fb)={vdd}  v(xdiv.xpre.xdiv.n1)={0.29*vdd}  v(xdiv.xpre.xdiv.n2)=0  v(xdiv.xpre.xdiv.n3)=0
+   v(xdiv.xpre.xdiv.x)=0  v(xdiv.xpre.xdiv.y)={vdd}
.ic v(xdiv.xpre.xquad.m)=0  v(xdiv.xpre.xquad.mb)={vdd}  v(xdiv.xpre.xquad.mbx)=0  v(xdiv.xpre.xquad.mh)={vdd}
+   v(xdiv.xpre.xquad.mx)={vdd}  v(xdiv.xpre.xquad.s)={vdd}  v(xdiv.xpre.xquad.sb)=0  v(xdiv.xpre.xquad.st)={0.76*vdd}
.ic v(xdiv.xpre.xmux.d0)=0  v(xdiv.xpre.xmux.d0b)={vdd}  v(xdiv.xpre.xmux.d1)=0  v(xdiv.xpre.xmux.d1b)={vdd}
+   v(xdiv.xpre.xmux.e0)={vdd}  v(xdiv.xpre.xmux.e1)={vdd}  v(xdiv.xpre.xmux.na1)={0.74*vdd}  v(xdiv.xpre.xmux.na3)=0
+   v(xdiv.xpre.xmux.nb1)=0  v(xdiv.xpre.xmux.nb3)=0  v(xdiv.xpre.xmux.nc1)=0  v(xdiv.xpre.xmux.nia)=0
+   v(xdiv.xpre.xmux.nja)=0  v(xdiv.xpre.xmux.nka)=0  v(xdiv.xpre.xmux.nqa)=0  v(xdiv.xpre.xmux.ora)={vdd}
+   v(xdiv.xpre.xmux.orb)={vdd}  v(xdiv.xpre.xmux.orbf)={vdd}  v(xdiv.xpre.xmux.orx)=0  v(xdiv.xpre.xmux.pa1)={vdd}
+   v(xdiv.xpre.xmux.pb1)={vdd}  v(xdiv.xpre.xmux.pia)={vdd}  v(xdiv.xpre.xmux.pic)={vdd}  v(xdiv.xpre.xmux.pja)={vdd}
+   v(xdiv.xpre.xmux.pjc)={vdd}  v(xdiv.xpre.xmux.pka)=0  v(xdiv.xpre.xmux.pkc)=0  v(xdiv.xpre.xmux.pqa)={vdd}
+   v(xdiv.xpre.xmux.pqc)={vdd}  v(xdiv.xpre.xmux.seli)={vdd}  v(xdiv.xpre.xmux.selib)=0  v(xdiv.xpre.xmux.selq)=0
+   v(xdiv.xpre.xmux.selqb)=0  v(xdiv.xpre.xmux.x0)=0  v(xdiv.xpre.xmux.x0a)=0  v(xdiv.xpre.xmux.x1)={vdd}
+   v(xdiv.xpre.xmux.x1a)={vdd}  v(xdiv.xpre.xmux.y0)={vdd}  v(xdiv.xpre.xmux.y0a)=0  v(xdiv.xpre.xmux.y1)={vdd}
+   v(xdiv.xpre.xmux.y1a)={vdd}  v(xdiv.xpre.xmux.z0)={vdd}  v(xdiv.xpre.xmux.z0a)=0  v(xdiv.xpre.xmux.z1)={vdd}
+   v(xdiv.xpre.xmux.z1a)=0  v(xdiv.xpre.xmux.pa2)={vdd}  v(xdiv.xpre.xmux.pb2)={vdd}  v(xdiv.xpre.xmux.nc2)=0
+   v(xdiv.xpre.xmux.x2)={vdd}  v(xdiv.xpre.xmux.x2a)={vdd}  v(xdiv.xpre.xmux.y2)={vdd}  v(xdiv.xpre.xmux.y2a)=0
+   v(xdiv.xpre.xmux.z0n)=0  v(xdiv.xpre.xmux.z2a)=0  v(xdiv.xpre.xmux.x3)=0  v(xdiv.xpre.xmux.x3a)=0
+   v(xdiv.xpre.xmux.y3)={vdd}  v(xdiv.xpre.xmux.y3a)=0  v(xdiv.xpre.xmux.z1n)=0  v(xdiv.xpre.xmux.z3a)=0
.ic v(xdiv.xpre.xmod.advb)={vdd}  v(xdiv.xpre.xmod.armed)=0  v(xdiv.xpre.xmod.block)=0  v(xdiv.xpre.xmod.blockb)={vdd}
+   v(xdiv.xpre.xmod.ck)={vdd}  v(xdiv.xpre.xmod.ckn)=0  v(xdiv.xpre.xmod.da)=0  v(xdiv.xpre.xmod.fresh)={vdd}
+   v(xdiv.xpre.xmod.mxa)=0  v(xdiv.xpre.xmod.mxb)={vdd}  v(xdiv.xpre.xmod.na1)=0  v(xdiv.xpre.xmod.na3)=0
+   v(xdiv.xpre.xmod.nb1)=0  v(xdiv.xpre.xmod.nb3)=0  v(xdiv.xpre.xmod.nc1)=0  v(xdiv.xpre.xmod.ne1)=0
+   v(xdiv.xpre.xmod.ne3)={vdd}  v(xdiv.xpre.xmod.ne5)=0  v(xdiv.xpre.xmod.ne7)={vdd}  v(xdiv.xpre.xmod.nk1)=0
+   v(xdiv.xpre.xmod.nk2)=0  v(xdiv.xpre.xmod.nk3)=0  v(xdiv.xpre.xmod.nxi)={vdd}  v(xdiv.xpre.xmod.nxib)=0
+   v(xdiv.xpre.xmod.nxq)=0  v(xdiv.xpre.xmod.nxqb)=0  v(xdiv.xpre.xmod.pa1)={0.23*vdd}  v(xdiv.xpre.xmod.pb1)={vdd}
+   v(xdiv.xpre.xmod.pc1)={vdd}  v(xdiv.xpre.xmod.pe1)={vdd}  v(xdiv.xpre.xmod.pe5)={vdd}  v(xdiv.xpre.xmod.pg1)=0
+   v(xdiv.xpre.xmod.pl0)=0  v(xdiv.xpre.xmod.pl0b)={vdd}  v(xdiv.xpre.xmod.pl0f)=0  v(xdiv.xpre.xmod.pl1)=0
+   v(xdiv.xpre.xmod.pl1b)={vdd}  v(xdiv.xpre.xmod.pl1f)=0  v(xdiv.xpre.xmod.pna)={vdd}  v(xdiv.xpre.xmod.pnc)={vdd}
+   v(xdiv.xpre.xmod.pne)={vdd}  v(xdiv.xpre.xmod.png)=0  v(xdiv.xpre.xmod.s0b)={vdd}  v(xdiv.xpre.xmod.s1b)={vdd}
+   v(xdiv.xpre.xmod.same0)={vdd}  v(xdiv.xpre.xmod.same1)={vdd}  v(xdiv.xpre.xmod.t1)={vdd}  v(xdiv.xpre.xmod.t2)=0
+   v(xdiv.xpre.xmod.t3)={vdd}  v(xdiv.xpre.xmod.t4)=0  v(xdiv.xpre.xmod.wm)=0  v(xdiv.xpre.xmod.wmb)={vdd}
+   v(xdiv.xpre.xmod.wmf)=0  v(xdiv.xpre.xmod.ws)={vdd}  v(xdiv.xpre.xmod.wsf)={vdd}  v(xdiv.xpre.xmod.xa)={0.77*vdd}
+   v(xdiv.xpre.xmod.xa1)={vdd}  v(xdiv.xpre.xmod.ya)=0  v(xdiv.xpre.xmod.ya1)=0  v(xdiv.xpre.xmod.za)={vdd}
+   v(xdiv.xpre.xmod.za1)={0.81*vdd}

* ----------------------------------------------------------------------
* Analysis
* ----------------------------------------------------------------------
* A 10 GOhm shunt on every node lets the operating point converge at the
* fast corner, where Newton otherwise ends in NaN on the latch loops. It
* carries at most 74 pA.
.options method=trap rshunt=1e10
* KLU takes about 5% less processor time here than Sparse, with the same
* edges.
.options klu
.tran 1p {tstop} 0 {1/(64*fin)}
.csparam stop_time={tstop}
.csparam change1={change1}
.csparam change2={change2}
.csparam change3={change3}
.csparam change4={change4}
.csparam change5={change5}
.csparam change6={change6}
.csparam change7={change7}
.csparam change8={change8}
.csparam change9={change9}
.csparam change10={change10}
.csparam change11={change11}
.csparam change12={change12}

.control
run
wrdata div_wave.txt v(clkin) v(xdiv.pout) v(fb)
wrdata div_switch.txt v(xdiv.xpre.i) v(xdiv.xpre.q) v(xdiv.xpre.ib) v(xdiv.xpre.qb) v(xdiv.xpre.xmux.seli) v(xdiv.xpre.xmux.selq) v(xdiv.xpre.xmux.selib) v(xdiv.xpre.xmux.selqb) i(vdivider)

* Code steps for the post-processor, which checks every fb period
* against the codes present while it ran
echo schedule n=16 from=0
echo schedule n=17 from=$&change1
echo schedule n=18 from=$&change2
echo schedule n=19 from=$&change3
echo schedule n=20 from=$&change4
echo schedule n=21 from=$&change5
echo schedule n=22 from=$&change6
echo schedule n=23 from=$&change7
echo schedule n=24 from=$&change8
echo schedule n=25 from=$&change9
echo schedule n=26 from=$&change10
echo schedule n=27 from=$&change11
echo schedule n=28 from=$&change12
echo schedule stop=$&stop_time
.endc
.end
