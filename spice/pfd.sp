* =====================================================================
* pfd.sp : tri-state phase-frequency detector
* =====================================================================

.subckt pfd vdd vss ref fb up upb dn dnb

* ---------------------------------------------------------------------
* Up half
* ---------------------------------------------------------------------

* up latch, set low by reset, released while ref is low
Npupx_rst  up_m     reset   vdd      vdd pmos_rvt nfin=2 l=20n  $ stacked pull-up
Npupx_clk  up_x     ref     up_m     vdd pmos_rvt nfin=2 l=20n  $ stacked pull-up
Npupx_keep up_x     up_xb   up_m     vdd pmos_rvt nfin=1 l=20n  $ keeper
Nupx_rst   up_x     reset   vss      vss nmos_rvt nfin=3 l=20n  $ reset pull-down, clears x in one short edge
Nupx_clk   up_x     ref     up_k     vss nmos_rvt nfin=1 l=20n  $ keeper
Nupx_keep  up_k     up_xb   vss      vss nmos_rvt nfin=1 l=20n  $ keeper
Nupxb      up_xb    up_x    vss      vss nmos_rvt nfin=1 l=20n  $ keeper drive, minimum
Npupxb     up_xb    up_x    vdd      vdd pmos_rvt nfin=1 l=20n  $ keeper drive, minimum

* up state, set on the rising edge of ref
Npupy_x    up_y     up_x    vdd      vdd pmos_rvt nfin=4 l=20n  $ fast clear, charges y with its wire
Npupy_clk  up_j     ref     vdd      vdd pmos_rvt nfin=1 l=20n  $ keeper
Npupy_keep up_y     up_on   up_j     vdd pmos_rvt nfin=1 l=20n  $ keeper
Nupy_x     up_y     up_x    up_q     vss nmos_rvt nfin=2 l=20n  $ fast set
Nupy_clk   up_q     ref     vss      vss nmos_rvt nfin=2 l=20n  $ fast set
Nupy_keep  up_q     up_on   vss      vss nmos_rvt nfin=1 l=20n  $ keeper
Nupon      up_on    up_y    vss      vss nmos_rvt nfin=2 l=20n  $ drives reset gate and output
Npupon     up_on    up_y    vdd      vdd pmos_rvt nfin=2 l=20n  $ drives reset gate and output

* up outputs, two stages on each side
Nuppass    up_t     vdd     up_y     vss nmos_rvt nfin=2 l=20n  $ matches one inverter delay
Npuppass   up_t     vss     up_y     vdd pmos_rvt nfin=2 l=20n  $ matches one inverter delay
Nupout     up       up_t    vss      vss nmos_rvt nfin=6 l=20n  $ drives a steering switch gate
Npupout    up       up_t    vdd      vdd pmos_rvt nfin=6 l=20n  $ drives a steering switch gate
Nupoutb    upb      up_on   vss      vss nmos_rvt nfin=6 l=20n  $ drives a steering switch gate
Npupoutb   upb      up_on   vdd      vdd pmos_rvt nfin=6 l=20n  $ drives a steering switch gate

* ---------------------------------------------------------------------
* Down half
* ---------------------------------------------------------------------

* dn latch, set low by reset, released while fb is low
Npdnx_rst  dn_m     reset   vdd      vdd pmos_rvt nfin=2 l=20n  $ stacked pull-up
Npdnx_clk  dn_x     fb      dn_m     vdd pmos_rvt nfin=2 l=20n  $ stacked pull-up
Npdnx_keep dn_x     dn_xb   dn_m     vdd pmos_rvt nfin=1 l=20n  $ keeper
Ndnx_rst   dn_x     reset   vss      vss nmos_rvt nfin=3 l=20n  $ reset pull-down, clears x in one short edge
Ndnx_clk   dn_x     fb      dn_k     vss nmos_rvt nfin=1 l=20n  $ keeper
Ndnx_keep  dn_k     dn_xb   vss      vss nmos_rvt nfin=1 l=20n  $ keeper
Ndnxb      dn_xb    dn_x    vss      vss nmos_rvt nfin=1 l=20n  $ keeper drive, minimum
Npdnxb     dn_xb    dn_x    vdd      vdd pmos_rvt nfin=1 l=20n  $ keeper drive, minimum

* dn state, set on the rising edge of fb
Npdny_x    dn_y     dn_x    vdd      vdd pmos_rvt nfin=4 l=20n  $ fast clear, charges y with its wire
Npdny_clk  dn_j     fb      vdd      vdd pmos_rvt nfin=1 l=20n  $ keeper
Npdny_keep dn_y     dn_on   dn_j     vdd pmos_rvt nfin=1 l=20n  $ keeper
Ndny_x     dn_y     dn_x    dn_q     vss nmos_rvt nfin=2 l=20n  $ fast set
Ndny_clk   dn_q     fb      vss      vss nmos_rvt nfin=2 l=20n  $ fast set
Ndny_keep  dn_q     dn_on   vss      vss nmos_rvt nfin=1 l=20n  $ keeper
Ndnon      dn_on    dn_y    vss      vss nmos_rvt nfin=2 l=20n  $ drives reset gate and output
Npdnon     dn_on    dn_y    vdd      vdd pmos_rvt nfin=2 l=20n  $ drives reset gate and output

