* -----------------------------------------------------------------------------
* quadrature_div2.sp   Master-slave divide-by-two with four phases
* -----------------------------------------------------------------------------
.subckt quadrature_div2 vdd vss clk i q ib qb

* The master is written through a PMOS stack while clk is low and the slave
* through an NMOS stack while clk is high, so no inverted clock is needed and
* the phases are not skewed by a clock inverter.

* Each latch node is written in one direction only and follows the other
* way through its keeper, once the opposite node has been written. Every
* phase therefore stays high for about one keeper delay past half a period
* (2.07 to 2.20 input cycles at 7.7 GHz), so the old and new phases overlap
* beyond the one input cycle of an ideal quadrature. The phase switch needs
* part of this overlap at the top band with doubled wire loads (tt, ff), so
* the one-fin keepers that set it must not be made stronger.

* Master latch, transparent while clk is low
Npmh mh  clk vdd vdd pmos_lvt nfin=7 l=20n  $ shared head, sized with the writes to match the slave delay
Npm1 m   s   mh  vdd pmos_lvt nfin=6 l=20n  $ overpowers the keeper NMOS
Npm2 mb  sb  mh  vdd pmos_lvt nfin=6 l=20n  $ overpowers the keeper NMOS
Npk1 m   mb  vdd vdd pmos_lvt nfin=1 l=20n  $ keeper
Nnk1 m   mb  vss vss nmos_lvt nfin=1 l=20n  $ keeper, ratioed against the write; its late flip holds i high into the switch window
Npk2 mb  m   vdd vdd pmos_lvt nfin=1 l=20n  $ keeper
Nnk2 mb  m   vss vss nmos_lvt nfin=1 l=20n  $ keeper, ratioed against the write; its late flip holds ib high into the switch window

* Slave latch, transparent while clk is high
Nnst st  clk vss vss nmos_lvt nfin=4 l=20n  $ shared tail, carries both writes
Nns1 s   mb  st  vss nmos_lvt nfin=3 l=20n  $ overpowers the keeper PMOS
Nns2 sb  m   st  vss nmos_lvt nfin=3 l=20n  $ overpowers the keeper PMOS
Npk3 s   sb  vdd vdd pmos_lvt nfin=1 l=20n  $ keeper, ratioed against the write; its late flip holds qb high into the switch window
Nnk3 s   sb  vss vss nmos_lvt nfin=1 l=20n  $ keeper
Npk4 sb  s   vdd vdd pmos_lvt nfin=1 l=20n  $ keeper, ratioed against the write; its late flip holds q high into the switch window
Nnk4 sb  s   vss vss nmos_lvt nfin=1 l=20n  $ keeper

* Phase buffers
* The master outputs take two inverters from the directly written nodes and the
* slave outputs one, which keeps the four rising edges evenly spaced.
Npm3 mx  m   vdd vdd pmos_lvt nfin=2 l=20n  $ first of two master buffer stages
Nnm3 mx  m   vss vss nmos_lvt nfin=2 l=20n  $ first of two master buffer stages
Npm4 mbx mb  vdd vdd pmos_lvt nfin=2 l=20n  $ first of two master buffer stages
Nnm4 mbx mb  vss vss nmos_lvt nfin=2 l=20n  $ first of two master buffer stages
Npi  i   mx  vdd vdd pmos_lvt nfin=3 l=20n  $ two mux inputs and 1 fF wire
Nni  i   mx  vss vss nmos_lvt nfin=3 l=20n  $ two mux inputs and 1 fF wire
Npib ib  mbx vdd vdd pmos_lvt nfin=3 l=20n  $ two mux inputs and 1 fF wire
Nnib ib  mbx vss vss nmos_lvt nfin=3 l=20n  $ two mux inputs and 1 fF wire
Npq  q   sb  vdd vdd pmos_lvt nfin=3 l=20n  $ two mux inputs and 1 fF wire
Nnq  q   sb  vss vss nmos_lvt nfin=3 l=20n  $ two mux inputs and 1 fF wire
Npqb qb  s   vdd vdd pmos_lvt nfin=3 l=20n  $ two mux inputs and 1 fF wire
Nnqb qb  s   vss vss nmos_lvt nfin=3 l=20n  $ two mux inputs and 1 fF wire

* Wire loads
Cw_mh  mh  vss {0.15f*wire_scale}
Cw_m   m   vss {0.15f*wire_scale}
Cw_mb  mb  vss {0.15f*wire_scale}
Cw_st  st  vss {0.15f*wire_scale}
Cw_s   s   vss {0.15f*wire_scale}
Cw_sb  sb  vss {0.15f*wire_scale}
Cw_mx  mx  vss {0.15f*wire_scale}
Cw_mbx mbx vss {0.15f*wire_scale}

.ends quadrature_div2
