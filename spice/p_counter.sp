* ======================================================================
* p_counter.sp : P counter with load and fb
* ======================================================================

.subckt p_counter vdd vss pout p0 p1 p2 load fb

* ----------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------
* Every flip-flop is a static transmission-gate master-slave, so the state
* holds however slowly pout runs.
Nck_inv1_p        ckb                  pout            vdd                  vdd pmos_rvt nfin=3 l=20n  $ drives ckb of every flip-flop
Nck_inv1_n        ckb                  pout            vss                  vss nmos_rvt nfin=3 l=20n  $ drives ckb of every flip-flop
Nck_inv2_p        ck                   ckb             vdd                  vdd pmos_rvt nfin=3 l=20n  $ drives ck of every flip-flop
Nck_inv2_n        ck                   ckb             vss                  vss nmos_rvt nfin=3 l=20n  $ drives ck of every flip-flop

* ----------------------------------------------------------------------
* Decrement
* ----------------------------------------------------------------------
Ndec1_aoi_pa1     dec1_aoi_pstack      count1          vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec1_aoi_pa2     dec1_aoi_pstack      count0_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec1_aoi_pb1     dec1                 count1_b        dec1_aoi_pstack      vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec1_aoi_pb2     dec1                 count0          dec1_aoi_pstack      vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec1_aoi_na1     dec1                 count1          dec1_aoi_nstacka     vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec1_aoi_na2     dec1_aoi_nstacka     count0_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec1_aoi_nb1     dec1                 count1_b        dec1_aoi_nstackb     vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec1_aoi_nb2     dec1_aoi_nstackb     count0          vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nlow_nor_pa       low_nor_stack        count1          vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nlow_nor_pb       low_zero             count0          low_nor_stack        vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nlow_nor_na       low_zero             count1          vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nlow_nor_nb       low_zero             count0          vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nlow_nand_pa      low_any              count1_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nlow_nand_pb      low_any              count0_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nlow_nand_na      low_any              count1_b        low_nand_stack       vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nlow_nand_nb      low_nand_stack       count0_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec2_aoi_pa1     dec2_aoi_pstack      count2          vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec2_aoi_pa2     dec2_aoi_pstack      low_zero        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec2_aoi_pb1     dec2                 count2_b        dec2_aoi_pstack      vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec2_aoi_pb2     dec2                 low_any         dec2_aoi_pstack      vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec2_aoi_na1     dec2                 count2          dec2_aoi_nstacka     vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec2_aoi_na2     dec2_aoi_nstacka     low_zero        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec2_aoi_nb1     dec2                 count2_b        dec2_aoi_nstackb     vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ndec2_aoi_nb2     dec2_aoi_nstackb     low_any         vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack

* ----------------------------------------------------------------------
* Count register
* ----------------------------------------------------------------------
* The flip-flops hold the complement of the count. The counter steps down to 1
* and reloads P on the edge that ends the load period, so a count of 0 wraps
* to 7 and still reaches the terminal count.
Nnext0_aoi_pa1    next0_aoi_pstack     load            vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_pa2    next0_aoi_pstack     p0              vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_pb1    next0_b              load_b          next0_aoi_pstack     vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_pb2    next0_b              count0_b        next0_aoi_pstack     vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_na1    next0_b              load            next0_aoi_nstacka    vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_na2    next0_aoi_nstacka    p0              vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_nb1    next0_b              load_b          next0_aoi_nstackb    vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_nb2    next0_aoi_nstackb    count0_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack

* count0 flip-flop
Ncount0_in_n      count0_master        ckb             next0_b              vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount0_in_p      count0_master        ck              next0_b              vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount0_inv1_p    count0_master_b      count0_master   vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ncount0_inv1_n    count0_master_b      count0_master   vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ncount0_inv2_p    count0_master_fb     count0_master_b vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount0_inv2_n    count0_master_fb     count0_master_b vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount0_hold_n    count0_master        ck              count0_master_fb     vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount0_hold_p    count0_master        ckb             count0_master_fb     vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount0_pass_n    count0_slave         ck              count0_master_b      vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount0_pass_p    count0_slave         ckb             count0_master_b      vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount0_inv3_p    count0_b             count0_slave    vdd                  vdd pmos_rvt nfin=2 l=20n  $ drives the next-state gates
Ncount0_inv3_n    count0_b             count0_slave    vss                  vss nmos_rvt nfin=2 l=20n  $ drives the next-state gates
Ncount0_inv4_p    count0_slave_fb      count0_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount0_inv4_n    count0_slave_fb      count0_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount0_keep_n    count0_slave         ckb             count0_slave_fb      vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount0_keep_p    count0_slave         ck              count0_slave_fb      vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount0_inv_p     count0               count0_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ncount0_inv_n     count0               count0_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_pa1    next1_aoi_pstack     load            vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_pa2    next1_aoi_pstack     p1              vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_pb1    next1_b              load_b          next1_aoi_pstack     vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_pb2    next1_b              dec1            next1_aoi_pstack     vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_na1    next1_b              load            next1_aoi_nstacka    vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_na2    next1_aoi_nstacka    p1              vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_nb1    next1_b              load_b          next1_aoi_nstackb    vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_nb2    next1_aoi_nstackb    dec1            vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack

