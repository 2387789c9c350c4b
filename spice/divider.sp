* ======================================================================
* divider.sp : pulse-swallow divider, prescaler with P and S counters
* ======================================================================

.subckt divider vdd vss clk p0 p1 p2 s0 s1 fb
xpre       vdd vss clk swallow pout prescaler
xs_counter vdd vss pout load s0 s1 swallow s_counter
xp_counter vdd vss pout p0 p1 p2 load fb p_counter

* nets between blocks
Cw_pout    pout    vss {1f*wire_scale}
Cw_swallow swallow vss {1f*wire_scale}
Cw_load    load    vss {1f*wire_scale}
Cw_fb      fb      vss {1f*wire_scale}
.ends divider
