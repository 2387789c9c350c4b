# Ring noise: an operating point that failed at one phase

Found in the pll bench at tt with doubled wire loads (run of commit 3df99e9 in a copy of the tree, schematic), once the 5.25 MHz aim moved the N = 28 lock point to band 5 at 0.448 V: the ring-noise deck's .noise operating point at phase index 12 of 24 failed ("Transient op failed, timestep too small", singular matrix at the trim devices' internal nodes, n.xvco.ntrim0_p#t and vring#branch), and the bench failed on the log's error.

Cause: the node shunts of 1e10 Ohm, added for the same kind of failure at ff, are too weak to hold the off trim devices' nodes at this bias.

Fix: rshunt = 1e9. The failed deck, rerun by hand with 1e9 and with 1e8, converged at all 24 phases, and the ring-noise fit (then model.ring_noise, now measure.ringnoise) gave the same fit from both to six digits (l_flicker 4.75518e8 against 4.75519e8; -61.50 dBc/Hz at 100 kHz, -85.52 at 1 MHz, -106.24 at 10 MHz). A shunt's 4kT/R is 1.7e-29 A^2/Hz at 1e9 Ohm.