* count1 flip-flop
Ncount1_in_n      count1_master        ckb             next1_b              vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount1_in_p      count1_master        ck              next1_b              vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount1_inv1_p    count1_master_b      count1_master   vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ncount1_inv1_n    count1_master_b      count1_master   vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ncount1_inv2_p    count1_master_fb     count1_master_b vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount1_inv2_n    count1_master_fb     count1_master_b vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount1_hold_n    count1_master        ck              count1_master_fb     vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount1_hold_p    count1_master        ckb             count1_master_fb     vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount1_pass_n    count1_slave         ck              count1_master_b      vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount1_pass_p    count1_slave         ckb             count1_master_b      vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount1_inv3_p    count1_b             count1_slave    vdd                  vdd pmos_rvt nfin=2 l=20n  $ drives the next-state gates
Ncount1_inv3_n    count1_b             count1_slave    vss                  vss nmos_rvt nfin=2 l=20n  $ drives the next-state gates
Ncount1_inv4_p    count1_slave_fb      count1_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount1_inv4_n    count1_slave_fb      count1_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount1_keep_n    count1_slave         ckb             count1_slave_fb      vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount1_keep_p    count1_slave         ck              count1_slave_fb      vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount1_inv_p     count1               count1_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ncount1_inv_n     count1               count1_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_aoi_pa1    next2_aoi_pstack     load            vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_aoi_pa2    next2_aoi_pstack     p2              vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_aoi_pb1    next2_b              load_b          next2_aoi_pstack     vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_aoi_pb2    next2_b              dec2            next2_aoi_pstack     vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_aoi_na1    next2_b              load            next2_aoi_nstacka    vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_aoi_na2    next2_aoi_nstacka    p2              vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_aoi_nb1    next2_b              load_b          next2_aoi_nstackb    vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_aoi_nb2    next2_aoi_nstackb    dec2            vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack

* count2 flip-flop
Ncount2_in_n      count2_master        ckb             next2_b              vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount2_in_p      count2_master        ck              next2_b              vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount2_inv1_p    count2_master_b      count2_master   vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ncount2_inv1_n    count2_master_b      count2_master   vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ncount2_inv2_p    count2_master_fb     count2_master_b vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount2_inv2_n    count2_master_fb     count2_master_b vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount2_hold_n    count2_master        ck              count2_master_fb     vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount2_hold_p    count2_master        ckb             count2_master_fb     vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount2_pass_n    count2_slave         ck              count2_master_b      vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount2_pass_p    count2_slave         ckb             count2_master_b      vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Ncount2_inv3_p    count2_b             count2_slave    vdd                  vdd pmos_rvt nfin=2 l=20n  $ drives the next-state gates
Ncount2_inv3_n    count2_b             count2_slave    vss                  vss nmos_rvt nfin=2 l=20n  $ drives the next-state gates
Ncount2_inv4_p    count2_slave_fb      count2_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount2_inv4_n    count2_slave_fb      count2_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount2_keep_n    count2_slave         ckb             count2_slave_fb      vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount2_keep_p    count2_slave         ck              count2_slave_fb      vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Ncount2_inv_p     count2               count2_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Ncount2_inv_n     count2               count2_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack

* ----------------------------------------------------------------------
* Terminal count
* ----------------------------------------------------------------------
* load is high for the pout period in which the count is 1.
Nterminal_nand_pa terminal_b           count2_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nterminal_nand_pb terminal_b           count1          vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nterminal_nand_pc terminal_b           count0_b        vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nterminal_nand_na terminal_b           count2_b        terminal_nand_stack1 vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nterminal_nand_nb terminal_nand_stack1 count1          terminal_nand_stack2 vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nterminal_nand_nc terminal_nand_stack2 count0_b        vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack

