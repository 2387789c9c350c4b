* -----------------------------------------------------------------------------
* phase_mux.sp   Gray-coded phase pointer and glitch-free selector
* -----------------------------------------------------------------------------
.subckt phase_mux vdd vss i q ib qb advance out sel0 sel1

* The pointer is a two-bit twisted-ring counter (sel1 sel0 runs 00, 01, 11,
* 10), so every one of its four states is legal and each advance flips one bit.
* Its flip-flops are TSPC for speed. A weak keeper holds each output node,
* because advance can stay low for any number of cycles. Each data input is
* taken from the delayed copy of the other bit to give the TSPC input stage
* hold margin after the clock edge.
*
* A TSPC output falls one stage after the clock but rises only after the
* precharged stage has fallen. Each bit is therefore stored twice, in both
* senses (z0 and z1 low for a one, z0n and z1n low for a zero), and the
* select decode reads these nodes, so the new select is always pulled up
* by a one-stage edge, whichever way the bit moves.

* -----------------------------------------------------------------------------
* Pointer bit 0 (next value is the inverse of bit 1)
* -----------------------------------------------------------------------------
Np0a x0a   e1      vdd vdd pmos_lvt nfin=1 l=20n  $ input stage, data settles a period ahead
Np0b x0    advance x0a vdd pmos_lvt nfin=1 l=20n  $ input stage
Nn0a x0    e1      vss vss nmos_lvt nfin=1 l=20n  $ input stage
Np0c y0    advance vdd vdd pmos_lvt nfin=2 l=20n  $ precharge
Nn0b y0    x0      y0a vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Nn0c y0a   advance vss vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Np0d z0    y0      vdd vdd pmos_lvt nfin=3 l=20n  $ output stage, two-stage rising path
Nn0d z0    advance z0a vss nmos_lvt nfin=3 l=20n  $ output stage, critical falling path
Nn0e z0a   y0      vss vss nmos_lvt nfin=3 l=20n  $ output stage, critical falling path
Np0k z0    sel0    vdd vdd pmos_rvt nfin=1 l=40n  $ weak keeper
Nn0k z0    sel0    vss vss nmos_rvt nfin=1 l=40n  $ weak keeper
Np0o sel0  z0      vdd vdd pmos_lvt nfin=3 l=20n  $ drives decode, bit 1 and the 1 fF wire
Nn0o sel0  z0      vss vss nmos_lvt nfin=3 l=20n  $ drives decode, bit 1 and the 1 fF wire

* -----------------------------------------------------------------------------
* Pointer bit 1 (next value is bit 0)
* -----------------------------------------------------------------------------
Np1a x1a   d0      vdd vdd pmos_lvt nfin=1 l=20n  $ input stage, data settles a period ahead
Np1b x1    advance x1a vdd pmos_lvt nfin=1 l=20n  $ input stage
Nn1a x1    d0      vss vss nmos_lvt nfin=1 l=20n  $ input stage
Np1c y1    advance vdd vdd pmos_lvt nfin=2 l=20n  $ precharge
Nn1b y1    x1      y1a vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Nn1c y1a   advance vss vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Np1d z1    y1      vdd vdd pmos_lvt nfin=3 l=20n  $ output stage, two-stage rising path
Nn1d z1    advance z1a vss nmos_lvt nfin=3 l=20n  $ output stage, critical falling path
Nn1e z1a   y1      vss vss nmos_lvt nfin=3 l=20n  $ output stage, critical falling path
Np1k z1    sel1    vdd vdd pmos_rvt nfin=1 l=40n  $ weak keeper
Nn1k z1    sel1    vss vss nmos_rvt nfin=1 l=40n  $ weak keeper
Np1o sel1  z1      vdd vdd pmos_lvt nfin=3 l=20n  $ drives decode and the 1 fF wire
Nn1o sel1  z1      vss vss nmos_lvt nfin=3 l=20n  $ drives decode and the 1 fF wire

