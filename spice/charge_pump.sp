* =====================================================================
* charge_pump.sp : current-steering charge pump with hold buffer
* =====================================================================

.subckt charge_pump vdd vss up upb dn dnb nbias pbias icp0 icp1 icp2 icp3
+ enable hold vpreset vctrl

* ---------------------------------------------------------------------
* Pump enable and code decode
* ---------------------------------------------------------------------

* pump runs when enabled and not held
Nhold_inv    hold_b   hold    vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Nphold_inv   hold_b   hold    vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Nrun_nand1   run_b    enable  run_mid  vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Nrun_nand2   run_mid  hold_b  vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Nprun_nand1  run_b    enable  vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Nprun_nand2  run_b    hold_b  vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Nrun_inv     run      run_b   vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Nprun_inv    run      run_b   vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum

* bit 0
Non0_nand1   on0_b    icp0   on0_mid  vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Non0_nand2   on0_mid  run    vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon0_nand1  on0_b    icp0   vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon0_nand2  on0_b    run    vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Non0_inv     on0      on0_b  vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon0_inv    on0      on0_b  vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum

* bit 1
Non1_nand1   on1_b    icp1   on1_mid  vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Non1_nand2   on1_mid  run    vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon1_nand1  on1_b    icp1   vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon1_nand2  on1_b    run    vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Non1_inv     on1      on1_b  vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon1_inv    on1      on1_b  vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum

* bit 2
Non2_nand1   on2_b    icp2   on2_mid  vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Non2_nand2   on2_mid  run    vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon2_nand1  on2_b    icp2   vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon2_nand2  on2_b    run    vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Non2_inv     on2      on2_b  vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon2_inv    on2      on2_b  vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum

* bit 3
Non3_nand1   on3_b    icp3   on3_mid  vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Non3_nand2   on3_mid  run    vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon3_nand1  on3_b    icp3   vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon3_nand2  on3_b    run    vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Non3_inv     on3      on3_b  vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npon3_inv    on3      on3_b  vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum

* ---------------------------------------------------------------------
* Source gate switches
* ---------------------------------------------------------------------
* A disabled group has its gate tied to the rail rather than its drain
* opened, so the steering switches keep their full headroom.

* base, 25/3 code steps (about four units)
Nnb_pass   ngate_base  run    nbias  vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npnb_pass  ngate_base  run_b  nbias  vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nnb_off    ngate_base  run_b  vss    vss  nmos_rvt  nfin=1  l=20n $ clamp, no DC current
Npb_pass   pgate_base  run    pset   vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nppb_pass  pgate_base  run_b  pset   vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nppb_off   pgate_base  run    vdd    vdd  pmos_rvt  nfin=1  l=20n $ clamp, no DC current

* bit 0, half a unit
Nn0_pass   ngate0  on0    nbias  vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npn0_pass  ngate0  on0_b  nbias  vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nn0_off    ngate0  on0_b  vss    vss  nmos_rvt  nfin=1  l=20n $ clamp, no DC current
Np0_pass   pgate0  on0    pset   vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npp0_pass  pgate0  on0_b  pset   vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npp0_off   pgate0  on0    vdd    vdd  pmos_rvt  nfin=1  l=20n $ clamp, no DC current

* bit 1, one unit
Nn1_pass   ngate1  on1    nbias  vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npn1_pass  ngate1  on1_b  nbias  vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nn1_off    ngate1  on1_b  vss    vss  nmos_rvt  nfin=1  l=20n $ clamp, no DC current
Np1_pass   pgate1  on1    pset   vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npp1_pass  pgate1  on1_b  pset   vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npp1_off   pgate1  on1    vdd    vdd  pmos_rvt  nfin=1  l=20n $ clamp, no DC current

* bit 2, two units
Nn2_pass   ngate2  on2    nbias  vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npn2_pass  ngate2  on2_b  nbias  vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nn2_off    ngate2  on2_b  vss    vss  nmos_rvt  nfin=1  l=20n $ clamp, no DC current
Np2_pass   pgate2  on2    pset   vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npp2_pass  pgate2  on2_b  pset   vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npp2_off   pgate2  on2    vdd    vdd  pmos_rvt  nfin=1  l=20n $ clamp, no DC current

