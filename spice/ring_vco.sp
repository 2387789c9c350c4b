* ======================================================================
* ring_vco.sp : three-stage starved ring with band bank
* ======================================================================

.subckt ring_vco vdd vss vctrl band0 band1 band2 enable out

* ----------------------------------------------------------------------
* Bias replica
* ----------------------------------------------------------------------
* The replica carries the same tuned, fixed and rising currents as one
* stage, and its diode mirrors the sum into the pull-up sources.
Nrep_p    pbias       pbias  vdd         vdd pmos_rvt  nfin=130 l=40n  $ diode, long for low flicker
Nrep_t    pbias       vctrl  vss         vss nmos_slvt nfin=54  l=40n  $ copy of the tuned source
Nrep_f    pbias       vdd    vss         vss nmos_rvt  nfin=44  l=56n  $ copy of the fixed source
Nrep_b    pbias       vrise  vss         vss nmos_lvt  nfin=320 l=20n  $ copy of the rising source

* ----------------------------------------------------------------------
* Temperature bias
* ----------------------------------------------------------------------
* The tuned and fixed sources run above their zero-temperature points,
* so their current falls as the die warms, and the ring at fixed control
* ran 11.5% (ss) to 15% (ff) slower at 125 C than at -40 C. A third
* source in each stage, lvt and held at 0.28 vdd (about 0.2 V, below
* threshold), carries a current that rises about fourfold over the range
* and is a tenth to a fifth of the stage's current. At mid-window the
* drift falls to -2.0 to +2.9% (every band and corner); it is down to
* -9% near the window's foot and up to +11% at its top, where the tuned
* source's share is smallest and largest (make fixed-control,
* doc/fixed_control/). lvt below threshold
* was chosen because its share of the current, and so its correction,
* grows from ss to ff as the drift to be corrected does; 120 fins of
* slvt at 0.36 vdd turned ss's band 0 6.4% faster cold than hot while ff
* still drifted 1.8 to 5.3% the other way. The divider is a ratio of
* resistors, so res_scale leaves vrise alone.
*
* The divider's thermal noise reaches the ring through the rising
* sources' gates, and Crise filters it. Above the pole its noise falls
* as 1/(R C^2) while vrise settles with R C, which must fit the 1 us
* BIAS wait, so a smaller capacitor costs noise at a given settling
* time. The divider is 4.375 kOhm (a 0.88 kOhm source, 160 uA at tt)
* and Crise about 170 pF, a pole near 1.1 MHz, and vrise is within
* 0.25 mV of its value 1 us after enable rises at every corner
* (doc/notes/rise-bias.md).
*
* Enable low opens the divider at both ends and Nrise_clr discharges
* vrise, so the rising sources and the divider draw nothing. Opening
* both ends holds vrise on Crise through a short enable pulse, as at the
* start of every ring bench, where a divider open at one end alone
* would move it by about 1 mV a nanosecond. For the same reason the
* enable gate's inverters are strong, so the two switches close within
* a few tens of picoseconds of each other. Rrise_top and Rrise_bot are
* short by the switches' 8 and 2.9 Ohm at tt, which keeps the ratio at
* 0.28.

* enable gate
Nrinv_p   enable_b    enable   vdd       vdd pmos_rvt  nfin=8    l=20n
Nrinv_n   enable_b    enable   vss       vss nmos_rvt  nfin=8    l=20n
Nron_p    enable_on   enable_b vdd       vdd pmos_rvt  nfin=32   l=20n
Nron_n    enable_on   enable_b vss       vss nmos_rvt  nfin=32   l=20n
Nrise_sw  rise_top    enable_b vdd       vdd pmos_rvt  nfin=1000 l=20n  $ 8 Ohm at tt
Nrise_ft  rise_foot   enable_on vss      vss nmos_rvt  nfin=2000 l=20n  $ 2.9 Ohm at tt
Nrise_clr vrise       enable_b vss       vss nmos_rvt  nfin=1    l=20n  $ discharges Crise, 1.3 us time constant

* divider
Rrise_top rise_top    vrise     {3.142k*res_scale}
Rrise_bot vrise       rise_foot {1.2221k*res_scale}