* -----------------------------------------------------------------------------
* Pointer bit 0, true sense (z0n low for a zero)
* -----------------------------------------------------------------------------
Np2a x2a   d1      vdd vdd pmos_lvt nfin=1 l=20n  $ input stage, d1 is the inverse of e1
Np2b x2    advance x2a vdd pmos_lvt nfin=1 l=20n  $ input stage
Nn2a x2    d1      vss vss nmos_lvt nfin=1 l=20n  $ input stage
Np2c y2    advance vdd vdd pmos_lvt nfin=2 l=20n  $ precharge
Nn2b y2    x2      y2a vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Nn2c y2a   advance vss vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Np2d z0n   y2      vdd vdd pmos_lvt nfin=3 l=20n  $ output stage, two-stage rising path
Nn2d z0n   advance z2a vss nmos_lvt nfin=3 l=20n  $ output stage, asserts qb on ib to qb
Nn2e z2a   y2      vss vss nmos_lvt nfin=3 l=20n  $ output stage, asserts qb on ib to qb
Np2k z0n   z0      vdd vdd pmos_rvt nfin=1 l=40n  $ weak keeper, crossed with the other sense
Nn2k z0n   z0      vss vss nmos_rvt nfin=1 l=40n  $ weak keeper, crossed with the other sense

* -----------------------------------------------------------------------------
* Pointer bit 1, true sense (z1n low for a zero)
* -----------------------------------------------------------------------------
Np3a x3a   e0      vdd vdd pmos_lvt nfin=1 l=20n  $ input stage, e0 is the inverse of d0
Np3b x3    advance x3a vdd pmos_lvt nfin=1 l=20n  $ input stage
Nn3a x3    e0      vss vss nmos_lvt nfin=1 l=20n  $ input stage
Np3c y3    advance vdd vdd pmos_lvt nfin=2 l=20n  $ precharge
Nn3b y3    x3      y3a vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Nn3c y3a   advance vss vss nmos_lvt nfin=2 l=20n  $ evaluate stack
Np3d z1n   y3      vdd vdd pmos_lvt nfin=3 l=20n  $ output stage, two-stage rising path
Nn3d z1n   advance z3a vss nmos_lvt nfin=3 l=20n  $ output stage, asserts i on qb to i
Nn3e z3a   y3      vss vss nmos_lvt nfin=3 l=20n  $ output stage, asserts i on qb to i
Np3k z1n   z1      vdd vdd pmos_rvt nfin=1 l=40n  $ weak keeper, crossed with the other sense
Nn3k z1n   z1      vss vss nmos_rvt nfin=1 l=40n  $ weak keeper, crossed with the other sense

* -----------------------------------------------------------------------------
* Delayed copies of the pointer
* -----------------------------------------------------------------------------
* Each select is held by the delayed pointer as well as the present one, so the
* new select is asserted at least two gate delays before the old one is released.
Np0e e0    sel0    vdd vdd pmos_rvt nfin=1 l=20n  $ delay
Nn0f e0    sel0    vss vss nmos_rvt nfin=1 l=20n  $ delay
Np0g d0    e0      vdd vdd pmos_rvt nfin=1 l=20n  $ delay
Nn0g d0    e0      vss vss nmos_rvt nfin=1 l=20n  $ delay
Np0h d0b   d0      vdd vdd pmos_rvt nfin=1 l=20n  $ delay
Nn0h d0b   d0      vss vss nmos_rvt nfin=1 l=20n  $ delay
Np1e e1    sel1    vdd vdd pmos_rvt nfin=1 l=20n  $ delay
Nn1f e1    sel1    vss vss nmos_rvt nfin=1 l=20n  $ delay
Np1g d1    e1      vdd vdd pmos_rvt nfin=1 l=20n  $ delay
Nn1g d1    e1      vss vss nmos_rvt nfin=1 l=20n  $ delay
Np1h d1b   d1      vdd vdd pmos_rvt nfin=1 l=20n  $ delay
Nn1h d1b   d1      vss vss nmos_rvt nfin=1 l=20n  $ delay