* bit 3, four units
Nn3_pass   ngate3  on3    nbias  vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npn3_pass  ngate3  on3_b  nbias  vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nn3_off    ngate3  on3_b  vss    vss  nmos_rvt  nfin=1  l=20n $ clamp, no DC current
Np3_pass   pgate3  on3    pset   vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npp3_pass  pgate3  on3_b  pset   vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npp3_off   pgate3  on3    vdd    vdd  pmos_rvt  nfin=1  l=20n $ clamp, no DC current

* ---------------------------------------------------------------------
* Up current regulation
* ---------------------------------------------------------------------
* A half-unit replica of both paths meets at the replica node. The
* amplifier moves pset until that node equals vctrl, so the up sources
* deliver the dn current at whatever vctrl the loop sits at. Both input
* pairs are used because vctrl spans 0.15 V to vdd - 0.15 V.

* replica
Nprep_src  rep_source  pset        vdd         vdd  pmos_lvt  nfin=4  l=40n $ half p unit
Nprep_sw   replica     vss         rep_source  vdd  pmos_lvt  nfin=3  l=20n $ current density of Npsw_out
Nnrep_sw   replica     vdd         rep_sink    vss  nmos_rvt  nfin=5  l=20n $ current density of Nsw_out
Nnrep_src  rep_sink    ngate_base  vss         vss  nmos_lvt  nfin=3  l=40n $ half n unit

* amplifier bias
Nnamp_tail  amp_ntail  ngate_base  vss    vss  nmos_lvt  nfin=1  l=40n $ sixth of a unit, power budget
Nap_pass    amp_pgate  run         pbias  vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npap_pass   amp_pgate  run_b       pbias  vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npap_off    amp_pgate  run         vdd    vdd  pmos_rvt  nfin=1  l=20n $ clamp, no DC current
Npamp_tail  amp_ptail  amp_pgate   vdd    vdd  pmos_lvt  nfin=1  l=40n $ eighth of a unit, power budget

* n input pair, upper part of the window
Nna_rep     amp_nload  replica    amp_ntail  vss  nmos_slvt  nfin=2  l=40n $ low Vgs, reaches as low as the window allows
Nna_ctrl    pset       vctrl      amp_ntail  vss  nmos_slvt  nfin=2  l=40n $ low Vgs, reaches as low as the window allows
Npna_diode  amp_nload  amp_nload  vdd        vdd  pmos_lvt   nfin=2  l=40n $ long for gain
Npna_load   pset       amp_nload  vdd        vdd  pmos_lvt   nfin=2  l=40n $ long for gain

* p input pair, lower part of the window
Npa_rep    amp_pload  replica    amp_ptail  vdd  pmos_rvt  nfin=2  l=40n $ rvt keeps the tail above pset at low vctrl
Npa_ctrl   pset       vctrl      amp_ptail  vdd  pmos_rvt  nfin=2  l=40n $ rvt keeps the tail above pset at low vctrl
Npa_diode  amp_pload  amp_pload  vss        vss  nmos_lvt  nfin=2  l=40n $ long for gain
Npa_load   pset       amp_pload  vss        vss  nmos_lvt  nfin=2  l=40n $ long for gain

* Miller compensation across the replica source, zero nulled
Npset_off  pset    run      vdd               vdd  pmos_rvt  nfin=1  l=20n $ clamp, no DC current
Rmiller    pset    miller   {10k*res_scale}
Cmiller    miller  replica  {0.3p*cap_scale}

* ---------------------------------------------------------------------
* Current sources
* ---------------------------------------------------------------------
* Units match the bias_mirror diodes. They run in weak inversion at
* l = 40n, which keeps them in saturation down to about 0.12 V.

Nsrc_base   sink    ngate_base  vss  vss  nmos_lvt  nfin=25  l=40n $ 25 fins, 41.7 uA: 25/3 of bit 0, so the step from code 0 is 12.0%
Nsrc0       sink    ngate0      vss  vss  nmos_lvt  nfin=3   l=40n $ half unit, 5 uA, keeps the step within 12.5% at code 0
Nsrc1       sink    ngate1      vss  vss  nmos_lvt  nfin=6   l=40n $ 1 unit, 10 uA
Nsrc2       sink    ngate2      vss  vss  nmos_lvt  nfin=12  l=40n $ 2 units, 20 uA
Nsrc3       sink    ngate3      vss  vss  nmos_lvt  nfin=24  l=40n $ 4 units, 40 uA
Npsrc_base  source  pgate_base  vdd  vdd  pmos_lvt  nfin=33  l=40n $ 8.25 code steps of 4 fins, nearest 25/3: up 1% under dn at code 0
Npsrc0      source  pgate0      vdd  vdd  pmos_lvt  nfin=4   l=40n $ half unit, 5 uA, keeps the step within 12.5% at code 0
Npsrc1      source  pgate1      vdd  vdd  pmos_lvt  nfin=8   l=40n $ 1 unit, 10 uA
Npsrc2      source  pgate2      vdd  vdd  pmos_lvt  nfin=16  l=40n $ 2 units, 20 uA
Npsrc3      source  pgate3      vdd  vdd  pmos_lvt  nfin=32  l=40n $ 4 units, 40 uA

