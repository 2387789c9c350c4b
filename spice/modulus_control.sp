* -----------------------------------------------------------------------------
* modulus_control.sp   Swallow retiming and advance pulse
* -----------------------------------------------------------------------------
.subckt modulus_control vdd vss i q ib qb sel0 sel1 swallow advance

* The retiming clock is the phase after the selected one. The advance
* flip-flop loads armed and not advance, so advance is set by the first clock
* edge of a swallowed period and cleared by the next edge. swallow is captured
* on the falling clock edge, late in the pout period, and acts in the period
* that follows.

* -----------------------------------------------------------------------------
* Pointer inverses
* -----------------------------------------------------------------------------
Np0i s0b     sel0    vdd     vdd pmos_lvt nfin=1 l=20n  $ decode input
Nn0i s0b     sel0    vss     vss nmos_lvt nfin=1 l=20n  $ decode input
Np1i s1b     sel1    vdd     vdd pmos_lvt nfin=1 l=20n  $ decode input
Nn1i s1b     sel1    vss     vss nmos_lvt nfin=1 l=20n  $ decode input

* -----------------------------------------------------------------------------
* Next-phase decode
* -----------------------------------------------------------------------------
* pointer at i, clock from q
Npna pna     sel1    vdd     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Npnb nxi     sel0    pna     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Nnna nxi     sel1    vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down
Nnnb nxi     sel0    vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down

* pointer at q, clock from ib
Npnc pnc     sel1    vdd     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Npnd nxq     s0b     pnc     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Nnnc nxq     sel1    vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down
Nnnd nxq     s0b     vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down

* pointer at ib, clock from qb
Npne pne     s1b     vdd     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Npnf nxib    s0b     pne     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Nnne nxib    s1b     vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down
Nnnf nxib    s0b     vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down

* pointer at qb, clock from i
Npng png     s1b     vdd     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Npnh nxqb    sel0    png     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Nnng nxqb    s1b     vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down
Nnnh nxqb    sel0    vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down

* -----------------------------------------------------------------------------
* Retiming clock selector
* -----------------------------------------------------------------------------
Npa1 pa1     nxi     vdd     vdd pmos_lvt nfin=3 l=20n  $ pull-up pair
Npa2 pa1     q       vdd     vdd pmos_lvt nfin=3 l=20n  $ pull-up pair
Npa3 mxa     nxq     pa1     vdd pmos_lvt nfin=3 l=20n  $ pull-up pair
Npa4 mxa     ib      pa1     vdd pmos_lvt nfin=3 l=20n  $ pull-up pair
Nna1 mxa     nxi     na1     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Nna2 na1     q       vss     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Nna3 mxa     nxq     na3     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Nna4 na3     ib      vss     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Npb1 pb1     nxib    vdd     vdd pmos_lvt nfin=3 l=20n  $ pull-up pair
Npb2 pb1     qb      vdd     vdd pmos_lvt nfin=3 l=20n  $ pull-up pair
Npb3 mxb     nxqb    pb1     vdd pmos_lvt nfin=3 l=20n  $ pull-up pair
Npb4 mxb     i       pb1     vdd pmos_lvt nfin=3 l=20n  $ pull-up pair
Nnb1 mxb     nxib    nb1     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Nnb2 nb1     qb      vss     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Nnb3 mxb     nxqb    nb3     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Nnb4 nb3     i       vss     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Npc1 pc1     block   vdd     vdd pmos_lvt nfin=4 l=20n  $ series with the pair, sized for the rising clock
Npc2 ck      mxa     pc1     vdd pmos_lvt nfin=4 l=20n  $ critical rising edge of the clock
Npc4 ck      mxb     pc1     vdd pmos_lvt nfin=4 l=20n  $ critical rising edge of the clock
Nnc1 ck      mxa     nc1     vss nmos_lvt nfin=2 l=20n  $ stack of two
Nnc2 nc1     mxb     vss     vss nmos_lvt nfin=2 l=20n  $ stack of two
Nnc4 ck      block   vss     vss nmos_lvt nfin=2 l=20n  $ forces the clock low at an advance
Npc3 ckn     ck      vdd     vdd pmos_lvt nfin=1 l=20n  $ inverted clock for the swallow flip-flop
Nnc3 ckn     ck      vss     vss nmos_lvt nfin=1 l=20n  $ inverted clock for the swallow flip-flop

