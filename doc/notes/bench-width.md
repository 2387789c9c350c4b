# Command benches ran their decks one at a time on every machine

The clean-clone sign-off run of commit 783e563 took 47 min 17 s on 8 cores, against the 40 minutes aimed at. Its loop bench at tt with doubled wire loads began 559 s into the spec check and ended it at 2293 s. The run folders' times show that each loop bench ran its decks one after another: at tt the settling run ended 642 s after the decks were written, the two lock-point runs 73 and 74 s after it, and the two transistor runs 487 and 439 s after each other. That is not what doc/notes/ci-time-outs.md and the comment in signoff/pll.toml said, which was one run for each two cores, at most four.

Cause: deck::width in scripts/deck.tcl counts the cores with nproc, and nproc reports OMP_NUM_THREADS when it is set. signoff sets OMP_NUM_THREADS=1 for every bench (read from /proc/PID/environ of a loop bench's tclsh under `signoff sim`), so the width was 1 on every machine. The oscillator sweeps of the pll, loop and logic benches ran as one deck for the same reason.

Fix:
- deck::width counts the cores with OMP_NUM_THREADS unset. nproc still honours the affinity mask, so a run held to two cores (taskset) still gets a width of 1.
- deck::run keeps a pool of that many runs and starts the next deck as soon as one ends, rather than in fixed batches.
- The loop bench starts its settling run, its longest deck, beside its lock-point runs and its pump fit. The two transistor runs start as soon as the lock-point runs end. On a machine of two or three cores the decks still run one after another.
- The pll bench runs its divider run, ring noise runs, spur run and pump fit as one pool.

Each run still uses one ngspice thread. The processor time does not change; only the order does.