* Crise is an nmos capacitor to vss. slvt at l = 20n is the densest
* form at 0.2 V and the least bias-dependent: 0.0370 fF a fin at tt
* (0.0344 at ss 125 C, 0.0415 at ff -40 C, 0.0270 at ss -40 C, 0.048 at
* ff 125 C, by .ac). 4.6 million fins give 170 pF at tt on 6,700 um2 at
* one fin per 27 x 54 nm. It does not follow cap_scale.
Ncrise    vss         vrise    vss       vss nmos_slvt nfin=4600000 l=20n  $ 170 pF, 6,700 um2

* A transient that skips the operating point starts vrise at the
* divider's ratio, because the capacitor takes no ic. The .ic also holds
* vrise in the operating point of a run without uic, so a run that
* starts from standby must set vrise itself.
.ic v(vrise)={0.28*vdd}

* ----------------------------------------------------------------------
* Ring stages
* ----------------------------------------------------------------------
* Each stage has a tuned source beside a fixed one and the rising one,
* so the ring is starved lightly and its range comes from the band
* bank. Stage 1 is a NAND with enable, which parks the ring with ring1
* high, ring2 low and ring0 high.
*
* Every ring device, tap, bank capacitor and switch is 13 times the
* first cut, but for the stage's sources. The jitter budget sets the
* ring's current, not its speed, and the factor brought it to about
* 1.45 mW at 7.0 GHz (tt) in band 5. The search's 5% aim now puts
* 7.0 GHz in band 6 at tt, with less bank capacitance, and the ring
* draws about 1.2 mW there. The rising source took about a tenth of the
* fixed one's current, and the tuned source grew from 52 to 54 fins and
* the fixed one fell from 52 to 44, which keeps each band's span near
* 1.45:1 of the control window at tt. The band decoder drives static
* levels and keeps single fins.
*
* The switches are 122 fins, above the factor's 104, because near the
* top of the window they rather than the sources set a hot stage's
* current, and the band's gain falls there. Wider still, the fast
* corner's lock points sit where code 0 of the pump is more than the
* calibration asks (doc/notes/drift-fast-high-passives.md).

* stage 1
Nsrc1_p   pull1       pbias  vdd         vdd pmos_rvt  nfin=130 l=40n  $ pull-up source, long for low flicker
Nsw1_p    ring1       ring0  pull1       vdd pmos_rvt  nfin=122 l=20n  $ wide, holds the gain at the top of the window hot
Nsw1_n    ring1       ring0  gate1       vss nmos_rvt  nfin=122 l=20n  $ wide, holds the gain at the top of the window hot
Nen_n     gate1       enable sink1       vss nmos_rvt  nfin=183 l=20n  $ wide to hide its drop
Nen_p     ring1       enable vdd         vdd pmos_rvt  nfin=13  l=20n  $ holds ring1 high when stopped
Ntune1    sink1       vctrl  vss         vss nmos_slvt nfin=54  l=40n  $ tuned source, low threshold for the window
Nfix1     sink1       vdd    vss         vss nmos_rvt  nfin=44  l=56n  $ fixed source, sets the light starving
Nrise1    sink1       vrise  vss         vss nmos_lvt  nfin=320 l=20n  $ rising source, below threshold for its temperature rise

* stage 2
Nsrc2_p   pull2       pbias  vdd         vdd pmos_rvt  nfin=130 l=40n  $ pull-up source, long for low flicker
Nsw2_p    ring2       ring1  pull2       vdd pmos_rvt  nfin=122 l=20n  $ wide, holds the gain at the top of the window hot
Nsw2_n    ring2       ring1  sink2       vss nmos_rvt  nfin=122 l=20n  $ wide, holds the gain at the top of the window hot
Ntune2    sink2       vctrl  vss         vss nmos_slvt nfin=54  l=40n  $ tuned source, low threshold for the window
Nfix2     sink2       vdd    vss         vss nmos_rvt  nfin=44  l=56n  $ fixed source, sets the light starving
Nrise2    sink2       vrise  vss         vss nmos_lvt  nfin=320 l=20n  $ rising source, below threshold for its temperature rise