* -----------------------------------------------------------------------------
* Select decode, present OR delayed state
* -----------------------------------------------------------------------------
* i at 00
Npia pia   z1n     vdd vdd pmos_lvt nfin=3 l=20n  $ present-state pull-up, z1n falls one stage after advance on qb to i
Npib seli  z0n     pia vdd pmos_lvt nfin=3 l=20n  $ present-state pull-up
Npic pic   d1      vdd vdd pmos_lvt nfin=1 l=20n  $ delayed-state pull-up, only holds
Npid seli  d0      pic vdd pmos_lvt nfin=1 l=20n  $ delayed-state pull-up, only holds
Nnia seli  z1n     nia vss nmos_lvt nfin=1 l=20n  $ release path, not critical
Nnib seli  z0n     nia vss nmos_lvt nfin=1 l=20n  $ release path
Nnic nia   d1      vss vss nmos_lvt nfin=1 l=20n  $ release path
Nnid nia   d0      vss vss nmos_lvt nfin=1 l=20n  $ release path

* q at 01
Npqa pqa   z1n     vdd vdd pmos_lvt nfin=3 l=20n  $ present-state pull-up
Npqb selq  z0      pqa vdd pmos_lvt nfin=3 l=20n  $ present-state pull-up, z0 falls one stage after advance on i to q
Npqc pqc   d1      vdd vdd pmos_lvt nfin=1 l=20n  $ delayed-state pull-up, only holds
Npqd selq  d0b     pqc vdd pmos_lvt nfin=1 l=20n  $ delayed-state pull-up, only holds
Nnqa selq  z1n     nqa vss nmos_lvt nfin=1 l=20n  $ release path
Nnqb selq  z0      nqa vss nmos_lvt nfin=1 l=20n  $ release path
Nnqc nqa   d1      vss vss nmos_lvt nfin=1 l=20n  $ release path
Nnqd nqa   d0b     vss vss nmos_lvt nfin=1 l=20n  $ release path

* ib at 11
Npja pja   z1      vdd vdd pmos_lvt nfin=3 l=20n  $ present-state pull-up, z1 falls one stage after advance on q to ib
Npjb selib z0      pja vdd pmos_lvt nfin=3 l=20n  $ present-state pull-up
Npjc pjc   d1b     vdd vdd pmos_lvt nfin=1 l=20n  $ delayed-state pull-up, only holds
Npjd selib d0b     pjc vdd pmos_lvt nfin=1 l=20n  $ delayed-state pull-up, only holds
Nnja selib z1      nja vss nmos_lvt nfin=1 l=20n  $ release path
Nnjb selib z0      nja vss nmos_lvt nfin=1 l=20n  $ release path
Nnjc nja   d1b     vss vss nmos_lvt nfin=1 l=20n  $ release path
Nnjd nja   d0b     vss vss nmos_lvt nfin=1 l=20n  $ release path

* qb at 10
Npka pka   z1      vdd vdd pmos_lvt nfin=3 l=20n  $ present-state pull-up
Npkb selqb z0n     pka vdd pmos_lvt nfin=3 l=20n  $ present-state pull-up, z0n falls one stage after advance on ib to qb
Npkc pkc   d1b     vdd vdd pmos_lvt nfin=1 l=20n  $ delayed-state pull-up, only holds
Npkd selqb d0      pkc vdd pmos_lvt nfin=1 l=20n  $ delayed-state pull-up, only holds
Nnka selqb z1      nka vss nmos_lvt nfin=1 l=20n  $ release path
Nnkb selqb z0n     nka vss nmos_lvt nfin=1 l=20n  $ release path
Nnkc nka   d1b     vss vss nmos_lvt nfin=1 l=20n  $ release path
Nnkd nka   d0      vss vss nmos_lvt nfin=1 l=20n  $ release path

