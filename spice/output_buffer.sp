* ======================================================================
* output_buffer.sp : tapered clock buffer after the ring
* ======================================================================

.subckt output_buffer vdd vss in clkout clkdiv

* ----------------------------------------------------------------------
* Input stage
* ----------------------------------------------------------------------
* Kept small because its gate load sits on the ring's tap.
Nin_p  tap    in    vdd vdd pmos_rvt nfin=2  l=20n  $ light load on the tap
Nin_n  tap    in    vss vss nmos_rvt nfin=2  l=20n  $ light load on the tap

* ----------------------------------------------------------------------
* Sampler branch
* ----------------------------------------------------------------------
Nmid_p drive  tap   vdd vdd pmos_rvt nfin=5  l=20n  $ taper step of about 2.5
Nmid_n drive  tap   vss vss nmos_rvt nfin=5  l=20n  $ taper step of about 2.5
Nout_p clkout drive vdd vdd pmos_rvt nfin=16 l=20n  $ drives the 20 fF sampler clock load
Nout_n clkout drive vss vss nmos_rvt nfin=16 l=20n  $ drives the 20 fF sampler clock load

* ----------------------------------------------------------------------
* Prescaler branch
* ----------------------------------------------------------------------
Ndiv_p clkdiv tap   vdd vdd pmos_rvt nfin=4  l=20n  $ TSPC clock input and 1 fF of wire
Ndiv_n clkdiv tap   vss vss nmos_rvt nfin=4  l=20n  $ TSPC clock input and 1 fF of wire

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
Cw_tap   tap   vss {0.15f*wire_scale}
Cw_drive drive vss {0.15f*wire_scale}

.ends output_buffer
