* -----------------------------------------------------------------------------
* tspc_div2.sp   True single-phase divide-by-two
* -----------------------------------------------------------------------------
.subckt tspc_div2 vdd vss clk out

* Input stage, transparent while clk is low
Np1 n1  fb  vdd vdd pmos_lvt nfin=2 l=20n  $ series pair, matches pull-down
Np2 x   clk n1  vdd pmos_lvt nfin=1 l=20n  $ one fin, holds the clock load to seven fins
Nn1 x   fb  vss vss nmos_lvt nfin=1 l=20n  $ single pull-down

* Precharged stage
* out falls through y and fb but rises through fb alone. The evaluate
* stack is three fins wide so that both edges leave the clock within
* 0.35 ps of each other at every corner.
Np3 y   clk vdd vdd pmos_lvt nfin=1 l=20n  $ one fin, still precharges within half a cycle at 16 GHz
Nn2 y   x   n2  vss nmos_lvt nfin=3 l=20n  $ evaluate stack, matches the falling output edge
Nn3 n2  clk vss vss nmos_lvt nfin=3 l=20n  $ evaluate stack, widened with Nn2 because Nn2 alone left 2.4 ps

* Output stage
Np4 fb  y   vdd vdd pmos_lvt nfin=3 l=20n  $ wider to balance the two-stage rising path
Nn4 fb  clk n3  vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Nn5 n3  y   vss vss nmos_lvt nfin=2 l=20n  $ evaluate stack

* Output buffer
Np6 out fb  vdd vdd pmos_lvt nfin=3 l=20n  $ drives the quadrature clock and 1 fF wire
Nn6 out fb  vss vss nmos_lvt nfin=3 l=20n  $ drives the quadrature clock and 1 fF wire

* Wire loads
Cw_n1 n1 vss {0.15f*wire_scale}
Cw_x  x  vss {0.15f*wire_scale}
Cw_y  y  vss {0.15f*wire_scale}
Cw_n2 n2 vss {0.15f*wire_scale}
Cw_fb fb vss {0.15f*wire_scale}
Cw_n3 n3 vss {0.15f*wire_scale}

.ends tspc_div2