* dn outputs, two stages on each side
Ndnpass    dn_t     vdd     dn_y     vss nmos_rvt nfin=2 l=20n  $ matches one inverter delay
Npdnpass   dn_t     vss     dn_y     vdd pmos_rvt nfin=2 l=20n  $ matches one inverter delay
Ndnout     dn       dn_t    vss      vss nmos_rvt nfin=6 l=20n  $ drives a steering switch gate
Npdnout    dn       dn_t    vdd      vdd pmos_rvt nfin=6 l=20n  $ drives a steering switch gate
Ndnoutb    dnb      dn_on   vss      vss nmos_rvt nfin=6 l=20n  $ drives a steering switch gate
Npdnoutb   dnb      dn_on   vdd      vdd pmos_rvt nfin=6 l=20n  $ drives a steering switch gate

* ---------------------------------------------------------------------
* Reset
* ---------------------------------------------------------------------
* The AND of both states is delayed by three inverters so that up and
* dn both reach full swing at the pump switches before they clear. The
* path is built of slvt devices, whose delay moves less from ff to ss
* than that of rvt. The two middle stages stay at one fin, so that their
* delay still grows with wire load, as the output edges into the pump's
* switch gates do.

Nnand_up   reset_b  up_on   nand_mid vss nmos_slvt nfin=2 l=20n  $ series pair, falls like one fin
Nnand_dn   nand_mid dn_on   vss      vss nmos_slvt nfin=2 l=20n  $ series pair, falls like one fin
Npnand_up  reset_b  up_on   vdd      vdd pmos_slvt nfin=1 l=20n  $ minimum, rises after the on-time
Npnand_dn  reset_b  dn_on   vdd      vdd pmos_slvt nfin=1 l=20n  $ minimum, rises after the on-time
Ndelay1    delay1   reset_b vss      vss nmos_slvt nfin=1 l=20n  $ minimum, sets the reset delay
Npdelay1   delay1   reset_b vdd      vdd pmos_slvt nfin=1 l=20n  $ minimum, sets the reset delay
Ndelay2    delay2   delay1  vss      vss nmos_slvt nfin=1 l=20n  $ minimum, sets the reset delay
Npdelay2   delay2   delay1  vdd      vdd pmos_slvt nfin=1 l=20n  $ minimum, sets the reset delay
Ndelay3    reset    delay2  vss      vss nmos_slvt nfin=2 l=20n  $ drives ten fins of reset gates
Npdelay3   reset    delay2  vdd      vdd pmos_slvt nfin=2 l=20n  $ drives ten fins of reset gates

* ---------------------------------------------------------------------
* Wire loads
* ---------------------------------------------------------------------

Cw_up_m     up_m     vss {0.15f*wire_scale}
Cw_up_x     up_x     vss {0.15f*wire_scale}
Cw_up_k     up_k     vss {0.15f*wire_scale}
Cw_up_xb    up_xb    vss {0.15f*wire_scale}
Cw_up_y     up_y     vss {0.15f*wire_scale}
Cw_up_j     up_j     vss {0.15f*wire_scale}
Cw_up_q     up_q     vss {0.15f*wire_scale}
Cw_up_on    up_on    vss {0.15f*wire_scale}
Cw_up_t     up_t     vss {0.15f*wire_scale}
Cw_dn_m     dn_m     vss {0.15f*wire_scale}
Cw_dn_x     dn_x     vss {0.15f*wire_scale}
Cw_dn_k     dn_k     vss {0.15f*wire_scale}
Cw_dn_xb    dn_xb    vss {0.15f*wire_scale}
Cw_dn_y     dn_y     vss {0.15f*wire_scale}
Cw_dn_j     dn_j     vss {0.15f*wire_scale}
Cw_dn_q     dn_q     vss {0.15f*wire_scale}
Cw_dn_on    dn_on    vss {0.15f*wire_scale}
Cw_dn_t     dn_t     vss {0.15f*wire_scale}
Cw_nand_mid nand_mid vss {0.15f*wire_scale}
Cw_reset_b  reset_b  vss {0.15f*wire_scale}
Cw_delay1   delay1   vss {0.15f*wire_scale}
Cw_delay2   delay2   vss {0.15f*wire_scale}
Cw_reset    reset    vss {0.15f*wire_scale}

.ends pfd
