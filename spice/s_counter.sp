* ======================================================================
* s_counter.sp : S counter, swallow for S prescaler periods
* ======================================================================

.subckt s_counter vdd vss pout load s0 s1 swallow

* ----------------------------------------------------------------------
* Clock buffer
* ----------------------------------------------------------------------
* Every flip-flop is a static transmission-gate master-slave, so the state
* holds however slowly pout runs.
Nck_inv1_p     ckb               pout            vdd               vdd pmos_rvt nfin=2 l=20n  $ drives ckb of every flip-flop
Nck_inv1_n     ckb               pout            vss               vss nmos_rvt nfin=2 l=20n  $ drives ckb of every flip-flop
Nck_inv2_p     ck                ckb             vdd               vdd pmos_rvt nfin=2 l=20n  $ drives ck of every flip-flop
Nck_inv2_n     ck                ckb             vss               vss nmos_rvt nfin=2 l=20n  $ drives ck of every flip-flop

* ----------------------------------------------------------------------
* Code decode
* ----------------------------------------------------------------------
Ncode_nor_pa   code_nor_stack    s0              vdd               vdd pmos_rvt nfin=1 l=20n  $ static code
Ncode_nor_pb   code_zero         s1              code_nor_stack    vdd pmos_rvt nfin=1 l=20n  $ static code
Ncode_nor_na   code_zero         s0              vss               vss nmos_rvt nfin=1 l=20n  $ static code
Ncode_nor_nb   code_zero         s1              vss               vss nmos_rvt nfin=1 l=20n  $ static code
Ncode_inv_p    code_any          code_zero       vdd               vdd pmos_rvt nfin=1 l=20n  $ static code
Ncode_inv_n    code_any          code_zero       vss               vss nmos_rvt nfin=1 l=20n  $ static code

* ----------------------------------------------------------------------
* Thermometer shift register
* ----------------------------------------------------------------------
* load writes the thermometer code of S and the stages then shift towards
* swallow. The register is empty again before the next load because P is at
* least 4, so an OR stands in for the load multiplexer.
Nnext2_nand_pa next2_b           load            vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_nand_pb next2_b           s0              vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_nand_pc next2_b           s1              vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_nand_na next2_b           load            next2_nand_stack1 vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_nand_nb next2_nand_stack1 s0              next2_nand_stack2 vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext2_nand_nc next2_nand_stack2 s1              vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack

* stage2 flip-flop
Nstage2_in_n   stage2_master     ckb             next2_b           vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage2_in_p   stage2_master     ck              next2_b           vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage2_inv1_p stage2_master_b   stage2_master   vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nstage2_inv1_n stage2_master_b   stage2_master   vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nstage2_inv2_p stage2_master_fb  stage2_master_b vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage2_inv2_n stage2_master_fb  stage2_master_b vss               vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage2_hold_n stage2_master     ck              stage2_master_fb  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage2_hold_p stage2_master     ckb             stage2_master_fb  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage2_pass_n stage2_slave      ck              stage2_master_b   vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage2_pass_p stage2_slave      ckb             stage2_master_b   vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage2_inv3_p stage2_b          stage2_slave    vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum
Nstage2_inv3_n stage2_b          stage2_slave    vss               vss nmos_rvt nfin=1 l=20n  $ minimum
Nstage2_inv4_p stage2_slave_fb   stage2_b        vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage2_inv4_n stage2_slave_fb   stage2_b        vss               vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage2_keep_n stage2_slave      ckb             stage2_slave_fb   vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage2_keep_p stage2_slave      ck              stage2_slave_fb   vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage2_inv_p  stage2            stage2_b        vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nstage2_inv_n  stage2            stage2_b        vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_pa1 next1_aoi_pstack  load            vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_pa2 next1_aoi_pstack  s1              vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_pb  next1_b           stage2          next1_aoi_pstack  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_na1 next1_b           load            next1_aoi_nstack  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_na2 next1_aoi_nstack  s1              vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext1_aoi_nb  next1_b           stage2          vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack

* stage1 flip-flop
Nstage1_in_n   stage1_master     ckb             next1_b           vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage1_in_p   stage1_master     ck              next1_b           vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage1_inv1_p stage1_master_b   stage1_master   vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nstage1_inv1_n stage1_master_b   stage1_master   vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nstage1_inv2_p stage1_master_fb  stage1_master_b vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage1_inv2_n stage1_master_fb  stage1_master_b vss               vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage1_hold_n stage1_master     ck              stage1_master_fb  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage1_hold_p stage1_master     ckb             stage1_master_fb  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage1_pass_n stage1_slave      ck              stage1_master_b   vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage1_pass_p stage1_slave      ckb             stage1_master_b   vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage1_inv3_p stage1_b          stage1_slave    vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum
Nstage1_inv3_n stage1_b          stage1_slave    vss               vss nmos_rvt nfin=1 l=20n  $ minimum
Nstage1_inv4_p stage1_slave_fb   stage1_b        vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage1_inv4_n stage1_slave_fb   stage1_b        vss               vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage1_keep_n stage1_slave      ckb             stage1_slave_fb   vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage1_keep_p stage1_slave      ck              stage1_slave_fb   vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage1_inv_p  stage1            stage1_b        vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nstage1_inv_n  stage1            stage1_b        vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_pa1 next0_aoi_pstack  load            vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_pa2 next0_aoi_pstack  code_any        vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_pb  next0_b           stage1          next0_aoi_pstack  vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_na1 next0_b           load            next0_aoi_nstack  vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_na2 next0_aoi_nstack  code_any        vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nnext0_aoi_nb  next0_b           stage1          vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack

