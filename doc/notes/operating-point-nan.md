# Operating point ends in NaN on the latch loops

At ff the counters alone, and at tt the prescaler without a start state, failed their DC operating point with NaN node voltages. gmin stepping, gear integration and the KLU solver did not help.

Cause: the cross-coupled latch loops have no unique DC solution, and Newton iteration diverges on the kit's models at the fast corner.

Fix: every deck with latches sets `.options rshunt=1e10` (a 10 GOhm shunt on each node, at most 74 pA) and starts the latches from a set state with `.ic`. The divider bench, the loop runs and the settling run all do this.