* stage 3
Nsrc3_p   pull3       pbias  vdd         vdd pmos_rvt  nfin=130 l=40n  $ pull-up source, long for low flicker
Nsw3_p    ring0       ring2  pull3       vdd pmos_rvt  nfin=122 l=20n  $ wide, holds the gain at the top of the window hot
Nsw3_n    ring0       ring2  sink3       vss nmos_rvt  nfin=122 l=20n  $ wide, holds the gain at the top of the window hot
Ntune3    sink3       vctrl  vss         vss nmos_slvt nfin=54  l=40n  $ tuned source, low threshold for the window
Nfix3     sink3       vdd    vss         vss nmos_rvt  nfin=44  l=56n  $ fixed source, sets the light starving
Nrise3    sink3       vrise  vss         vss nmos_lvt  nfin=320 l=20n  $ rising source, below threshold for its temperature rise

* ----------------------------------------------------------------------
* Taps
* ----------------------------------------------------------------------
* ring0 reaches out through its own inverter, which keeps the 1 fF wire
* and the buffer off the ring. The dummy taps load ring1 and ring2 alike.
Ntap0_p   out         ring0  vdd         vdd pmos_rvt  nfin=26  l=20n  $ drives the buffer and 1 fF of wire
Ntap0_n   out         ring0  vss         vss nmos_rvt  nfin=26  l=20n  $ drives the buffer and 1 fF of wire
Ntap1_p   tap1        ring1  vdd         vdd pmos_rvt  nfin=26  l=20n  $ dummy load, keeps the stages matched
Ntap1_n   tap1        ring1  vss         vss nmos_rvt  nfin=26  l=20n  $ dummy load, keeps the stages matched
Ntap2_p   tap2        ring2  vdd         vdd pmos_rvt  nfin=26  l=20n  $ dummy load, keeps the stages matched
Ntap2_n   tap2        ring2  vss         vss nmos_rvt  nfin=26  l=20n  $ dummy load, keeps the stages matched

* ----------------------------------------------------------------------
* Band bank
* ----------------------------------------------------------------------
* Code k switches in capacitors k to 6 of each node, so the frequency
* rises with the code in steps of about 25%. Switch widths follow the
* capacitors, so every branch has about the same time constant. Cfix
* trims the top band down, because the divider must count 5% above its
* highest frequency.

* The trim gates take the place of the wire loads, which did not grow
* with the ring, and hold band 7 at vdd near 14 GHz at ff. They are gate
* capacitance rather than capacitors, because a capacitor follows
* cap_scale, and at ss (cap_scale 1.2) the top band then fell to 6.5 GHz.

* trim
Ntrim0_n  vss         ring0  vss         vss nmos_rvt  nfin=104 l=40n  $ gate load, 6.5 fF
Ntrim0_p  vdd         ring0  vdd         vdd pmos_rvt  nfin=104 l=40n  $ gate load, 6.5 fF
Ntrim1_n  vss         ring1  vss         vss nmos_rvt  nfin=104 l=40n  $ gate load, 6.5 fF
Ntrim1_p  vdd         ring1  vdd         vdd pmos_rvt  nfin=104 l=40n  $ gate load, 6.5 fF
Ntrim2_n  vss         ring2  vss         vss nmos_rvt  nfin=104 l=40n  $ gate load, 6.5 fF
Ntrim2_p  vdd         ring2  vdd         vdd pmos_rvt  nfin=104 l=40n  $ gate load, 6.5 fF

