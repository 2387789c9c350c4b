# Kit models abort on long time steps

Transient runs of the ring, the prescaler and the pump stopped with "timestep too small" whenever the maximum step was above about 2 ps in a transistor deck, and above 5 ps in the settling run (seen at node iref of the bias mirror, at the pump's first switching edge).

Cause: the BSIM-CMG models of the kit, loaded through OSDI, fail to converge when a long step lands on a fast edge.

Fix: transistor decks hold the maximum step at 1 to 2 ps, and the settling run at 5 ps. This sets the run times recorded in doc/runtimes.rst.

The settling run's ceiling was later raised to 6 ps, after its sources were held low over the first nanosecond. Above 6 ps it still stops at the PFD's reset edges (doc/notes/settle-step-ceiling.md).
