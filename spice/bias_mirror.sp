* =====================================================================
* bias_mirror.sp : pump bias mirrors and vctrl preset ladder
* =====================================================================

.subckt bias_mirror vdd vss iref preset0 preset1 preset2 nbias pbias vpreset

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
* Fourteen equal steps of vdd/14 (50 mV at 0.70 V). Preset code p
* selects tap p + 4, so taps 4 to 11 (0.20 to 0.55 V at 0.70 V) cover
* every lock point with a tap on each side, and code 3 is tap 7, which
* is exactly vdd/2.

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
* A binary tree of transmission gates, one level a code bit. vpreset
* drives only gates, so three gates in series cost no accuracy.

Np0_inv    preset0_b preset0    vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npp0_inv   preset0_b preset0    vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Np1_inv    preset1_b preset1    vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npp1_inv   preset1_b preset1    vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum
Np2_inv    preset2_b preset2    vss      vss  nmos_rvt  nfin=1  l=20n $ static logic, minimum
Npp2_inv   preset2_b preset2    vdd      vdd  pmos_rvt  nfin=1  l=20n $ static logic, minimum

* bit 0
Nsel4      mux4_5    preset0_b  tap4     vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel4     mux4_5    preset0    tap4     vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel5      mux4_5    preset0    tap5     vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel5     mux4_5    preset0_b  tap5     vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel6      mux6_7    preset0_b  tap6     vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel6     mux6_7    preset0    tap6     vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel7      mux6_7    preset0    tap7     vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel7     mux6_7    preset0_b  tap7     vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel8      mux8_9    preset0_b  tap8     vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel8     mux8_9    preset0    tap8     vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel9      mux8_9    preset0    tap9     vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel9     mux8_9    preset0_b  tap9     vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel10     mux10_11  preset0_b  tap10    vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel10    mux10_11  preset0    tap10    vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel11     mux10_11  preset0    tap11    vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel11    mux10_11  preset0_b  tap11    vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical

* bit 1
Nsel4_5    mux4_7    preset1_b  mux4_5   vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel4_5   mux4_7    preset1    mux4_5   vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel6_7    mux4_7    preset1    mux6_7   vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel6_7   mux4_7    preset1_b  mux6_7   vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel8_9    mux8_11   preset1_b  mux8_9   vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel8_9   mux8_11   preset1    mux8_9   vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel10_11  mux8_11   preset1    mux10_11 vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel10_11 mux8_11   preset1_b  mux10_11 vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical

* bit 2
Nsel4_7    vpreset   preset2_b  mux4_7   vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel4_7   vpreset   preset2    mux4_7   vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical
Nsel8_11   vpreset   preset2    mux8_11  vss  nmos_rvt  nfin=2  l=20n $ DC path, size not critical
Npsel8_11  vpreset   preset2_b  mux8_11  vdd  pmos_rvt  nfin=2  l=20n $ DC path, size not critical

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
Cw_preset2_b  preset2_b  vss  {0.15f*wire_scale}
Cw_mux4_5     mux4_5     vss  {0.15f*wire_scale}
Cw_mux6_7     mux6_7     vss  {0.15f*wire_scale}
Cw_mux8_9     mux8_9     vss  {0.15f*wire_scale}
Cw_mux10_11   mux10_11   vss  {0.15f*wire_scale}
Cw_mux4_7     mux4_7     vss  {0.15f*wire_scale}
Cw_mux8_11    mux8_11    vss  {0.15f*wire_scale}

.ends bias_mirror