* ---------------------------------------------------------------------
* Steering switches
* ---------------------------------------------------------------------
* Idle currents meet at the dump node, which settles where the up and
* dn sources balance. The replica loop puts that point at vctrl, so the
* node sits near vctrl without a buffer. Cdump holds it there while
* only one side is steered out, to avoid charge sharing when the other
* side follows.

Nsw_out    vctrl  dn   sink            vss  nmos_rvt  nfin=96  l=20n $ low drop at vctrl = 0.15 V, cascodes the sources near the top
Nsw_dump   dump   dnb  sink            vss  nmos_rvt  nfin=96  l=20n $ matches Nsw_out
Npsw_out   vctrl  upb  source          vdd  pmos_lvt  nfin=64  l=20n $ low drop at vctrl = vdd - 0.15 V, cascodes the sources near vss
Npsw_dump  dump   up   source          vdd  pmos_lvt  nfin=64  l=20n $ matches Npsw_out
Cdump      dump   vss  {1p*cap_scale}

* ---------------------------------------------------------------------
* Hold buffer
* ---------------------------------------------------------------------
* Two-stage follower from vpreset to vctrl, biased only while hold is
* high. The first-stage loads and the output device are slvt and run
* at low current density, because at tap 11 the input pair's tail sits
* near 0.3 V and stage1 must stay above it. Both sit on headers, and
* the output header stacks with the large output device so that its
* leakage at 125 C does not reach vctrl in lock.

* bias switches
Nht_pass   tail_gate  hold    nbias  vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npht_pass  tail_gate  hold_b  nbias  vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nht_off    tail_gate  hold_b  vss    vss  nmos_rvt  nfin=1  l=20n $ clamp, no DC current
Nhp_pass   load_gate  hold    pbias  vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nphp_pass  load_gate  hold_b  pbias  vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Nphp_off   load_gate  hold    vdd    vdd  pmos_rvt  nfin=1  l=20n $ clamp, no DC current

* input stage
Ntail         tail         tail_gate  vss          vss  nmos_lvt   nfin=18  l=40n  $ 3 units, 30 uA, sets the follower bandwidth
Nin_minus     mirror       vctrl      tail         vss  nmos_slvt  nfin=32  l=160n $ low Vgs for a 0.28 V input at ss, long for gain
Nin_plus      stage1       vpreset    tail         vss  nmos_slvt  nfin=32  l=160n $ low Vgs for a 0.28 V input at ss, long for gain
Nphead_load   load_supply  hold_b     vdd          vdd  pmos_rvt   nfin=12  l=20n  $ header, a few mV drop at 30 uA
Npload_diode  mirror       mirror     load_supply  vdd  pmos_slvt  nfin=24  l=80n  $ low Vsg keeps stage1 above the tail at tap 11
Npload        stage1       mirror     load_supply  vdd  pmos_slvt  nfin=24  l=80n  $ matches Npload_diode
Npstage1_off  stage1       hold       vdd          vdd  pmos_rvt   nfin=1   l=20n  $ holds the output device off

* output stage
Npsink_ref   sink_gate   load_gate  vdd         vdd  pmos_lvt  nfin=8    l=40n $ 1 unit, 10 uA
Nsink_diode  sink_gate   sink_gate  vss         vss  nmos_rvt  nfin=1    l=80n $ sink reference
Nsink_off    sink_gate   hold_b     vss         vss  nmos_rvt  nfin=1    l=20n $ clamp, no DC current
Nsink        vctrl       sink_gate  vss         vss  nmos_rvt  nfin=24   l=80n $ about 240 uA, least offset over taps 4 to 11
Nphead       out_supply  hold_b     vdd         vdd  pmos_rvt  nfin=240  l=20n $ header, stacks with Npout to cut its leakage in lock
Npout        vctrl       stage1     out_supply  vdd  pmos_slvt nfin=240  l=80n $ near the Vsg of Npload at 240 uA, long for gain