* on ring0
Cfix1        ring0     vss      {0.65f*cap_scale}
Cbank1_0     ring0     plate1_0 {31.2f*cap_scale}
Cbank1_1     ring0     plate1_1 {24.18f*cap_scale}
Cbank1_2     ring0     plate1_2 {18.85f*cap_scale}
Cbank1_3     ring0     plate1_3 {14.82f*cap_scale}
Cbank1_4     ring0     plate1_4 {11.7f*cap_scale}
Cbank1_5     ring0     plate1_5 {9.36f*cap_scale}
Cbank1_6     ring0     plate1_6 {7.41f*cap_scale}
Nbank1_0  plate1_0    sel0   vss         vss nmos_rvt  nfin=91  l=20n  $ on resistance for 31.2 fF
Nbank1_1  plate1_1    sel1   vss         vss nmos_rvt  nfin=78  l=20n  $ on resistance for 24.18 fF
Nbank1_2  plate1_2    sel2   vss         vss nmos_rvt  nfin=65  l=20n  $ on resistance for 18.85 fF
Nbank1_3  plate1_3    sel3   vss         vss nmos_rvt  nfin=52  l=20n  $ on resistance for 14.82 fF
Nbank1_4  plate1_4    sel4   vss         vss nmos_rvt  nfin=39  l=20n  $ on resistance for 11.7 fF
Nbank1_5  plate1_5    sel5   vss         vss nmos_rvt  nfin=39  l=20n  $ on resistance for 9.36 fF
Nbank1_6  plate1_6    sel6   vss         vss nmos_rvt  nfin=26  l=20n  $ on resistance for 7.41 fF

* on ring1
Cfix2        ring1     vss      {0.65f*cap_scale}
Cbank2_0     ring1     plate2_0 {31.2f*cap_scale}
Cbank2_1     ring1     plate2_1 {24.18f*cap_scale}
Cbank2_2     ring1     plate2_2 {18.85f*cap_scale}
Cbank2_3     ring1     plate2_3 {14.82f*cap_scale}
Cbank2_4     ring1     plate2_4 {11.7f*cap_scale}
Cbank2_5     ring1     plate2_5 {9.36f*cap_scale}
Cbank2_6     ring1     plate2_6 {7.41f*cap_scale}
Nbank2_0  plate2_0    sel0   vss         vss nmos_rvt  nfin=91  l=20n  $ on resistance for 31.2 fF
Nbank2_1  plate2_1    sel1   vss         vss nmos_rvt  nfin=78  l=20n  $ on resistance for 24.18 fF
Nbank2_2  plate2_2    sel2   vss         vss nmos_rvt  nfin=65  l=20n  $ on resistance for 18.85 fF
Nbank2_3  plate2_3    sel3   vss         vss nmos_rvt  nfin=52  l=20n  $ on resistance for 14.82 fF
Nbank2_4  plate2_4    sel4   vss         vss nmos_rvt  nfin=39  l=20n  $ on resistance for 11.7 fF
Nbank2_5  plate2_5    sel5   vss         vss nmos_rvt  nfin=39  l=20n  $ on resistance for 9.36 fF
Nbank2_6  plate2_6    sel6   vss         vss nmos_rvt  nfin=26  l=20n  $ on resistance for 7.41 fF

* on ring2
Cfix3        ring2     vss      {0.65f*cap_scale}
Cbank3_0     ring2     plate3_0 {31.2f*cap_scale}
Cbank3_1     ring2     plate3_1 {24.18f*cap_scale}
Cbank3_2     ring2     plate3_2 {18.85f*cap_scale}
Cbank3_3     ring2     plate3_3 {14.82f*cap_scale}
Cbank3_4     ring2     plate3_4 {11.7f*cap_scale}
Cbank3_5     ring2     plate3_5 {9.36f*cap_scale}
Cbank3_6     ring2     plate3_6 {7.41f*cap_scale}
Nbank3_0  plate3_0    sel0   vss         vss nmos_rvt  nfin=91  l=20n  $ on resistance for 31.2 fF
Nbank3_1  plate3_1    sel1   vss         vss nmos_rvt  nfin=78  l=20n  $ on resistance for 24.18 fF
Nbank3_2  plate3_2    sel2   vss         vss nmos_rvt  nfin=65  l=20n  $ on resistance for 18.85 fF
Nbank3_3  plate3_3    sel3   vss         vss nmos_rvt  nfin=52  l=20n  $ on resistance for 14.82 fF
Nbank3_4  plate3_4    sel4   vss         vss nmos_rvt  nfin=39  l=20n  $ on resistance for 11.7 fF
Nbank3_5  plate3_5    sel5   vss         vss nmos_rvt  nfin=39  l=20n  $ on resistance for 9.36 fF
Nbank3_6  plate3_6    sel6   vss         vss nmos_rvt  nfin=26  l=20n  $ on resistance for 7.41 fF

