oscillator sweep: frequency and ring current at listed points
* ======================================================================
* osc_sweep.sp : ring, buffer and first divider for the loop fits
* ======================================================================

.param vdd=0.70 wire_scale=1.0 cap_scale=1.0 res_scale=1.0

.include ../spice/ring_vco.sp
.include ../spice/output_buffer.sp
.include ../spice/tspc_div2.sp

* ----------------------------------------------------------------------
* Supplies and codes
* ----------------------------------------------------------------------
* The ring has a supply of its own, so its current is read apart from
* the buffer's.
Vsupply  vdd    0  {vdd}
Vring    vring  0  {vdd}
Vtune    vctrl  0  0.35
Vband0   band0  0  0
Vband1   band1  0  0
Vband2   band2  0  0

* ----------------------------------------------------------------------
* Enable driver
* ----------------------------------------------------------------------
Vstart   start   0  pwl(0 {vdd} 100p {vdd} 115p 0)
Nen_p    enable  start  vdd  vdd  pmos_rvt  nfin=2  l=20n  $ controller output stage
Nen_n    enable  start  0    0    nmos_rvt  nfin=2  l=20n  $ controller output stage

* ----------------------------------------------------------------------
* Oscillator and loads
* ----------------------------------------------------------------------
* The circuit is bench/osc.sp's, element for element, so that the
* sweep and the osc bench read one oscillator (tests/test_sweep.py).
* The prescaler beyond its first divide-by-2 is left out, because only
* the buffer's input stage loads the ring.  Cquad stands for the clock
* input of quadrature_div2 (eleven fins of lvt gate), at the 0.62 fF
* that its input drew on a 0 to vdd ramp at tt.
xvco     vring  0  vctrl  band0  band1  band2  enable  out  ring_vco
xbuf     vdd    0  out    clkout clkdiv  output_buffer
xdiv2    vdd    0  clkdiv half   tspc_div2

Cclk     clkout  0  {20f*cap_scale}
Cquad    half    0  0.62f

Cw_vctrl   vctrl    0  {1f*wire_scale}
Cw_enable  enable   0  {1f*wire_scale}
Cw_out     out      0  {1f*wire_scale}
Cw_clkout  clkout   0  {1f*wire_scale}
Cw_clkdiv  clkdiv   0  {1f*wire_scale}
Cw_half    half     0  {1f*wire_scale}

.end