* reload flip-flop
Nreload_in_n      reload_master        ckb             terminal_b           vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nreload_in_p      reload_master        ck              terminal_b           vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nreload_inv1_p    reload_master_b      reload_master   vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nreload_inv1_n    reload_master_b      reload_master   vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nreload_inv2_p    reload_master_fb     reload_master_b vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nreload_inv2_n    reload_master_fb     reload_master_b vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nreload_hold_n    reload_master        ck              reload_master_fb     vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nreload_hold_p    reload_master        ckb             reload_master_fb     vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nreload_pass_n    reload_slave         ck              reload_master_b      vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nreload_pass_p    reload_slave         ckb             reload_master_b      vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nreload_inv3_p    load_b               reload_slave    vdd                  vdd pmos_rvt nfin=2 l=20n  $ drives the next-state gates and fb flip-flop
Nreload_inv3_n    load_b               reload_slave    vss                  vss nmos_rvt nfin=2 l=20n  $ drives the next-state gates and fb flip-flop
Nreload_inv4_p    reload_slave_fb      load_b          vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nreload_inv4_n    reload_slave_fb      load_b          vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nreload_keep_n    reload_slave         ckb             reload_slave_fb      vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nreload_keep_p    reload_slave         ck              reload_slave_fb      vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nload_inv_p       load                 load_b          vdd                  vdd pmos_rvt nfin=2 l=20n  $ drives the 1 fF net and six gates
Nload_inv_n       load                 load_b          vss                  vss nmos_rvt nfin=2 l=20n  $ drives the 1 fF net and six gates

* ----------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------
* fb is load delayed by one pout period, so it rises on the load edge that
* takes P and S. An fb edge at the start of the load period would put that
* period, and at N = 19 its advance, into the next fb period.

