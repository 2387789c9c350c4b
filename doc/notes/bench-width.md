# Command benches ran their decks one at a time on every machine

The clean-clone sign-off run of commit 783e563 took 47 min 17 s on 8 cores, against the 40 minutes aimed at. Its loop bench at tt with doubled wire loads began 559 s into the spec check and ended it at 2293 s. The run folders' times show that each loop bench ran its decks one after another: at tt the settling run ended 642 s after the decks were written, the two lock-point runs 73 and 74 s after it, and the two transistor runs 487 and 439 s after each other. That is not what doc/notes/ci-time-outs.md and the comment in signoff/pll.toml said, which was one run for each two cores, at most four.

Cause: deck::width in scripts/deck.tcl counts the cores with nproc, and nproc reports OMP_NUM_THREADS when it is set. signoff sets OMP_NUM_THREADS=1 for every bench (read from /proc/PID/environ of a loop bench's tclsh under `signoff sim`), so the width was 1 on every machine. The oscillator sweeps of the pll, loop and logic benches ran as one deck for the same reason.

Fix, first form (commit edd97d1):
- deck::width counts the cores with OMP_NUM_THREADS unset. nproc still honours the affinity mask, so a run held to two cores (taskset) is counted as two.
- deck::run keeps a pool of one run for each two cores, at most four, and starts the next deck as soon as one ends.
- The loop bench starts its settling run, its longest deck, beside its lock-point runs and its pump fit, and the two transistor runs as soon as the lock-point runs end.
- The pll bench runs its divider run, ring noise runs, spur run and pump fit as one pool.

Its clean-clone run took 33 min 20 s, inside the 40 minutes aimed at, but 213.8 processor-minutes against the 200 allowed (doc/runtimes.rst). signoff itself runs as many benches as there are cores, so with four runs a bench the machine carried about 30 ngspice runs on 8 cores, and each run took more processor time than alone: the loop bench at tt and at tt with doubled wire loads took 3396 s of processor time on a machine carrying 6 to 8 runs and 3561 s with about 12, with shorter runs in the second. The oscillator sweeps, cut into four runs dealt round the points, also started every run from a low frequency guess.

Fix, second form:
- The pool is one run for each eight cores, at most four, so on 8 cores every command bench runs its decks one after another again.
- The loop bench alone runs its settling run beside its other runs, on four cores or more. The loop benches are the last that signoff starts, when most of the others have ended, so this adds at most one run a loop bench.
- An oscillator sweep is cut into runs of neighbouring points (one run on 8 cores), and each point's run lasts six cycles of a guess that never exceeds the ring's frequency.

Each run still uses one ngspice thread.