* compensation, opened and shorted outside hold so that vctrl does not
* see Ccomp and comp_top never floats
Rzero      stage1    comp_mid  {500*res_scale}
Nc_pass    comp_mid  hold      comp_top          vss  nmos_rvt  nfin=2  l=20n $ small against Rzero
Npc_pass   comp_mid  hold_b    comp_top          vdd  pmos_rvt  nfin=2  l=20n $ small against Rzero
Nc_short   comp_top  hold_b    vctrl             vss  nmos_rvt  nfin=1  l=20n $ DC tie only
Npc_short  comp_top  hold      vctrl             vdd  pmos_rvt  nfin=1  l=20n $ DC tie only
Ccomp      comp_top  vctrl     {0.7p*cap_scale}

* ---------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------

Cw_hold_b       hold_b       vss  {0.15f*wire_scale}
Cw_run_b        run_b        vss  {0.15f*wire_scale}
Cw_run_mid      run_mid      vss  {0.15f*wire_scale}
Cw_run          run          vss  {0.15f*wire_scale}
Cw_on0_b        on0_b        vss  {0.15f*wire_scale}
Cw_on0_mid      on0_mid      vss  {0.15f*wire_scale}
Cw_on0          on0          vss  {0.15f*wire_scale}
Cw_on1_b        on1_b        vss  {0.15f*wire_scale}
Cw_on1_mid      on1_mid      vss  {0.15f*wire_scale}
Cw_on1          on1          vss  {0.15f*wire_scale}
Cw_on2_b        on2_b        vss  {0.15f*wire_scale}
Cw_on2_mid      on2_mid      vss  {0.15f*wire_scale}
Cw_on2          on2          vss  {0.15f*wire_scale}
Cw_on3_b        on3_b        vss  {0.15f*wire_scale}
Cw_on3_mid      on3_mid      vss  {0.15f*wire_scale}
Cw_on3          on3          vss  {0.15f*wire_scale}
Cw_ngate_base   ngate_base   vss  {0.15f*wire_scale}
Cw_ngate0       ngate0       vss  {0.15f*wire_scale}
Cw_ngate1       ngate1       vss  {0.15f*wire_scale}
Cw_ngate2       ngate2       vss  {0.15f*wire_scale}
Cw_ngate3       ngate3       vss  {0.15f*wire_scale}
Cw_pgate_base   pgate_base   vss  {0.15f*wire_scale}
Cw_pgate0       pgate0       vss  {0.15f*wire_scale}
Cw_pgate1       pgate1       vss  {0.15f*wire_scale}
Cw_pgate2       pgate2       vss  {0.15f*wire_scale}
Cw_pgate3       pgate3       vss  {0.15f*wire_scale}
Cw_sink         sink         vss  {0.15f*wire_scale}
Cw_source       source       vss  {0.15f*wire_scale}
Cw_dump         dump         vss  {0.15f*wire_scale}
Cw_tail_gate    tail_gate    vss  {0.15f*wire_scale}
Cw_load_gate    load_gate    vss  {0.15f*wire_scale}
Cw_tail         tail         vss  {0.15f*wire_scale}
Cw_mirror       mirror       vss  {0.15f*wire_scale}
Cw_stage1       stage1       vss  {0.15f*wire_scale}
Cw_sink_gate    sink_gate    vss  {0.15f*wire_scale}
Cw_comp_mid     comp_mid     vss  {0.15f*wire_scale}
Cw_comp_top     comp_top     vss  {0.15f*wire_scale}
Cw_out_supply   out_supply   vss  {0.15f*wire_scale}
Cw_load_supply  load_supply  vss  {0.15f*wire_scale}
Cw_pset         pset         vss  {0.15f*wire_scale}
Cw_rep_source   rep_source   vss  {0.15f*wire_scale}
Cw_replica      replica      vss  {0.15f*wire_scale}
Cw_rep_sink     rep_sink     vss  {0.15f*wire_scale}
Cw_amp_ntail    amp_ntail    vss  {0.15f*wire_scale}
Cw_amp_pgate    amp_pgate    vss  {0.15f*wire_scale}
Cw_amp_ptail    amp_ptail    vss  {0.15f*wire_scale}
Cw_amp_nload    amp_nload    vss  {0.15f*wire_scale}
Cw_amp_pload    amp_pload    vss  {0.15f*wire_scale}
Cw_miller       miller       vss  {0.15f*wire_scale}

.ends charge_pump