* retime flip-flop
Nretime_in_n      retime_master        ckb             load_b               vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nretime_in_p      retime_master        ck              load_b               vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nretime_inv1_p    retime_master_b      retime_master   vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nretime_inv1_n    retime_master_b      retime_master   vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nretime_inv2_p    retime_master_fb     retime_master_b vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nretime_inv2_n    retime_master_fb     retime_master_b vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nretime_hold_n    retime_master        ck              retime_master_fb     vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nretime_hold_p    retime_master        ckb             retime_master_fb     vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nretime_pass_n    retime_slave         ck              retime_master_b      vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nretime_pass_p    retime_slave         ckb             retime_master_b      vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nretime_inv3_p    fb_b                 retime_slave    vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum
Nretime_inv3_n    fb_b                 retime_slave    vss                  vss nmos_rvt nfin=1 l=20n  $ minimum
Nretime_inv4_p    retime_slave_fb      fb_b            vdd                  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nretime_inv4_n    retime_slave_fb      fb_b            vss                  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nretime_keep_n    retime_slave         ckb             retime_slave_fb      vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nretime_keep_p    retime_slave         ck              retime_slave_fb      vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nfb_inv_p         fb                   fb_b            vdd                  vdd pmos_rvt nfin=2 l=20n  $ drives the 1 fF net and the PFD
Nfb_inv_n         fb                   fb_b            vss                  vss nmos_rvt nfin=2 l=20n  $ drives the 1 fF net and the PFD

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
Cw_ckb                  ckb                  vss {0.15f*wire_scale}
Cw_ck                   ck                   vss {0.15f*wire_scale}
Cw_dec1_aoi_pstack      dec1_aoi_pstack      vss {0.15f*wire_scale}
Cw_count1               count1               vss {0.15f*wire_scale}
Cw_count0_b             count0_b             vss {0.15f*wire_scale}
Cw_dec1                 dec1                 vss {0.15f*wire_scale}
Cw_count1_b             count1_b             vss {0.15f*wire_scale}
Cw_count0               count0               vss {0.15f*wire_scale}
Cw_dec1_aoi_nstacka     dec1_aoi_nstacka     vss {0.15f*wire_scale}
Cw_dec1_aoi_nstackb     dec1_aoi_nstackb     vss {0.15f*wire_scale}
Cw_low_nor_stack        low_nor_stack        vss {0.15f*wire_scale}
Cw_low_zero             low_zero             vss {0.15f*wire_scale}
Cw_low_any              low_any              vss {0.15f*wire_scale}
Cw_low_nand_stack       low_nand_stack       vss {0.15f*wire_scale}
Cw_dec2_aoi_pstack      dec2_aoi_pstack      vss {0.15f*wire_scale}
Cw_count2               count2               vss {0.15f*wire_scale}
Cw_dec2                 dec2                 vss {0.15f*wire_scale}
Cw_count2_b             count2_b             vss {0.15f*wire_scale}
Cw_dec2_aoi_nstacka     dec2_aoi_nstacka     vss {0.15f*wire_scale}
Cw_dec2_aoi_nstackb     dec2_aoi_nstackb     vss {0.15f*wire_scale}
Cw_next0_aoi_pstack     next0_aoi_pstack     vss {0.15f*wire_scale}
Cw_next0_b              next0_b              vss {0.15f*wire_scale}
Cw_load_b               load_b               vss {0.15f*wire_scale}
Cw_next0_aoi_nstacka    next0_aoi_nstacka    vss {0.15f*wire_scale}
Cw_next0_aoi_nstackb    next0_aoi_nstackb    vss {0.15f*wire_scale}
Cw_count0_master        count0_master        vss {0.15f*wire_scale}
Cw_count0_master_b      count0_master_b      vss {0.15f*wire_scale}
Cw_count0_master_fb     count0_master_fb     vss {0.15f*wire_scale}
Cw_count0_slave         count0_slave         vss {0.15f*wire_scale}
Cw_count0_slave_fb      count0_slave_fb      vss {0.15f*wire_scale}
Cw_next1_aoi_pstack     next1_aoi_pstack     vss {0.15f*wire_scale}
Cw_next1_b              next1_b              vss {0.15f*wire_scale}
Cw_next1_aoi_nstacka    next1_aoi_nstacka    vss {0.15f*wire_scale}
Cw_next1_aoi_nstackb    next1_aoi_nstackb    vss {0.15f*wire_scale}
Cw_count1_master        count1_master        vss {0.15f*wire_scale}
Cw_count1_master_b      count1_master_b      vss {0.15f*wire_scale}
Cw_count1_master_fb     count1_master_fb     vss {0.15f*wire_scale}
Cw_count1_slave         count1_slave         vss {0.15f*wire_scale}
Cw_count1_slave_fb      count1_slave_fb      vss {0.15f*wire_scale}
Cw_next2_aoi_pstack     next2_aoi_pstack     vss {0.15f*wire_scale}
Cw_next2_b              next2_b              vss {0.15f*wire_scale}
Cw_next2_aoi_nstacka    next2_aoi_nstacka    vss {0.15f*wire_scale}
Cw_next2_aoi_nstackb    next2_aoi_nstackb    vss {0.15f*wire_scale}
Cw_count2_master        count2_master        vss {0.15f*wire_scale}
Cw_count2_master_b      count2_master_b      vss {0.15f*wire_scale}
Cw_count2_master_fb     count2_master_fb     vss {0.15f*wire_scale}
Cw_count2_slave         count2_slave         vss {0.15f*wire_scale}
Cw_count2_slave_fb      count2_slave_fb      vss {0.15f*wire_scale}
Cw_terminal_b           terminal_b           vss {0.15f*wire_scale}
Cw_terminal_nand_stack1 terminal_nand_stack1 vss {0.15f*wire_scale}
Cw_terminal_nand_stack2 terminal_nand_stack2 vss {0.15f*wire_scale}
Cw_reload_master        reload_master        vss {0.15f*wire_scale}
Cw_reload_master_b      reload_master_b      vss {0.15f*wire_scale}
Cw_reload_master_fb     reload_master_fb     vss {0.15f*wire_scale}
Cw_reload_slave         reload_slave         vss {0.15f*wire_scale}
Cw_reload_slave_fb      reload_slave_fb      vss {0.15f*wire_scale}
Cw_retime_master        retime_master        vss {0.15f*wire_scale}
Cw_retime_master_b      retime_master_b      vss {0.15f*wire_scale}
Cw_retime_master_fb     retime_master_fb     vss {0.15f*wire_scale}
Cw_retime_slave         retime_slave         vss {0.15f*wire_scale}
Cw_fb_b                 fb_b                 vss {0.15f*wire_scale}
Cw_retime_slave_fb      retime_slave_fb      vss {0.15f*wire_scale}

.ends p_counter
