* =====================================================================
* bias_mirror.sp : pump bias mirrors and vctrl preset ladder
* =====================================================================

.subckt bias_mirror vdd vss iref preset0 preset1 nbias pbias vpreset

* ---------------------------------------------------------------------
* Current mirrors
* ---------------------------------------------------------------------
* nbias is the gate of the iref device, passed through an always-on gate
* so that the port names stay distinct. Rref lowers that device's Vds by
* 85 mV, near the middle of the drain range that the pump's n units
* see over the control window, so the pump current is centred on its
* nominal value. pbias only biases the pump's amplifiers.

Nref      ref_low  iref     vss               vss  nmos_lvt  nfin=6  l=40n $ pump n unit
Rref      iref     ref_low  {8.5k*res_scale}
Nn_tie    nbias    vdd      iref              vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npn_tie   nbias    vss      iref              vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npcopy    pbias    iref     vss               vss  nmos_lvt  nfin=6  l=40n $ pump n unit
Nppdiode  pbias    pbias    vdd               vdd  pmos_lvt  nfin=8  l=40n $ pump p unit

* Both bias lines are decoupled because the pump switches gate
* capacitance onto them when hold or the pump code changes.
Ciref   iref   vss  {1p*cap_scale}
Cpbias  pbias  vss  {1p*cap_scale}

* ---------------------------------------------------------------------
* Preset ladder
* ---------------------------------------------------------------------
* Fourteen equal steps of vdd/14 (50 mV at 0.70 V). The taps track
* vdd/2 exactly and put the side taps within 3 mV of +-50 mV over the
* supply range.

Rladder1   vdd    tap13  {5k*res_scale}
Rladder2   tap13  tap12  {5k*res_scale}
Rladder3   tap12  tap11  {5k*res_scale}
Rladder4   tap11  tap10  {5k*res_scale}
Rladder5   tap10  tap9   {5k*res_scale}
Rladder6   tap9   tap8   {5k*res_scale}
Rladder7   tap8   tap7   {5k*res_scale}
Rladder8   tap7   tap6   {5k*res_scale}
Rladder9   tap6   tap5   {5k*res_scale}
Rladder10  tap5   tap4   {5k*res_scale}
Rladder11  tap4   tap3   {5k*res_scale}
Rladder12  tap3   tap2   {5k*res_scale}
Rladder13  tap2   tap1   {5k*res_scale}
Rladder14  tap1   vss    {5k*res_scale}

* ---------------------------------------------------------------------
* Tap select
* ---------------------------------------------------------------------
* preset1 wins when both bits are set.

Np0_inv   preset0_b  preset0  vss  vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npp0_inv  preset0_b  preset0  vdd  vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Np1_inv   preset1_b  preset1  vss  vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npp1_inv  preset1_b  preset1  vdd  vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum

* mid = nor(preset0, preset1)
Nmid_nor1   mid        preset0  vss        vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Nmid_nor2   mid        preset1  vss        vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npmid_nor1  mid_stack  preset0  vdd        vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Npmid_nor2  mid        preset1  mid_stack  vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Nmid_inv    mid_b      mid      vss        vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npmid_inv   mid_b      mid      vdd        vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum

* low = nor(preset0_b, preset1)
Nlow_nor1   low        preset0_b  vss        vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Nlow_nor2   low        preset1    vss        vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Nplow_nor1  low_stack  preset0_b  vdd        vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Nplow_nor2  low        preset1    low_stack  vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Nlow_inv    low_b      low        vss        vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Nplow_inv   low_b      low        vdd        vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum

* transmission gates, loaded only by gates
Nsel_mid    vpreset  mid        tap7  vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel_mid   vpreset  mid_b      tap7  vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel_low    vpreset  low        tap6  vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel_low   vpreset  low_b      tap6  vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel_high   vpreset  preset1    tap8  vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel_high  vpreset  preset1_b  tap8  vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical

* ---------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------

Cw_ref_low    ref_low    vss  {0.15f*wire_scale}
Cw_tap1       tap1       vss  {0.15f*wire_scale}
Cw_tap2       tap2       vss  {0.15f*wire_scale}
Cw_tap3       tap3       vss  {0.15f*wire_scale}
Cw_tap4       tap4       vss  {0.15f*wire_scale}
Cw_tap5       tap5       vss  {0.15f*wire_scale}
Cw_tap6       tap6       vss  {0.15f*wire_scale}
Cw_tap7       tap7       vss  {0.15f*wire_scale}
Cw_tap8       tap8       vss  {0.15f*wire_scale}
Cw_tap9       tap9       vss  {0.15f*wire_scale}
Cw_tap10      tap10      vss  {0.15f*wire_scale}
Cw_tap11      tap11      vss  {0.15f*wire_scale}
Cw_tap12      tap12      vss  {0.15f*wire_scale}
Cw_tap13      tap13      vss  {0.15f*wire_scale}
Cw_preset0_b  preset0_b  vss  {0.15f*wire_scale}
Cw_preset1_b  preset1_b  vss  {0.15f*wire_scale}
Cw_mid        mid        vss  {0.15f*wire_scale}
Cw_mid_stack  mid_stack  vss  {0.15f*wire_scale}
Cw_mid_b      mid_b      vss  {0.15f*wire_scale}
Cw_low        low        vss  {0.15f*wire_scale}
Cw_low_stack  low_stack  vss  {0.15f*wire_scale}
Cw_low_b      low_b      vss  {0.15f*wire_scale}

.ends bias_mirror