* -----------------------------------------------------------------------------
* Clock block from advance until the pointer has moved
* -----------------------------------------------------------------------------
* The retiming clock is held low from each advance until the pointer is seen to
* differ from its copy taken before the advance. Its next rising edge then
* comes from the new next phase, whether the pointer moved before or after that
* phase rose, and it always clears advance.
Npv1 advb    advance vdd     vdd pmos_lvt nfin=1 l=20n  $ latch clock
Nnv1 advb    advance vss     vss nmos_lvt nfin=1 l=20n  $ latch clock
Nnl0 pl0     advb    sel0    vss nmos_lvt nfin=1 l=20n  $ copy pass gate, open while advance is low
Npl0 pl0     advance sel0    vdd pmos_lvt nfin=1 l=20n  $ copy pass gate
Npl1 pl0b    pl0     vdd     vdd pmos_lvt nfin=1 l=20n  $ copy inverter
Nnl1 pl0b    pl0     vss     vss nmos_lvt nfin=1 l=20n  $ copy inverter
Npl2 pl0f    pl0b    vdd     vdd pmos_rvt nfin=1 l=20n  $ copy feedback
Nnl2 pl0f    pl0b    vss     vss nmos_rvt nfin=1 l=20n  $ copy feedback
Nnl3 pl0     advance pl0f    vss nmos_rvt nfin=1 l=20n  $ copy feedback gate
Npl3 pl0     advb    pl0f    vdd pmos_rvt nfin=1 l=20n  $ copy feedback gate
Nnl4 pl1     advb    sel1    vss nmos_lvt nfin=1 l=20n  $ copy pass gate, open while advance is low
Npl4 pl1     advance sel1    vdd pmos_lvt nfin=1 l=20n  $ copy pass gate
Npl5 pl1b    pl1     vdd     vdd pmos_lvt nfin=1 l=20n  $ copy inverter
Nnl5 pl1b    pl1     vss     vss nmos_lvt nfin=1 l=20n  $ copy inverter
Npl6 pl1f    pl1b    vdd     vdd pmos_rvt nfin=1 l=20n  $ copy feedback
Nnl6 pl1f    pl1b    vss     vss nmos_rvt nfin=1 l=20n  $ copy feedback
Nnl7 pl1     advance pl1f    vss nmos_rvt nfin=1 l=20n  $ copy feedback gate
Npl7 pl1     advb    pl1f    vdd pmos_rvt nfin=1 l=20n  $ copy feedback gate

* bit 0 unchanged (XNOR)
Npe1 pe1     sel0    vdd     vdd pmos_lvt nfin=1 l=20n  $ XNOR pull-up
Npe2 pe1     pl0b    vdd     vdd pmos_lvt nfin=1 l=20n  $ XNOR pull-up
Npe3 same0   s0b     pe1     vdd pmos_lvt nfin=1 l=20n  $ XNOR pull-up
Npe4 same0   pl0     pe1     vdd pmos_lvt nfin=1 l=20n  $ XNOR pull-up
Nne1 same0   sel0    ne1     vss nmos_lvt nfin=1 l=20n  $ XNOR pull-down
Nne2 ne1     pl0b    vss     vss nmos_lvt nfin=1 l=20n  $ XNOR pull-down
Nne3 same0   s0b     ne3     vss nmos_lvt nfin=1 l=20n  $ XNOR pull-down
Nne4 ne3     pl0     vss     vss nmos_lvt nfin=1 l=20n  $ XNOR pull-down

* bit 1 unchanged (XNOR)
Npe5 pe5     sel1    vdd     vdd pmos_lvt nfin=1 l=20n  $ XNOR pull-up
Npe6 pe5     pl1b    vdd     vdd pmos_lvt nfin=1 l=20n  $ XNOR pull-up
Npe7 same1   s1b     pe5     vdd pmos_lvt nfin=1 l=20n  $ XNOR pull-up
Npe8 same1   pl1     pe5     vdd pmos_lvt nfin=1 l=20n  $ XNOR pull-up
Nne5 same1   sel1    ne5     vss nmos_lvt nfin=1 l=20n  $ XNOR pull-down
Nne6 ne5     pl1b    vss     vss nmos_lvt nfin=1 l=20n  $ XNOR pull-down
Nne7 same1   s1b     ne7     vss nmos_lvt nfin=1 l=20n  $ XNOR pull-down
Nne8 ne7     pl1     vss     vss nmos_lvt nfin=1 l=20n  $ XNOR pull-down

* Time limit on the block
* The block also ends a fixed delay after advance rises, so a power-up state
* with advance high and the pointer copy equal to the pointer cannot hold the
* clock low for good. The delay is set well above the pointer's own delay.
Npt1 t1      advance vdd     vdd pmos_rvt nfin=1 l=40n  $ slow delay stage
Nnt1 t1      advance vss     vss nmos_rvt nfin=1 l=40n  $ slow delay stage
Npt2 t2      t1      vdd     vdd pmos_rvt nfin=1 l=40n  $ slow delay stage
Nnt2 t2      t1      vss     vss nmos_rvt nfin=1 l=40n  $ slow delay stage
Npt3 t3      t2      vdd     vdd pmos_rvt nfin=1 l=40n  $ slow delay stage
Nnt3 t3      t2      vss     vss nmos_rvt nfin=1 l=40n  $ slow delay stage
Npt4 t4      t3      vdd     vdd pmos_rvt nfin=1 l=40n  $ slow delay stage
Nnt4 t4      t3      vss     vss nmos_rvt nfin=1 l=40n  $ slow delay stage
Npt5 fresh   t4      vdd     vdd pmos_rvt nfin=1 l=40n  $ slow delay stage
Nnt5 fresh   t4      vss     vss nmos_rvt nfin=1 l=40n  $ slow delay stage

