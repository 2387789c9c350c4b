.. ======================================================================
.. prescaler_mc.rst : divider mismatch run at 7.7 GHz, ss
.. ======================================================================

Prescaler mismatch run
======================

1. Run
------

The run takes the divider bench's deck (bench/div.sp) as it stands. The
deck feeds the divider a 7.7 GHz input through a real driver and steps
the codes so that every modulus from 16 to 28 is counted, N = 19 for
five fb periods and every other modulus for one, in one transient of
49.6 ns. The whole schedule is used, because it already counts each
modulus and holds N = 19 from every pointer position
(doc/notes/divider-steady-hold.md). The runs recorded below were made
on the former deck, which held every modulus for one fb period in
39.7 ns.

``make prescaler-mc`` runs the deck at ss (0.665 V, 125 C, passives
+20%, wire_scale 1) for seeds 0 to 19. measure.mismatch gives every
FinFET of tspc_div2, quadrature_div2, phase_mux, modulus_control,
s_counter and p_counter (524 devices on the present cells, 502 on those
of section 2) a fixed-seed threshold offset of 10 mV sigma for one fin
of 20 nm, divided by the square root of fins times length in units of
20 nm. The driver (scripts/prescaler_mc.tcl) writes the corner header
from the ss row of signoff/pll.limits.toml as signoff writes it for a
command bench, and judges each seed with the div bench's own check
(measure.divcheck). Its fourth argument sets the wire scale, and its
fifth shifts the devices that assert the new select when a pointer bit
falls (Nn2d, Nn2e, Nn3d, Nn3e, Npia, Npib, Npka and Npkb in phase_mux)
that many sigmas slow, on top of each seed's draw
(doc/notes/divider-switch-margin.md, section 6).

A seed counts as a miss when its run fails or when n_ok, the figure of
the divide_7g7 row, is below 13. A failed seed is listed, never
dropped. The script also prints each seed's switch_margin_ps, the
least lead of a new select over the fall of the old phase, whose aim is
a quarter input cycle (32.5 ps at 7.7 GHz).

2. Results at single wire loads
-------------------------------

The figures below come from one run of ``make prescaler-mc JOBS=4`` on
a clean clone of commit 8abc5c1 (schematic, estimated wire loads), on
the cells that the sign-off run of that commit uses. Every seed counted
all 13 moduli right, so no seed missed. The pulse column gives the
narrowest low pulse of pout. Every pulse equals, to the 0.1 ps of the
earlier record, that of the run on the cells of commit 4320422. The
change in between widened the evaluate stack, which sets only the
falling output edge of the divide-by-2, and the narrowest pulse did not
move with it.

.. list-table::
   :header-rows: 1

   * - Seed
     - n_ok
     - Narrowest pout low pulse (ps)
     - Run time (s)
     - Result
   * - 0
     - 13
     - 247.7
     - 181
     - counted right
   * - 1
     - 13
     - 245.7
     - 198
     - counted right
   * - 2
     - 13
     - 246.4
     - 198
     - counted right
   * - 3
     - 13
     - 244.8
     - 198
     - counted right
   * - 4
     - 13
     - 245.7
     - 213
     - counted right
   * - 5
     - 13
     - 245.2
     - 196
     - counted right
   * - 6
     - 13
     - 245.2
     - 196
     - counted right
   * - 7
     - 13
     - 247.4
     - 182
     - counted right
   * - 8
     - 13
     - 245.6
     - 171
     - counted right
   * - 9
     - 13
     - 245.7
     - 174
     - counted right
   * - 10
     - 13
     - 244.0
     - 174
     - counted right
   * - 11
     - 13
     - 245.0
     - 174
     - counted right
   * - 12
     - 13
     - 246.9
     - 209
     - counted right
   * - 13
     - 13
     - 247.4
     - 252
     - counted right
   * - 14
     - 13
     - 245.8
     - 252
     - counted right
   * - 15
     - 13
     - 244.9
     - 218
     - counted right
   * - 16
     - 13
     - 245.0
     - 264
     - counted right
   * - 17
     - 13
     - 245.5
     - 238
     - counted right
   * - 18
     - 13
     - 245.6
     - 228
     - counted right
   * - 19
     - 13
     - 246.3
     - 225
     - counted right

3. Results with doubled wire loads
----------------------------------

Both runs below were made on the cells of commit 0129d6d, which equal
those of 477805a, in a copy of that commit's tree (schematic, every
estimated wire load doubled). They used that commit's deck, which held
every modulus for one fb period. Three seeds ran at a time, one ngspice
thread each, on three cores shared with other runs:

- ``taskset -c 0,1,7 tclsh scripts/prescaler_mc.tcl ss 20 3 2.0``
- ``taskset -c 0,1,7 tclsh scripts/prescaler_mc.tcl ss 20 3 2.0 3``,
  with the falling-bit path 3 sigma slow

Without mismatch the div bench reads switch_margin_ps = 57.07 ps at ss
with doubled wire loads on these cells
(doc/notes/divider-switch-margin.md, section 4).

3.1 Without the slow shift
~~~~~~~~~~~~~~~~~~~~~~~~~~

Every seed counted all 13 moduli right, and switch_margin_ps lay
between 54.57 ps (seed 9) and 60.38 ps (seed 3), at least 22.07 ps
above the aim. The figures of each seed are given in the table below.