* ----------------------------------------------------------------------
* Band decoder
* ----------------------------------------------------------------------
* sel<j> is high for band codes up to j. The decoder uses inverters and
* pass gates only, so every node stays driven. A decoder of series stacks
* kept the operating point from converging at ff.
Ninv0_p   nband0      band0  vdd         vdd pmos_rvt  nfin=1   l=20n  $ static code
Ninv0_n   nband0      band0  vss         vss nmos_rvt  nfin=1   l=20n  $ static code
Ninv1_p   nband1      band1  vdd         vdd pmos_rvt  nfin=1   l=20n  $ static code
Ninv1_n   nband1      band1  vss         vss nmos_rvt  nfin=1   l=20n  $ static code
Ninv2_p   nband2      band2  vdd         vdd pmos_rvt  nfin=1   l=20n  $ static code
Ninv2_n   nband2      band2  vss         vss nmos_rvt  nfin=1   l=20n  $ static code

* pair_zero is high when band1 and band0 are both low, and pair_below3
* is high unless both are high.
Nzero_n   pair_zero   band1  vss         vss nmos_rvt  nfin=1   l=20n  $ static code
Npzero_n  pair_zero   nband1 nband0      vss nmos_rvt  nfin=1   l=20n  $ pass gate
Npzero_p  pair_zero   band1  nband0      vdd pmos_rvt  nfin=1   l=20n  $ pass gate
Nbelow_p  pair_below3 band1  vdd         vdd pmos_rvt  nfin=1   l=20n  $ static code
Npbelow_n pair_below3 band1  nband0      vss nmos_rvt  nfin=1   l=20n  $ pass gate
Npbelow_p pair_below3 nband1 nband0      vdd pmos_rvt  nfin=1   l=20n  $ pass gate

* selects 0 to 2, low for codes 4 to 7
Nsel0_n   sel0        band2  vss         vss nmos_rvt  nfin=1   l=20n  $ static code
Npsel0_n  sel0        nband2 pair_zero   vss nmos_rvt  nfin=1   l=20n  $ pass gate
Npsel0_p  sel0        band2  pair_zero   vdd pmos_rvt  nfin=1   l=20n  $ pass gate
Nsel1_n   sel1        band2  vss         vss nmos_rvt  nfin=1   l=20n  $ static code
Npsel1_n  sel1        nband2 nband1      vss nmos_rvt  nfin=1   l=20n  $ pass gate
Npsel1_p  sel1        band2  nband1      vdd pmos_rvt  nfin=1   l=20n  $ pass gate
Nsel2_n   sel2        band2  vss         vss nmos_rvt  nfin=1   l=20n  $ static code
Npsel2_n  sel2        nband2 pair_below3 vss nmos_rvt  nfin=1   l=20n  $ pass gate
Npsel2_p  sel2        band2  pair_below3 vdd pmos_rvt  nfin=1   l=20n  $ pass gate

* select 3
Nsel3_p   sel3        band2  vdd         vdd pmos_rvt  nfin=1   l=20n  $ static code
Nsel3_n   sel3        band2  vss         vss nmos_rvt  nfin=1   l=20n  $ static code