* block while advance is fresh and neither bit has moved
Npk1 blockb  advance vdd     vdd pmos_lvt nfin=1 l=20n  $ NAND4 pull-up
Npk2 blockb  same0   vdd     vdd pmos_lvt nfin=1 l=20n  $ NAND4 pull-up
Npk3 blockb  same1   vdd     vdd pmos_lvt nfin=1 l=20n  $ NAND4 pull-up
Npk5 blockb  fresh   vdd     vdd pmos_lvt nfin=1 l=20n  $ NAND4 pull-up
Nnk1 blockb  advance nk1     vss nmos_lvt nfin=3 l=20n  $ NAND4 stack, sets the block delay
Nnk2 nk1     same0   nk2     vss nmos_lvt nfin=3 l=20n  $ NAND4 stack
Nnk3 nk2     same1   nk3     vss nmos_lvt nfin=3 l=20n  $ NAND4 stack
Nnk5 nk3     fresh   vss     vss nmos_lvt nfin=3 l=20n  $ NAND4 stack
Npk4 block   blockb  vdd     vdd pmos_lvt nfin=2 l=20n  $ drives the clock gate
Nnk4 block   blockb  vss     vss nmos_lvt nfin=2 l=20n  $ drives the clock gate

* -----------------------------------------------------------------------------
* swallow capture on the falling clock edge
* -----------------------------------------------------------------------------
Nnm1 wm      ck      swallow vss nmos_lvt nfin=1 l=20n  $ master pass gate, open while ck is high
Npm1 wm      ckn     swallow vdd pmos_lvt nfin=1 l=20n  $ master pass gate
Npm2 wmb     wm      vdd     vdd pmos_lvt nfin=1 l=20n  $ master inverter
Nnm2 wmb     wm      vss     vss nmos_lvt nfin=1 l=20n  $ master inverter
Npm3 wmf     wmb     vdd     vdd pmos_rvt nfin=1 l=20n  $ master feedback
Nnm3 wmf     wmb     vss     vss nmos_rvt nfin=1 l=20n  $ master feedback
Nnm4 wm      ckn     wmf     vss nmos_rvt nfin=1 l=20n  $ master feedback gate
Npm4 wm      ck      wmf     vdd pmos_rvt nfin=1 l=20n  $ master feedback gate
Nns1 ws      ckn     wmb     vss nmos_lvt nfin=1 l=20n  $ slave pass gate, open while ck is low
Nps1 ws      ck      wmb     vdd pmos_lvt nfin=1 l=20n  $ slave pass gate
Nps2 armed   ws      vdd     vdd pmos_lvt nfin=1 l=20n  $ slave inverter
Nns2 armed   ws      vss     vss nmos_lvt nfin=1 l=20n  $ slave inverter
Nps3 wsf     armed   vdd     vdd pmos_rvt nfin=1 l=20n  $ slave feedback
Nns3 wsf     armed   vss     vss nmos_rvt nfin=1 l=20n  $ slave feedback
Nns4 ws      ck      wsf     vss nmos_rvt nfin=1 l=20n  $ slave feedback gate
Nps4 ws      ckn     wsf     vdd pmos_rvt nfin=1 l=20n  $ slave feedback gate

