* -----------------------------------------------------------------------------
* prescaler.sp   Phase-switching divide-by-4/5 prescaler
* -----------------------------------------------------------------------------
.subckt prescaler vdd vss clk swallow pout

* -----------------------------------------------------------------------------
* Blocks
* -----------------------------------------------------------------------------
xdiv  vdd vss clk half tspc_div2
xquad vdd vss half i q ib qb quadrature_div2
xmux  vdd vss i q ib qb advance pout sel0 sel1 phase_mux
xmod  vdd vss i q ib qb sel0 sel1 swallow advance modulus_control

* -----------------------------------------------------------------------------
* Wire loads between blocks
* -----------------------------------------------------------------------------
Cw_half    half    vss {1f*wire_scale}
Cw_i       i       vss {1f*wire_scale}
Cw_q       q       vss {1f*wire_scale}
Cw_ib      ib      vss {1f*wire_scale}
Cw_qb      qb      vss {1f*wire_scale}
Cw_advance advance vss {1f*wire_scale}
Cw_sel0    sel0    vss {1f*wire_scale}
Cw_sel1    sel1    vss {1f*wire_scale}

.ends prescaler
