# Sign-off runs timed out on the CI machine

The CI run of commit b4b8042 ended SIGNOFF FAIL after 4464 s. Its printed tail shows the osc bench at tt with doubled wire loads not finished after its 10 minutes, the div bench with doubled wire loads not finished after 12 minutes, and the loop bench at tt with doubled wire loads not finished after 40 minutes; band_overlap failed at a corner whose lines the tail does not show, so the band bank fault could catch nothing. The same commit's runs had finished in 131 to 339 s (osc), 269 to 334 s (div) and 1105 to 1875 s (loop) on the 8 cores of the machine that recorded doc/runtimes.rst.

Cause: the time-outs had about 2x margin over runs measured on one machine with every bench running at once. The machine of the next session is slower: the osc bench at tt took 313 s in the loop bench there (171 s before), and the settling run, beside pass 1, took 1167 s (about 640 s before). signoff gives each bench one core, but the loop bench runs its settling run beside pass 1, and its four transistor runs together, so on a machine with fewer cores every other run also slows. The printed tail does not say how many cores the CI machine has.

Fix: a command bench now starts one ngspice run for each two cores of the machine, at most four (deck::width in scripts/deck.tcl), so on two cores the loop bench runs its settling run, pass 1 and its four transistor runs one after another and leaves the other bench its core. (Under signoff the width came out as 1 on every machine, because nproc read the OMP_NUM_THREADS=1 that signoff sets; doc/notes/bench-width.md.) The time-outs in signoff/pll.toml are raised (osc 40 minutes, div 50, pll 30, loop 150) to hold those runs on two cores of this machine with room to spare (doc/runtimes.rst). The settling run is cut from 3 us to 1.6 us: at tt it met the settled test (last 100 reference cycles within 50 ps, spread within 10 ps) from 1.0 us on, in the 3 us settling run of `signoff sim signoff/pll.toml loop --corner tt` on b4b8042 (read by cutting its waveform at 0.8, 1.0, 1.2, 1.4, 1.6, 2 and 3 us). This halves the longest transistor-level run of the loop bench at each corner.

Also tried: a maximum step of 10 or 20 ps in the settling run, alone and with method=gear, trtol=1, xmu=0.3, itl4=100 or gmin=1e-15 (hand runs of the tt settling deck, 0.5 us each). Every one aborted with "timestep too small" at node iref at the first fb edge (0.19 to 0.21 ns), where a 20 ps step carries the phase-domain fb source across half its edge; with the bias mirror's tie gates replaced by a 10 ohm wire the abort was the same. The 5 ps step stays (doc/notes/kit-step-limit.md).

Measured, not adopted: the tt transistor run at N = 28 with the reference early (a hand run of the loop bench's own deck of commit b4b8042, cut to 20 ns) ran without an abort at a maximum step of 3 and 4 ps, in 139 and 108 s against 174 s at 2 ps. The ring ran slower as the step grew: the fifth fb edge came 13.6 ps (3 ps step) and 32.6 ps (4 ps step) later than at 2 ps, about 0.08% and 0.2% of frequency, which is of the size of the 0.3% lock-point error that fails loop_correction at ss (doc/notes/loop-correction.md). The 2 ps step stays.

Result: the .ci/run of commit 8778d1f on a fresh clone, held to two cores of this machine (taskset -c 0,1), took 228 minutes and ended SIGNOFF OPEN with exit 0; no run reached its time-out, and the longest, the loop bench at tt with doubled wire loads, took 3719 s of its 150 minutes. Still open: on two cores of this machine the whole CI takes almost four hours, most of it in the loop bench (54 to 62 minutes a corner on one core, over half of it in the four transistor runs).
