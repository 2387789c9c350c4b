# Uneven quadrature phases

The first quadrature_div2 spaced its four phases 0.75 T and 1.25 T apart at ss (T is one oscillator cycle), which eats into the one-cycle switch window of the phase mux.

Cause: the PMOS-written master is slow, and its output came through a 1-fin keeper.

Fix: the master outputs go through two inverters, and the latches were resized (master 7/6 fins, slave 4/3). The spacings are now T within 3% at ss, 1.3% at tt and 1.1% at ff (prescaler scratch benches at 7.7 and 8.3 GHz, schematic).