* selects 4 to 6, high for codes 0 to 3
Nsel4_p   sel4        band2  vdd         vdd pmos_rvt  nfin=1   l=20n  $ static code
Npsel4_n  sel4        band2  pair_zero   vss nmos_rvt  nfin=1   l=20n  $ pass gate
Npsel4_p  sel4        nband2 pair_zero   vdd pmos_rvt  nfin=1   l=20n  $ pass gate
Nsel5_p   sel5        band2  vdd         vdd pmos_rvt  nfin=1   l=20n  $ static code
Npsel5_n  sel5        band2  nband1      vss nmos_rvt  nfin=1   l=20n  $ pass gate
Npsel5_p  sel5        nband2 nband1      vdd pmos_rvt  nfin=1   l=20n  $ pass gate
Nsel6_p   sel6        band2  vdd         vdd pmos_rvt  nfin=1   l=20n  $ static code
Npsel6_n  sel6        band2  pair_below3 vss nmos_rvt  nfin=1   l=20n  $ pass gate
Npsel6_p  sel6        nband2 pair_below3 vdd pmos_rvt  nfin=1   l=20n  $ pass gate

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
Cw_pbias       pbias       vss {0.15f*wire_scale}
Cw_vrise       vrise       vss {0.15f*wire_scale}
Cw_rise_top    rise_top    vss {0.15f*wire_scale}
Cw_rise_foot   rise_foot   vss {0.15f*wire_scale}
Cw_enable_b    enable_b    vss {0.15f*wire_scale}
Cw_enable_on   enable_on   vss {0.15f*wire_scale}
Cw_ring0       ring0       vss {0.15f*wire_scale}
Cw_ring1       ring1       vss {0.15f*wire_scale}
Cw_ring2       ring2       vss {0.15f*wire_scale}
Cw_gate1       gate1       vss {0.15f*wire_scale}
Cw_pull1       pull1       vss {0.15f*wire_scale}
Cw_pull2       pull2       vss {0.15f*wire_scale}
Cw_pull3       pull3       vss {0.15f*wire_scale}
Cw_sink1       sink1       vss {0.15f*wire_scale}
Cw_sink2       sink2       vss {0.15f*wire_scale}
Cw_sink3       sink3       vss {0.15f*wire_scale}
Cw_tap1        tap1        vss {0.15f*wire_scale}
Cw_tap2        tap2        vss {0.15f*wire_scale}
Cw_plate1_0    plate1_0    vss {0.15f*wire_scale}
Cw_plate1_1    plate1_1    vss {0.15f*wire_scale}
Cw_plate1_2    plate1_2    vss {0.15f*wire_scale}
Cw_plate1_3    plate1_3    vss {0.15f*wire_scale}
Cw_plate1_4    plate1_4    vss {0.15f*wire_scale}
Cw_plate1_5    plate1_5    vss {0.15f*wire_scale}
Cw_plate1_6    plate1_6    vss {0.15f*wire_scale}
Cw_plate2_0    plate2_0    vss {0.15f*wire_scale}
Cw_plate2_1    plate2_1    vss {0.15f*wire_scale}
Cw_plate2_2    plate2_2    vss {0.15f*wire_scale}
Cw_plate2_3    plate2_3    vss {0.15f*wire_scale}
Cw_plate2_4    plate2_4    vss {0.15f*wire_scale}
Cw_plate2_5    plate2_5    vss {0.15f*wire_scale}
Cw_plate2_6    plate2_6    vss {0.15f*wire_scale}
Cw_plate3_0    plate3_0    vss {0.15f*wire_scale}
Cw_plate3_1    plate3_1    vss {0.15f*wire_scale}
Cw_plate3_2    plate3_2    vss {0.15f*wire_scale}
Cw_plate3_3    plate3_3    vss {0.15f*wire_scale}
Cw_plate3_4    plate3_4    vss {0.15f*wire_scale}
Cw_plate3_5    plate3_5    vss {0.15f*wire_scale}
Cw_plate3_6    plate3_6    vss {0.15f*wire_scale}
Cw_nband0      nband0      vss {0.15f*wire_scale}
Cw_nband1      nband1      vss {0.15f*wire_scale}
Cw_nband2      nband2      vss {0.15f*wire_scale}
Cw_pair_zero   pair_zero   vss {0.15f*wire_scale}
Cw_pair_below3 pair_below3 vss {0.15f*wire_scale}
Cw_sel0        sel0        vss {0.15f*wire_scale}
Cw_sel1        sel1        vss {0.15f*wire_scale}
Cw_sel2        sel2        vss {0.15f*wire_scale}
Cw_sel3        sel3        vss {0.15f*wire_scale}
Cw_sel4        sel4        vss {0.15f*wire_scale}
Cw_sel5        sel5        vss {0.15f*wire_scale}
Cw_sel6        sel6        vss {0.15f*wire_scale}

.ends ring_vco