* -----------------------------------------------------------------------------
* AND-OR selector and output driver
* -----------------------------------------------------------------------------
* The AOI pull-ups and the combining NAND stack are each built twice, with the
* series order swapped. In a single stack an edge on the input at the far end
* also moves the middle node, which made pout from i and ib about 8 ps later
* than from q and qb at ss. The pointer carries that skew into fb, and with an
* odd S it moved fb across a VCO edge in every other period.
Npa1 pa1   seli    vdd vdd pmos_lvt nfin=2 l=20n  $ half pull-up, sets the falling edge of pout
Npa2 pa1   i       vdd vdd pmos_lvt nfin=2 l=20n  $ half pull-up, sets the falling edge of pout
Npa3 ora   selq    pa1 vdd pmos_lvt nfin=2 l=20n  $ half pull-up
Npa4 ora   q       pa1 vdd pmos_lvt nfin=2 l=20n  $ half pull-up
Npa5 pa2   selq    vdd vdd pmos_lvt nfin=2 l=20n  $ mirrored half pull-up
Npa6 pa2   q       vdd vdd pmos_lvt nfin=2 l=20n  $ mirrored half pull-up
Npa7 ora   seli    pa2 vdd pmos_lvt nfin=2 l=20n  $ mirrored half pull-up
Npa8 ora   i       pa2 vdd pmos_lvt nfin=2 l=20n  $ mirrored half pull-up
Nna1 ora   seli    na1 vss nmos_lvt nfin=2 l=20n  $ stack of two
Nna2 na1   i       vss vss nmos_lvt nfin=2 l=20n  $ stack of two
Nna3 ora   selq    na3 vss nmos_lvt nfin=2 l=20n  $ stack of two
Nna4 na3   q       vss vss nmos_lvt nfin=2 l=20n  $ stack of two
Npb1 pb1   selib   vdd vdd pmos_lvt nfin=2 l=20n  $ half pull-up, sets the falling edge of pout
Npb2 pb1   ib      vdd vdd pmos_lvt nfin=2 l=20n  $ half pull-up, sets the falling edge of pout
Npb3 orb   selqb   pb1 vdd pmos_lvt nfin=2 l=20n  $ half pull-up
Npb4 orb   qb      pb1 vdd pmos_lvt nfin=2 l=20n  $ half pull-up
Npb5 pb2   selqb   vdd vdd pmos_lvt nfin=2 l=20n  $ mirrored half pull-up
Npb6 pb2   qb      vdd vdd pmos_lvt nfin=2 l=20n  $ mirrored half pull-up
Npb7 orb   selib   pb2 vdd pmos_lvt nfin=2 l=20n  $ mirrored half pull-up
Npb8 orb   ib      pb2 vdd pmos_lvt nfin=2 l=20n  $ mirrored half pull-up
Nnb1 orb   selib   nb1 vss nmos_lvt nfin=2 l=20n  $ stack of two
Nnb2 nb1   ib      vss vss nmos_lvt nfin=2 l=20n  $ stack of two
Nnb3 orb   selqb   nb3 vss nmos_lvt nfin=2 l=20n  $ stack of two
Nnb4 nb3   qb      vss vss nmos_lvt nfin=2 l=20n  $ stack of two
Npc1 orx   ora     vdd vdd pmos_lvt nfin=2 l=20n  $ combining NAND
Npc2 orx   orb     vdd vdd pmos_lvt nfin=2 l=20n  $ combining NAND
Nnc1 orx   ora     nc1 vss nmos_lvt nfin=2 l=20n  $ combining NAND, half stack
Nnc2 nc1   orb     vss vss nmos_lvt nfin=2 l=20n  $ combining NAND, half stack
Nnc3 orx   orb     nc2 vss nmos_lvt nfin=2 l=20n  $ combining NAND, mirrored half stack
Nnc4 nc2   ora     vss vss nmos_lvt nfin=2 l=20n  $ combining NAND, mirrored half stack
Npd1 orbf  orx     vdd vdd pmos_lvt nfin=2 l=20n  $ buffer
Nnd1 orbf  orx     vss vss nmos_lvt nfin=2 l=20n  $ buffer
Npd2 out   orbf    vdd vdd pmos_lvt nfin=5 l=20n  $ drives the counters' clocks and wire
Nnd2 out   orbf    vss vss nmos_lvt nfin=5 l=20n  $ drives the counters' clocks and wire