* -----------------------------------------------------------------------------
* Advance flip-flop, data is armed and not advance
* -----------------------------------------------------------------------------
Npg1 pg1     ws      vdd     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Npg2 da      advance pg1     vdd pmos_lvt nfin=2 l=20n  $ NOR pull-up stack
Nng1 da      ws      vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down
Nng2 da      advance vss     vss nmos_lvt nfin=1 l=20n  $ NOR pull-down
Npf1 xa1     da      vdd     vdd pmos_lvt nfin=1 l=20n  $ input stage
Npf2 xa      ck      xa1     vdd pmos_lvt nfin=1 l=20n  $ input stage
Nnf1 xa      da      vss     vss nmos_lvt nfin=1 l=20n  $ input stage
Npf3 ya      ck      vdd     vdd pmos_lvt nfin=2 l=20n  $ precharge
Nnf2 ya      xa      ya1     vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Nnf3 ya1     ck      vss     vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Npf4 za      ya      vdd     vdd pmos_lvt nfin=3 l=20n  $ output stage
Nnf4 za      ck      za1     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Nnf5 za1     ya      vss     vss nmos_lvt nfin=3 l=20n  $ critical falling edge, stack of two
Npfk za      advance vdd     vdd pmos_rvt nfin=1 l=40n  $ weak keeper
Nnfk za      advance vss     vss nmos_rvt nfin=1 l=40n  $ weak keeper
Npfo advance za      vdd     vdd pmos_lvt nfin=4 l=20n  $ drives the four pointer clocks and wire
Nnfo advance za      vss     vss nmos_lvt nfin=3 l=20n  $ drives the four pointer clocks and wire

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_s0b    s0b    vss {0.15f*wire_scale}
Cw_s1b    s1b    vss {0.15f*wire_scale}
Cw_pna    pna    vss {0.15f*wire_scale}
Cw_nxi    nxi    vss {0.15f*wire_scale}
Cw_pnc    pnc    vss {0.15f*wire_scale}
Cw_nxq    nxq    vss {0.15f*wire_scale}
Cw_pne    pne    vss {0.15f*wire_scale}
Cw_nxib   nxib   vss {0.15f*wire_scale}
Cw_png    png    vss {0.15f*wire_scale}
Cw_nxqb   nxqb   vss {0.15f*wire_scale}
Cw_pa1    pa1    vss {0.15f*wire_scale}
Cw_na1    na1    vss {0.15f*wire_scale}
Cw_na3    na3    vss {0.15f*wire_scale}
Cw_cka    mxa    vss {0.15f*wire_scale}
Cw_pb1    pb1    vss {0.15f*wire_scale}
Cw_nb1    nb1    vss {0.15f*wire_scale}
Cw_nb3    nb3    vss {0.15f*wire_scale}
Cw_ckb    mxb    vss {0.15f*wire_scale}
Cw_ck     ck     vss {0.15f*wire_scale}
Cw_nc1    nc1    vss {0.15f*wire_scale}
Cw_pc1    pc1    vss {0.15f*wire_scale}
Cw_advb   advb   vss {0.15f*wire_scale}
Cw_pl0    pl0    vss {0.15f*wire_scale}
Cw_pl0b   pl0b   vss {0.15f*wire_scale}
Cw_pl0f   pl0f   vss {0.15f*wire_scale}
Cw_pl1    pl1    vss {0.15f*wire_scale}
Cw_pl1b   pl1b   vss {0.15f*wire_scale}
Cw_pl1f   pl1f   vss {0.15f*wire_scale}
Cw_pe1    pe1    vss {0.15f*wire_scale}
Cw_ne1    ne1    vss {0.15f*wire_scale}
Cw_ne3    ne3    vss {0.15f*wire_scale}
Cw_same0  same0  vss {0.15f*wire_scale}
Cw_pe5    pe5    vss {0.15f*wire_scale}
Cw_ne5    ne5    vss {0.15f*wire_scale}
Cw_ne7    ne7    vss {0.15f*wire_scale}
Cw_same1  same1  vss {0.15f*wire_scale}
Cw_nk1    nk1    vss {0.15f*wire_scale}
Cw_nk2    nk2    vss {0.15f*wire_scale}
Cw_nk3    nk3    vss {0.15f*wire_scale}
Cw_t1     t1     vss {0.15f*wire_scale}
Cw_t2     t2     vss {0.15f*wire_scale}
Cw_t3     t3     vss {0.15f*wire_scale}
Cw_t4     t4     vss {0.15f*wire_scale}
Cw_fresh  fresh  vss {0.15f*wire_scale}
Cw_blockb blockb vss {0.15f*wire_scale}
Cw_block  block  vss {0.15f*wire_scale}
Cw_ckn    ckn    vss {0.15f*wire_scale}
Cw_wm     wm     vss {0.15f*wire_scale}
Cw_wmb    wmb    vss {0.15f*wire_scale}
Cw_wmf    wmf    vss {0.15f*wire_scale}
Cw_ws     ws     vss {0.15f*wire_scale}
Cw_armed  armed  vss {0.15f*wire_scale}
Cw_wsf    wsf    vss {0.15f*wire_scale}
Cw_pg1    pg1    vss {0.15f*wire_scale}
Cw_da     da     vss {0.15f*wire_scale}
Cw_xa1    xa1    vss {0.15f*wire_scale}
Cw_xa     xa     vss {0.15f*wire_scale}
Cw_ya     ya     vss {0.15f*wire_scale}
Cw_ya1    ya1    vss {0.15f*wire_scale}
Cw_za     za     vss {0.15f*wire_scale}
Cw_za1    za1    vss {0.15f*wire_scale}

.ends modulus_control