.. list-table::
   :header-rows: 1

   * - Seed
     - n_ok
     - switch_margin_ps (ps)
     - Narrowest pout low pulse (ps)
     - Run time (s)
     - Result
   * - 0
     - 13
     - 58.10
     - 247.77
     - 894
     - counted right
   * - 1
     - 13
     - 56.31
     - 247.59
     - 402
     - counted right
   * - 2
     - 13
     - 56.35
     - 249.72
     - 402
     - counted right
   * - 3
     - 13
     - 60.38
     - 247.83
     - 492
     - counted right
   * - 4
     - 13
     - 55.41
     - 247.85
     - 492
     - counted right
   * - 5
     - 13
     - 57.61
     - 247.16
     - 734
     - counted right
   * - 6
     - 13
     - 57.60
     - 245.36
     - 734
     - counted right
   * - 7
     - 13
     - 56.06
     - 249.54
     - 734
     - counted right
   * - 8
     - 13
     - 57.20
     - 247.53
     - 925
     - counted right
   * - 9
     - 13
     - 54.57
     - 247.32
     - 953
     - counted right
   * - 10
     - 13
     - 56.46
     - 245.31
     - 953
     - counted right
   * - 11
     - 13
     - 54.83
     - 245.93
     - 689
     - counted right
   * - 12
     - 13
     - 55.54
     - 248.01
     - 675
     - counted right
   * - 13
     - 13
     - 56.14
     - 249.91
     - 668
     - counted right
   * - 14
     - 13
     - 55.33
     - 248.55
     - 577
     - counted right
   * - 15
     - 13
     - 55.66
     - 245.49
     - 570
     - counted right
   * - 16
     - 13
     - 55.90
     - 248.26
     - 563
     - counted right
   * - 17
     - 13
     - 56.94
     - 247.44
     - 552
     - counted right
   * - 18
     - 13
     - 58.42
     - 247.50
     - 552
     - counted right
   * - 19
     - 13
     - 54.86
     - 246.72
     - 552
     - counted right

3.2 With the falling-bit path 3 sigma slow
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every seed counted all 13 moduli right, and switch_margin_ps lay
between 54.60 ps (seed 9) and 58.34 ps (seed 3), at least 22.10 ps
above the aim. Seed 0 read 56.75 ps, as in the single-seed run of
doc/notes/divider-switch-margin.md, section 6. The figures of each seed
are given in the table below.

.. list-table::
   :header-rows: 1

   * - Seed
     - n_ok
     - switch_margin_ps (ps)
     - Narrowest pout low pulse (ps)
     - Run time (s)
     - Result
   * - 0
     - 13
     - 56.75
     - 247.77
     - 961
     - counted right
   * - 1
     - 13
     - 56.34
     - 247.60
     - 890
     - counted right
   * - 2
     - 13
     - 56.38
     - 249.72
     - 1584
     - counted right
   * - 3
     - 13
     - 58.34
     - 247.83
     - 694
     - counted right
   * - 4
     - 13
     - 55.44
     - 247.86
     - 686
     - counted right
   * - 5
     - 13
     - 56.13
     - 247.16
     - 568
     - counted right
   * - 6
     - 13
     - 56.59
     - 245.36
     - 568
     - counted right
   * - 7
     - 13
     - 56.09
     - 249.54
     - 550
     - counted right
   * - 8
     - 13
     - 55.13
     - 247.53
     - 537
     - counted right
   * - 9
     - 13
     - 54.60
     - 247.33
     - 534
     - counted right
   * - 10
     - 13
     - 56.49
     - 245.32
     - 751
     - counted right
   * - 11
     - 13
     - 54.86
     - 245.93
     - 262
     - counted right
   * - 12
     - 13
     - 55.57
     - 248.02
     - 259
     - counted right
   * - 13
     - 13
     - 56.17
     - 249.91
     - 284
     - counted right
   * - 14
     - 13
     - 55.36
     - 248.55
     - 284
     - counted right
   * - 15
     - 13
     - 55.53
     - 245.49
     - 284
     - counted right
   * - 16
     - 13
     - 55.93
     - 248.26
     - 255
     - counted right
   * - 17
     - 13
     - 54.90
     - 247.44
     - 257
     - counted right
   * - 18
     - 13
     - 56.99
     - 247.51
     - 256
     - counted right
   * - 19
     - 13
     - 54.90
     - 246.72
     - 271
     - counted right

The shift delayed the selects of the falling-bit steps by about 2 ps
(at most 91.8 ps after the new phase on ib to qb and 92.2 ps on qb to
i, against 89.8 and 89.7 ps without it), and their least leads fell
from 56.9 to 54.9 ps (ib to qb) and from 65.8 to 63.3 ps (qb to i).
The rising-bit steps moved by 0.1 ps at most. In 12 of the 20 seeds the least
lead of the run stayed on the i to q step, which the shift does not
touch, and switch_margin_ps moved by at most 0.04 ps. In the other 8 it
moved to the ib to qb step and fell by 0.13 to 2.07 ps.

4. Run time
-----------

Four seeds ran at a time, one ngspice thread each, on a machine of 8
cores that also carried the cross-corner sweep and a whole-transistor
settling run. The 20 runs took 1048 s of wall time (17 min 42 s for
the whole make target) and 4015 s of user and 11 s of system time. A
single seed took 171 to 264 s.

The runs of section 3 shared their three cores, for most of their
time, with each other and with div bench runs, so their seeds took
longer than those of section 2. The run without the shift took 4371 s
of wall time for its 20 seeds (1 h 13 min 16 s for the whole script)
and 5701 s of user and 17 s of system time, 402 to 953 s a seed.
The run with the shift took 3758 s of wall time for its 20 seeds
(1 h 3 min 10 s for the whole script) and 5375 s of user and 16 s of
system time, 255 to 1584 s a seed.