* -----------------------------------------------------------------------------
* Wire loads
* -----------------------------------------------------------------------------
Cw_x0a   x0a   vss {0.15f*wire_scale}
Cw_x0    x0    vss {0.15f*wire_scale}
Cw_y0    y0    vss {0.15f*wire_scale}
Cw_y0a   y0a   vss {0.15f*wire_scale}
Cw_z0    z0    vss {0.15f*wire_scale}
Cw_z0a   z0a   vss {0.15f*wire_scale}
Cw_x1a   x1a   vss {0.15f*wire_scale}
Cw_x1    x1    vss {0.15f*wire_scale}
Cw_y1    y1    vss {0.15f*wire_scale}
Cw_y1a   y1a   vss {0.15f*wire_scale}
Cw_z1    z1    vss {0.15f*wire_scale}
Cw_z1a   z1a   vss {0.15f*wire_scale}
Cw_x2a   x2a   vss {0.15f*wire_scale}
Cw_x2    x2    vss {0.15f*wire_scale}
Cw_y2    y2    vss {0.15f*wire_scale}
Cw_y2a   y2a   vss {0.15f*wire_scale}
Cw_z0n   z0n   vss {0.15f*wire_scale}
Cw_z2a   z2a   vss {0.15f*wire_scale}
Cw_x3a   x3a   vss {0.15f*wire_scale}
Cw_x3    x3    vss {0.15f*wire_scale}
Cw_y3    y3    vss {0.15f*wire_scale}
Cw_y3a   y3a   vss {0.15f*wire_scale}
Cw_z1n   z1n   vss {0.15f*wire_scale}
Cw_z3a   z3a   vss {0.15f*wire_scale}
Cw_e0    e0    vss {0.15f*wire_scale}
Cw_d0    d0    vss {0.15f*wire_scale}
Cw_d0b   d0b   vss {0.15f*wire_scale}
Cw_e1    e1    vss {0.15f*wire_scale}
Cw_d1    d1    vss {0.15f*wire_scale}
Cw_d1b   d1b   vss {0.15f*wire_scale}
Cw_pia   pia   vss {0.15f*wire_scale}
Cw_pic   pic   vss {0.15f*wire_scale}
Cw_nia   nia   vss {0.15f*wire_scale}
Cw_seli  seli  vss {0.15f*wire_scale}
Cw_pqa   pqa   vss {0.15f*wire_scale}
Cw_pqc   pqc   vss {0.15f*wire_scale}
Cw_nqa   nqa   vss {0.15f*wire_scale}
Cw_selq  selq  vss {0.15f*wire_scale}
Cw_pja   pja   vss {0.15f*wire_scale}
Cw_pjc   pjc   vss {0.15f*wire_scale}
Cw_nja   nja   vss {0.15f*wire_scale}
Cw_selib selib vss {0.15f*wire_scale}
Cw_pka   pka   vss {0.15f*wire_scale}
Cw_pkc   pkc   vss {0.15f*wire_scale}
Cw_nka   nka   vss {0.15f*wire_scale}
Cw_selqb selqb vss {0.15f*wire_scale}
Cw_pa1   pa1   vss {0.15f*wire_scale}
Cw_pa2   pa2   vss {0.15f*wire_scale}
Cw_na1   na1   vss {0.15f*wire_scale}
Cw_na3   na3   vss {0.15f*wire_scale}
Cw_ora   ora   vss {0.15f*wire_scale}
Cw_pb1   pb1   vss {0.15f*wire_scale}
Cw_pb2   pb2   vss {0.15f*wire_scale}
Cw_nb1   nb1   vss {0.15f*wire_scale}
Cw_nb3   nb3   vss {0.15f*wire_scale}
Cw_orb   orb   vss {0.15f*wire_scale}
Cw_nc1   nc1   vss {0.15f*wire_scale}
Cw_nc2   nc2   vss {0.15f*wire_scale}
Cw_orx   orx   vss {0.15f*wire_scale}
Cw_orbf  orbf  vss {0.15f*wire_scale}

.ends phase_mux
