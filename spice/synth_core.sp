* ======================================================================
* synth_core.sp : analog core of the clock synthesizer
* ======================================================================

.subckt synth_core vdd_pump vdd_ring vdd_buffer vdd_divider vss iref ref
+ band0 band1 band2 icp0 icp1 icp2 icp3 p0 p1 p2 s0 s1 preset0 preset1 preset2
+ enable hold vctrl clkout fb

* Each group of blocks has its own supply pin, so that a bench can read
* its power.  The groups pass full-swing levels to each other, so every
* pin must be held at the same supply voltage.

* ----------------------------------------------------------------------
* Bias, detector, pump and filter
* ----------------------------------------------------------------------
xbias  vdd_pump vss iref preset0 preset1 preset2 nbias pbias vpreset  bias_mirror
xpfd   vdd_pump vss ref fb up upb dn dnb  pfd
xpump  vdd_pump vss up upb dn dnb nbias pbias icp0 icp1 icp2 icp3 enable hold
+      vpreset vctrl  charge_pump
xlf    vdd_pump vss vctrl  loop_filter

* ----------------------------------------------------------------------
* Oscillator, buffer and divider
* ----------------------------------------------------------------------
xvco   vdd_ring    vss vctrl band0 band1 band2 enable ring  ring_vco
xbuf   vdd_buffer  vss ring clkout clkdiv  output_buffer
xdiv   vdd_divider vss clkdiv p0 p1 p2 s0 s1 fb  divider

* ----------------------------------------------------------------------
* Wire loads between blocks
* ----------------------------------------------------------------------
* fb carries its own in the divider level.
Cw_up       up       vss  {1f*wire_scale}
Cw_upb      upb      vss  {1f*wire_scale}
Cw_dn       dn       vss  {1f*wire_scale}
Cw_dnb      dnb      vss  {1f*wire_scale}
Cw_nbias    nbias    vss  {1f*wire_scale}
Cw_pbias    pbias    vss  {1f*wire_scale}
Cw_vpreset  vpreset  vss  {1f*wire_scale}
Cw_vctrl    vctrl    vss  {1f*wire_scale}
Cw_ring     ring     vss  {1f*wire_scale}
Cw_clkout   clkout   vss  {1f*wire_scale}
Cw_clkdiv   clkdiv   vss  {1f*wire_scale}

.ends synth_core
