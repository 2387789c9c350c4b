* =====================================================================
* bias_mirror.sp : temperature reference, pump mirrors, preset taps
* =====================================================================

.subckt bias_mirror vdd vss iref preset0 preset1 preset2 nbias pbias vpreset

* ---------------------------------------------------------------------
* Temperature reference
* ---------------------------------------------------------------------
* The ring's gain at a held frequency falls about 1.7 to 1.9 times from
* -40 to 125 C, so the pump current must rise with temperature to hold
* Icp x Kvco / N. A PTAT core (delta Vgs of 8:1 devices over Rptat)
* and an eighth of iref (flat) add in the sum device. The PTAT core
* alone rose 1.77 times at ff and over-corrected the drift there
* (8.08 MHz at N = 28 warmed to 125 C); with the flat eighth, code 0
* rises 1.64 (tt) to 1.69 (ff) times from -40 to 125 C, and Rptat is
* set for a 50 mV tap step at tt and 25 C (doc/notes/pump-temperature.md,
* attempt 4).
* The same current sets the preset taps' spacing below, so the GAIN
* step's count step scales with it and the calibrated code holds
* Icp x Kvco at whatever temperature the die has. iref also biases the
* pump's amplifiers.

Nptat_a   core_g   core_g   vss      vss  nmos_lvt  nfin=4   l=100n $ unit side, long for output resistance
Nptat_b   core_d   core_g   core_s   vss  nmos_lvt  nfin=32  l=100n $ 8 times the unit, sets delta Vgs
Rptat     core_s   vss      {11.2k*res_scale}
Npptat_a  core_d   core_d   vdd      vdd  pmos_lvt  nfin=8   l=100n $ mirror diode, long for output resistance
Npptat_b  core_g   core_d   vdd      vdd  pmos_lvt  nfin=8   l=100n $ matches Npptat_a

* start-up, off once core_g rises
Nstart      core_d   start_b  vss      vss  nmos_rvt  nfin=1   l=20n  $ kicks the core from its zero state
Npstart_b   start_b  core_g   vdd      vdd  pmos_rvt  nfin=1   l=200n $ weak pull-up, little current in run
Nstart_b    start_b  core_g   vss      vss  nmos_rvt  nfin=2   l=20n  $ wins over Npstart_b once core_g rises

Npptat_copy  sum   core_d   vdd   vdd  pmos_lvt  nfin=8  l=100n $ the core's current, matches Npptat_a
Npiref_add   sum   pbias    vdd   vdd  pmos_lvt  nfin=1  l=40n  $ 1 of Nppdiode's 8 fins: iref/8, flattens the rise

* ---------------------------------------------------------------------
* Current mirrors
* ---------------------------------------------------------------------
* nbias is the gate of the sum device, passed through an always-on gate
* so that the port names stay distinct. Rref lowers that device's Vds by
* 85 mV, near the middle of the drain range that the pump's n units
* see over the control window, so the pump current is centred on its
* nominal value. pbias biases only the pump's amplifiers, from iref.

Nref      ref_low  sum      vss               vss  nmos_lvt  nfin=6  l=40n $ pump n unit
Rref      sum      ref_low  {8.5k*res_scale}
Nn_tie    nbias    vdd      sum               vss  nmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Npn_tie   nbias    vss      sum               vdd  pmos_rvt  nfin=1  l=20n $ gate line only, no DC current
Niref_diode  iref   iref    vss               vss  nmos_lvt  nfin=8  l=100n $ takes the 10 uA reference
Npcopy    pbias    iref     vss               vss  nmos_lvt  nfin=8  l=100n $ 10 uA, matches Niref_diode
Nppdiode  pbias    pbias    vdd               vdd  pmos_lvt  nfin=8  l=40n $ pump p unit
Ntap_copy tap_gate sum      vss               vss  nmos_lvt  nfin=6  l=40n $ pump n unit, a copy for the taps
Nptap_diode tap_gate tap_gate vdd             vdd  pmos_lvt  nfin=8  l=40n $ matches Nptap

* The bias lines are decoupled because the pump switches gate
* capacitance onto them when hold or the pump code changes.
Csum    sum    vss  {1p*cap_scale}
Cpbias  pbias  vss  {1p*cap_scale}
Cref    iref   vss  {1p*cap_scale}

* ---------------------------------------------------------------------
* Preset ladder
* ---------------------------------------------------------------------
* Taps 4 to 11 stand one reference current times 5 kOhm apart about
* tap 7, which the divider holds at vdd/2: about 50 mV at tt and 25 C,
* near the 50 mV of the earlier vdd/14 ladder. The reference current enters at tap 11 and
* leaves at tap 4, so the divider carries only their mismatch.

Nptap      tap11  tap_gate  vdd  vdd  pmos_lvt  nfin=8  l=40n $ reference copy into the top tap
Ntap       tap4   sum    vss    vss  nmos_lvt  nfin=6  l=40n $ reference copy out of the bottom tap
Rladder11  tap11  tap10  {5k*res_scale}
Rladder10  tap10  tap9   {5k*res_scale}
Rladder9   tap9   tap8   {5k*res_scale}
Rladder8   tap8   tap7   {5k*res_scale}
Rladder7   tap7   tap6   {5k*res_scale}
Rladder6   tap6   tap5   {5k*res_scale}
Rladder5   tap5   tap4   {5k*res_scale}
Rmid_top   vdd    tap7   {10k*res_scale}
Rmid_bot   tap7   vss    {10k*res_scale}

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
Cw_sum        sum        vss  {0.15f*wire_scale}
Cw_tap_gate   tap_gate   vss  {0.15f*wire_scale}
Cw_core_g     core_g     vss  {0.15f*wire_scale}
Cw_core_d     core_d     vss  {0.15f*wire_scale}
Cw_core_s     core_s     vss  {0.15f*wire_scale}
Cw_start_b    start_b    vss  {0.15f*wire_scale}
Cw_tap4       tap4       vss  {0.15f*wire_scale}
Cw_tap5       tap5       vss  {0.15f*wire_scale}
Cw_tap6       tap6       vss  {0.15f*wire_scale}
Cw_tap7       tap7       vss  {0.15f*wire_scale}
Cw_tap8       tap8       vss  {0.15f*wire_scale}
Cw_tap9       tap9       vss  {0.15f*wire_scale}
Cw_tap10      tap10      vss  {0.15f*wire_scale}
Cw_tap11      tap11      vss  {0.15f*wire_scale}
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