* stage0 flip-flop
Nstage0_in_n   stage0_master     ckb             next0_b           vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage0_in_p   stage0_master     ck              next0_b           vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage0_inv1_p stage0_master_b   stage0_master   vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nstage0_inv1_n stage0_master_b   stage0_master   vss               vss nmos_rvt nfin=1 l=20n  $ minimum, ample slack
Nstage0_inv2_p stage0_master_fb  stage0_master_b vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage0_inv2_n stage0_master_fb  stage0_master_b vss               vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage0_hold_n stage0_master     ck              stage0_master_fb  vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage0_hold_p stage0_master     ckb             stage0_master_fb  vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage0_pass_n stage0_slave      ck              stage0_master_b   vss nmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage0_pass_p stage0_slave      ckb             stage0_master_b   vdd pmos_rvt nfin=1 l=20n  $ minimum pass gate
Nstage0_inv3_p stage0_b          stage0_slave    vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum
Nstage0_inv3_n stage0_b          stage0_slave    vss               vss nmos_rvt nfin=1 l=20n  $ minimum
Nstage0_inv4_p stage0_slave_fb   stage0_b        vdd               vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage0_inv4_n stage0_slave_fb   stage0_b        vss               vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage0_keep_n stage0_slave      ckb             stage0_slave_fb   vss nmos_rvt nfin=1 l=20n  $ minimum, keeper
Nstage0_keep_p stage0_slave      ck              stage0_slave_fb   vdd pmos_rvt nfin=1 l=20n  $ minimum, keeper

* ----------------------------------------------------------------------
* Output
* ----------------------------------------------------------------------
Nswallow_inv_p swallow           stage0_b        vdd               vdd pmos_rvt nfin=2 l=20n  $ drives the 1 fF net to modulus_control
Nswallow_inv_n swallow           stage0_b        vss               vss nmos_rvt nfin=2 l=20n  $ drives the 1 fF net to modulus_control

* ----------------------------------------------------------------------
* Wire loads
* ----------------------------------------------------------------------
Cw_ckb               ckb               vss {0.15f*wire_scale}
Cw_ck                ck                vss {0.15f*wire_scale}
Cw_code_nor_stack    code_nor_stack    vss {0.15f*wire_scale}
Cw_code_zero         code_zero         vss {0.15f*wire_scale}
Cw_code_any          code_any          vss {0.15f*wire_scale}
Cw_next2_b           next2_b           vss {0.15f*wire_scale}
Cw_next2_nand_stack1 next2_nand_stack1 vss {0.15f*wire_scale}
Cw_next2_nand_stack2 next2_nand_stack2 vss {0.15f*wire_scale}
Cw_stage2_master     stage2_master     vss {0.15f*wire_scale}
Cw_stage2_master_b   stage2_master_b   vss {0.15f*wire_scale}
Cw_stage2_master_fb  stage2_master_fb  vss {0.15f*wire_scale}
Cw_stage2_slave      stage2_slave      vss {0.15f*wire_scale}
Cw_stage2_b          stage2_b          vss {0.15f*wire_scale}
Cw_stage2_slave_fb   stage2_slave_fb   vss {0.15f*wire_scale}
Cw_stage2            stage2            vss {0.15f*wire_scale}
Cw_next1_aoi_pstack  next1_aoi_pstack  vss {0.15f*wire_scale}
Cw_next1_b           next1_b           vss {0.15f*wire_scale}
Cw_next1_aoi_nstack  next1_aoi_nstack  vss {0.15f*wire_scale}
Cw_stage1_master     stage1_master     vss {0.15f*wire_scale}
Cw_stage1_master_b   stage1_master_b   vss {0.15f*wire_scale}
Cw_stage1_master_fb  stage1_master_fb  vss {0.15f*wire_scale}
Cw_stage1_slave      stage1_slave      vss {0.15f*wire_scale}
Cw_stage1_b          stage1_b          vss {0.15f*wire_scale}
Cw_stage1_slave_fb   stage1_slave_fb   vss {0.15f*wire_scale}
Cw_stage1            stage1            vss {0.15f*wire_scale}
Cw_next0_aoi_pstack  next0_aoi_pstack  vss {0.15f*wire_scale}
Cw_next0_b           next0_b           vss {0.15f*wire_scale}
Cw_next0_aoi_nstack  next0_aoi_nstack  vss {0.15f*wire_scale}
Cw_stage0_master     stage0_master     vss {0.15f*wire_scale}
Cw_stage0_master_b   stage0_master_b   vss {0.15f*wire_scale}
Cw_stage0_master_fb  stage0_master_fb  vss {0.15f*wire_scale}
Cw_stage0_slave      stage0_slave      vss {0.15f*wire_scale}
Cw_stage0_b          stage0_b          vss {0.15f*wire_scale}
Cw_stage0_slave_fb   stage0_slave_fb   vss {0.15f*wire_scale}

.ends s_counter
