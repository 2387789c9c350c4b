.. ======================================================================
.. prescaler_mc.rst : divider mismatch run at 7.7 GHz, ss
.. ======================================================================

Prescaler mismatch run
======================

1. Run
------

The run takes the divider bench's deck (bench/div.sp) as it stands. The
deck feeds the divider a 7.7 GHz input through a real driver and steps
the codes so that every modulus from 16 to 28 holds for one fb period,
in one transient of 39.7 ns. The whole schedule is used, because it
already counts each modulus once.

``make prescaler-mc`` runs the deck at ss (0.665 V, 125 C, passives
+20%, wire_scale 1) for seeds 0 to 19. measure.mismatch gives every
FinFET of tspc_div2, quadrature_div2, phase_mux, modulus_control,
s_counter and p_counter (502 devices) a fixed-seed threshold offset of
10 mV sigma for one fin of 20 nm, divided by the square root of fins
times length in units of 20 nm. The driver (scripts/prescaler_mc.tcl)
writes the corner header from the ss row of signoff/pll.limits.toml as
signoff writes it for a command bench, and judges each seed with the
div bench's own check (measure.divcheck). A seed counts as a miss when
its run fails or when n_ok, the figure of the divide_7g7 row, is below
13. A failed seed is listed, never dropped.

2. Results
----------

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

3. Run time
-----------

Four seeds ran at a time, one ngspice thread each, on a machine of 8
cores that also carried the cross-corner sweep and a whole-transistor
settling run. The 20 runs took 1048 s of wall time (17 min 42 s for
the whole make target) and 4015 s of user and 11 s of system time. A
single seed took 171 to 264 s.
