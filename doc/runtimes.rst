.. ======================================================================
.. runtimes.rst : simulator speed and sign-off run times
.. ======================================================================

Run times
=========

1. Two-core clean-clone runs
----------------------------

The whole of .ci/run ran once on a fresh clone of commit 8f4a64c beside
the shared folder, with an empty HOME and CI=true, on two of the
machine's 8 cores (`/usr/bin/time -v taskset -c 0,1 bash .ci/run`),
started at 07:54 UTC. It failed. make test ran pytest beside the
sign-off (make -j2 pytest signoff), and the flow's own make inherited
-j2 through MAKEFLAGS and stopped at once on "No rule to make target
2_1_floorplan.sdc", so setup_slack, hold_slack, route_clean and
route_settled gave no value and the spec check passed 23 of 27 items
in 7627 s. `MAKEFLAGS=-j2 signoff sim signoff/pll.toml flow` stops the
same way, and commit 1d2b3da runs pytest and the sign-off one after the
other again. pytest passed 691 tests in 614 s of wall time beside the
sign-off. The faults check caught 3 of 4 in 955 s: the ring_blockage
copy's flow stopped the same way, so route_clean failed without the
fault too and the fault could not be caught. The run ended SIGNOFF FAIL
with exit 2 after 2 h 23 min 5 s of wall time and 261.7
processor-minutes (15620.7 s user and 79.5 s system time, 1.31 GB
peak), past the 120 minutes at which a two-core machine refuses CI, so
ci_time stays in signoff/pending.

No other run shared the machine, except the processor-time sampler on a
core of its own and a 90 s hand run of the flow with MAKEFLAGS=-j2 on
two other cores at its end. The machine ran much slower on this day
than on the day of commit 5dbc669: the div decks, which no commit
between the two runs changed, took 312 to 394 processor-seconds against
190 to 240, and the unchanged settling deck at tt took 733 to 790 user
seconds in hand runs on cores of their own against about 450 on the
day of commit 7321dea (doc/notes/settle-step-ceiling.md, section 7.1).
The two runs therefore cannot be compared bench by bench as they stand,
and the cuts of attempt 12 in doc/notes/ci-processor-time.md are not
measured by this run. The search_direction fault's logic bench, which
now copies the calibration, took 75 processor-seconds against 153.

The commit adds to commit 5dbc669 the four cuts of attempt 12 (the
settling deck on KLU, the calibration kept across the search_direction
fault's copy, the N = 28 pump fit shared between the loop and pll
benches, and the detailed router on the global route step's pin
access), pytest beside the sign-off, and the controller's repairs of
design review cases 30 to 34, whose logic bench runs 40 cases where it
ran 26, and whose deliberate bugs add about 165 processor-seconds to
pytest.

The table gives the processor time of each run folder in seconds,
sampled from /proc every 0.5 s by scripts/bench_cpu.py, beside the run
of commit 5dbc669. The sampler was stopped at 10:12 UTC, during the
faults check, so the fault copies' figures are partial and the pll
bench at ff in filter_swap was not sampled.

.. list-table::
   :header-rows: 1

   * - Run folder
     - 5dbc669, two cores
     - 8f4a64c, two cores
   * - div ff
     - 240
     - 336
   * - div ff_wire_scale_2.0
     - 220
     - 359
   * - div ss
     - 213
     - 312
   * - div ss_wire_scale_2.0
     - 190
     - 394
   * - div tt
     - 220
     - 336
   * - div tt_wire_scale_2.0
     - 214
     - 371
   * - flow tt
     - 847
     - 0 (stopped at once)
   * - logic tt
     - 41
     - 111
   * - loop ff
     - 1275
     - 2111
   * - loop ss
     - 1397
     - 1913
   * - loop tt
     - 1368
     - 1877
   * - loop tt_wire_scale_2.0
     - 736
     - 1164
   * - osc ff
     - 45
     - 66
   * - osc ff_wire_scale_2.0
     - 47
     - 59
   * - osc ss
     - 79
     - 113
   * - osc ss_wire_scale_2.0
     - 81
     - 110
   * - osc tt
     - 60
     - 86
   * - osc tt_wire_scale_2.0
     - 61
     - 90
   * - pll ff
     - 119
     - 169
   * - pll ff_wire_scale_2.0
     - 191
     - 294
   * - pll ss
     - 110
     - 150
   * - pll ss_wire_scale_2.0
     - 156
     - 251
   * - pll tt
     - 106
     - 148
   * - pll tt_wire_scale_2.0
     - 169
     - 284
   * - pump_mc ff
     - 30
     - 63
   * - pump_mc ss
     - 25
     - 49
   * - pump_mc tt
     - 30
     - 57
   * - range ff
     - 476
     - 661
   * - range ff_wire_scale_2.0
     - 128
     - 207
   * - range ss
     - 416
     - 550
   * - range ss_wire_scale_2.0
     - 135
     - 210
   * - range tt
     - 594
     - 780
   * - range tt_wire_scale_2.0
     - 121
     - 199
   * - osc ff (in fault band_bank_order)
     - 53
     - 79
   * - osc ss (in fault band_bank_order)
     - 102
     - 156
   * - osc tt (in fault band_bank_order)
     - 74
     - 103
   * - pll ff (in fault filter_swap)
     - 230
     - not sampled
   * - pll ss (in fault filter_swap)
     - 194
     - 271
   * - pll tt (in fault filter_swap)
     - 219
     - 312
   * - flow tt (in fault ring_blockage)
     - 201
     - 0 (stopped at once)
   * - logic tt (in fault search_direction)
     - 153
     - 75
   * - benches, summed
     - 10139
     - 13879
   * - fault copies, summed
     - 1226
     - 995


1.1 Two-core clean-clone run of commit 5dbc669
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole of .ci/run ran once on a fresh clone of commit 5dbc669 beside
the shared folder, with an empty HOME and CI=true, on two of the
machine's 8 cores (`/usr/bin/time -v taskset -c 0,1 bash .ci/run`). It
ended SIGNOFF PASS with exit 0: the spec check passed 27 of 27 items in
5455 s and the faults check caught 4 of 4 in 687 s. pytest passed 650
tests in 88 s. It took 1 h 43 min 53 s of wall time and 194.3
processor-minutes (11535.9 s user and 123.8 s system time, 2.08 GB
peak). That meets the 110 minutes and 200 processor-minutes that the
earlier runs were held to, and misses the 100 minutes and 180
processor-minutes now asked, so ci_time stays in signoff/pending.

The run was not alone on the machine. At its start runs outside CI held
the other six cores: the whole-transistor runs of make loop-full at tt,
ss and ff and the cross corners' settling runs of make sweep, with the
processor-time sampler. The settling runs ended in its first 5 minutes,
the loop-full run at ff at its 23rd minute, tt at its 51st and ss at
its 77th. Their effect on this run's time was not measured.

Two changes cut the processor time against the run of commit da4a5af.
The ring_blockage fault's copy stops after global routing
(doc/notes/core-too-small-fault.md), 201 processor-seconds against 946.
The benches of a corner share one calibration (doc/notes/ci-processor-time.md,
attempt 11): the pll bench took 106 to 119 s a corner against 193 to
223, and the logic bench 41 s against 155. Read from the logs, the
calibration was built six times, once for each corner and wire scale:
by the range bench at tt, ss and ff and by the pll bench with doubled
wires, and the other eight benches copied it. The range bench at tt took
594 s against 515, which the shared calibration does not explain. The
osc bench no longer runs its band 7 point at the
supply, and the pll bench runs the loop model with the design's wire
loads only (doc/notes/unread-runs.md). The settling deck is unchanged:
no scheme that was tried raised its step ceiling with every edge within
0.1 ps of the present run and less processor time
(doc/notes/settle-step-ceiling.md, section 6). The loop bench's
settling run therefore took the same points as before (221,676 at tt,
271,676 at ss and 217,209 at ff in the runs of commit 7321dea in that
note), and the loop bench's figures of this run equal those runs' to
their printed digits (lock time 0.3620, 0.5980 and 0.2980 us, step error
4.398, 4.629 and 11.080%, power 1.4699, 1.0952 and 2.2266 mW at tt, ss
and ff).

The table gives the processor time of each run folder in seconds,
sampled from /proc every 0.5 s by scripts/bench_cpu.py, beside the run
of commit da4a5af. The runs outside CI are left out of the table and
the sums (bench_cpu.py now lists the folders of other trees apart from
the sums).

.. list-table::
   :header-rows: 1

   * - Run folder
     - da4a5af, two cores
     - 5dbc669, two cores
   * - div ff
     - 217
     - 240
   * - div ff_wire_scale_2.0
     - 204
     - 220
   * - div ss
     - 200
     - 213
   * - div ss_wire_scale_2.0
     - 194
     - 190
   * - div tt
     - 231
     - 220
   * - div tt_wire_scale_2.0
     - 204
     - 214
   * - flow tt
     - 807
     - 847
   * - logic tt
     - 155
     - 41
   * - loop ff
     - 1425
     - 1275
   * - loop ss
     - 1413
     - 1397
   * - loop tt
     - 1377
     - 1368
   * - loop tt_wire_scale_2.0
     - 841
     - 736
   * - osc ff
     - 47
     - 45
   * - osc ff_wire_scale_2.0
     - 46
     - 47
   * - osc ss
     - 82
     - 79
   * - osc ss_wire_scale_2.0
     - 80
     - 81
   * - osc tt
     - 63
     - 60
   * - osc tt_wire_scale_2.0
     - 62
     - 61
   * - pll ff
     - 223
     - 119
   * - pll ff_wire_scale_2.0
     - 188
     - 191
   * - pll ss
     - 193
     - 110
   * - pll ss_wire_scale_2.0
     - 163
     - 156
   * - pll tt
     - 209
     - 106
   * - pll tt_wire_scale_2.0
     - 168
     - 169
   * - pump_mc ff
     - 27
     - 30
   * - pump_mc ss
     - 23
     - 25
   * - pump_mc tt
     - 28
     - 30
   * - range ff
     - 445
     - 476
   * - range ff_wire_scale_2.0
     - 118
     - 128
   * - range ss
     - 350
     - 416
   * - range ss_wire_scale_2.0
     - 115
     - 135
   * - range tt
     - 515
     - 594
   * - range tt_wire_scale_2.0
     - 116
     - 121
   * - osc ff (in fault band_bank_order)
     - 57
     - 53
   * - osc ss (in fault band_bank_order)
     - 108
     - 102
   * - osc tt (in fault band_bank_order)
     - 81
     - 74
   * - pll ff (in fault filter_swap)
     - 244
     - 230
   * - pll ss (in fault filter_swap)
     - 206
     - 194
   * - pll tt (in fault filter_swap)
     - 210
     - 219
   * - flow tt (in fault ring_blockage)
     - 946
     - 201
   * - logic tt (in fault search_direction)
     - 148
     - 153
   * - benches, summed
     - 10531
     - 10139
   * - fault copies, summed
     - 1999
     - 1226
   * - the whole run, /usr/bin/time
     - 12852
     - 11660
   * - not in a run folder (pytest, signoff, make) or missed
     - 322
     - 294

1.2 Two-core clean-clone run of commit da4a5af
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole of .ci/run ran once on a fresh clone of commit da4a5af beside
the shared folder, with an empty HOME and CI=true, on two of the
machine's 8 cores (`/usr/bin/time -v taskset -c 0,1 bash .ci/run`). It
ended SIGNOFF OPEN with exit 0: the spec check passed 26 of 27 items in
5724 s, the one open item being drift_bandwidth at ff, which stands in
signoff/pending, and the faults check caught 4 of 4 in 1057 s. pytest
passed 595 tests in 76 s. It took 1 h 54 min 19 s of wall time and
214.2 processor-minutes (12693.4 s user and 159.1 s system time,
2.01 GB peak), against 110 minutes and 200 processor-minutes, so
ci_time stays in signoff/pending. It stayed under the 222.5
processor-minutes of the design review's run of commit b3e020a.

The run was not alone on the machine. Runs outside CI held cores 2 to 7
for most of it: make fixed-control, make drift-settle at ss and ff and
make sweep on commit 73f0213, and the range, pll, loop, logic and
pump_mc benches of a scratch tree. Their effect on this run's time was
not measured. The div decks, which no commit between the two runs
changed, took 194 to 231 s here against 216 to 311 s in the run of
commit 1be7d97, so the machine ran about a quarter faster on this day,
and the two runs cannot be compared bench by bench.

The table gives the processor time of each run folder in seconds,
sampled from /proc every 0.5 s by scripts/bench_cpu.py, beside the run
of commit 1be7d97. The runs outside CI are left out of the table and
the sums. The range bench now judges the drifted loop at every N, with
the ring's gain read on transistors about each drifted lock point and
the pump run at the other temperature.

.. list-table::
   :header-rows: 1

   * - Run folder
     - 1be7d97, two cores
     - da4a5af, two cores
   * - div ff
     - 294
     - 217
   * - div ff_wire_scale_2.0
     - 240
     - 204
   * - div ss
     - 305
     - 200
   * - div ss_wire_scale_2.0
     - 216
     - 194
   * - div tt
     - 311
     - 231
   * - div tt_wire_scale_2.0
     - 229
     - 204
   * - flow tt
     - 824
     - 807
   * - logic tt
     - 144
     - 155
   * - loop ff
     - 1466
     - 1425
   * - loop ss
     - 1495
     - 1413
   * - loop tt
     - 1452
     - 1377
   * - loop tt_wire_scale_2.0
     - 891
     - 841
   * - osc ff
     - 48
     - 47
   * - osc ff_wire_scale_2.0
     - 45
     - 46
   * - osc ss
     - 84
     - 82
   * - osc ss_wire_scale_2.0
     - 86
     - 80
   * - osc tt
     - 64
     - 63
   * - osc tt_wire_scale_2.0
     - 59
     - 62
   * - pll ff
     - 262
     - 223
   * - pll ff_wire_scale_2.0
     - 201
     - 188
   * - pll ss
     - 229
     - 193
   * - pll ss_wire_scale_2.0
     - 161
     - 163
   * - pll tt
     - 231
     - 209
   * - pll tt_wire_scale_2.0
     - 176
     - 168
   * - pump_mc ff
     - 27
     - 27
   * - pump_mc ss
     - 21
     - 23
   * - pump_mc tt
     - 24
     - 28
   * - range ff
     - 375
     - 445
   * - range ff_wire_scale_2.0
     - 135
     - 118
   * - range ss
     - 326
     - 350
   * - range ss_wire_scale_2.0
     - 121
     - 115
   * - range tt
     - 405
     - 515
   * - range tt_wire_scale_2.0
     - 137
     - 116
   * - osc ff (in fault band_bank_order)
     - 77
     - 57
   * - osc ss (in fault band_bank_order)
     - 117
     - 108
   * - osc tt (in fault band_bank_order)
     - 83
     - 81
   * - pll ff (in fault filter_swap)
     - 229
     - 244
   * - pll ss (in fault filter_swap)
     - 209
     - 206
   * - pll tt (in fault filter_swap)
     - 236
     - 210
   * - flow tt (in fault ring_blockage)
     - 1056
     - 946
   * - logic tt (in fault search_direction)
     - 163
     - 148
   * - benches, summed
     - 11083
     - 10531
   * - fault copies, summed
     - 2169
     - 1999
   * - the whole run, /usr/bin/time
     - 13587
     - 12852
   * - not in a run folder (pytest, signoff, make) or missed
     - 335
     - 322

1.3 Two-core clean-clone run of commit 1be7d97
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole of .ci/run ran once on a fresh clone of commit 1be7d97 beside
the shared folder, with an empty HOME and CI=true, on two of the
machine's 8 cores (`/usr/bin/time -v taskset -c 0,1 bash .ci/run`). It
ended SIGNOFF PASS with exit 0: the spec check passed 25 of 25 items in
6000 s, and the faults check caught 4 of 4 in 1144 s. pytest passed 527
tests in 84 s. It took 2 h 0 min 32 s of wall time and 226.4
processor-minutes (13417.2 s user and 169.6 s system time, 2.09 GB
peak), against 110 minutes and 200 processor-minutes. A machine with two
cores would have refused it, past 120 minutes. ci_time stays in
signoff/pending with these figures.

The run was not alone on the machine. Over its first 23 minutes three
loop bench runs outside CI (the landed tree's loop bench at ff, and the
loop bench with doubled wire loads at ss and ff) held cores 2, 3 and 5,
one ngspice run each. The div runs, all made in that time, took 294 to
311 s at single wire loads against 172 to 187 s in the run of commit
c7a8678. After the run the div bench at tt with doubled wire loads was
run twice at once on an otherwise idle machine, `taskset -c N signoff
sim signoff/pll.toml div --corner tt --at wire_scale=2.0 -j 1`, on
commit 0129d6d (one fb period a modulus) and on 1be7d97 (N = 19 held
five periods). The first took 227.4 and the second 263.9 user seconds,
so the held deck costs 16% more. The same deck of 0129d6d took 171 s in
the run of commit c7a8678, so the machine itself ran about a third
slower on this day, and the figures of this run and of the run of
commit c7a8678 cannot be compared bench by bench. The loop bench at
ff, whose settling run now steps at 5 ps, gains about 110 s
(doc/notes/pfd-reset-delay.md). How much of the whole growth this
commit brings on a machine of the earlier speed was not measured, and
no second CI run was made.

The table gives the processor time of each run folder in seconds,
sampled from /proc every 0.5 s by scripts/bench_cpu.py, beside the run
of commit c7a8678. The three runs outside CI are left out of the table
and the sums.

.. list-table::
   :header-rows: 1

   * - Run folder
     - c7a8678, two cores
     - 1be7d97, two cores
   * - div ff
     - 187
     - 294
   * - div ff_wire_scale_2.0
     - 199
     - 240
   * - div ss
     - 172
     - 305
   * - div ss_wire_scale_2.0
     - 163
     - 216
   * - div tt
     - 180
     - 311
   * - div tt_wire_scale_2.0
     - 171
     - 229
   * - flow tt
     - 766
     - 824
   * - logic tt
     - 133
     - 144
   * - loop ff
     - 1236
     - 1466
   * - loop ss
     - 1335
     - 1495
   * - loop tt
     - 1329
     - 1452
   * - loop tt_wire_scale_2.0
     - 869
     - 891
   * - osc ff
     - 43
     - 48
   * - osc ff_wire_scale_2.0
     - 43
     - 45
   * - osc ss
     - 76
     - 84
   * - osc ss_wire_scale_2.0
     - 75
     - 86
   * - osc tt
     - 57
     - 64
   * - osc tt_wire_scale_2.0
     - 56
     - 59
   * - pll ff
     - 201
     - 262
   * - pll ff_wire_scale_2.0
     - 176
     - 201
   * - pll ss
     - 179
     - 229
   * - pll ss_wire_scale_2.0
     - 166
     - 161
   * - pll tt
     - 192
     - 231
   * - pll tt_wire_scale_2.0
     - 183
     - 176
   * - pump_mc ff
     - 27
     - 27
   * - pump_mc ss
     - 21
     - 21
   * - pump_mc tt
     - 27
     - 24
   * - range ff
     - 306
     - 375
   * - range ff_wire_scale_2.0
     - 150
     - 135
   * - range ss
     - 275
     - 326
   * - range ss_wire_scale_2.0
     - 172
     - 121
   * - range tt
     - 292
     - 405
   * - range tt_wire_scale_2.0
     - 137
     - 137
   * - osc ff (in fault band_bank_order)
     - 68
     - 77
   * - osc ss (in fault band_bank_order)
     - 110
     - 117
   * - osc tt (in fault band_bank_order)
     - 76
     - 83
   * - pll ff (in fault filter_swap)
     - 253
     - 229
   * - pll ss (in fault filter_swap)
     - 207
     - 209
   * - pll tt (in fault filter_swap)
     - 226
     - 236
   * - flow tt (in fault ring_blockage)
     - 1146
     - 1056
   * - logic tt (in fault search_direction)
     - 171
     - 163
   * - benches, summed
     - 9594
     - 11083
   * - fault copies, summed
     - 2257
     - 2169
   * - the whole run, /usr/bin/time
     - 12127
     - 13587
   * - not in a run folder (pytest, signoff, make) or missed
     - 276
     - 335

1.4 Two-core clean-clone run of commit c7a8678
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole of .ci/run ran once on a fresh clone of commit c7a8678 beside
the shared folder, with an empty HOME and CI=true, on two of the
machine's 8 cores (`/usr/bin/time -v taskset -c 0,1 bash .ci/run`). It
ended SIGNOFF FAIL with exit 2, on one item: the spec check passed 25 of
26 items in 5235 s, and failed the pending row route_settled, under
which nothing failed any more (the flow bench read route_zero_pass 3,
met; doc/notes/route-settled.md, section 4). pytest passed 482 tests,
and the faults check caught 4 of 4 in 1194 s. It took 1 h 47 min 53 s
of wall time and 202.1 processor-minutes (11967.5 s user and 159.8 s
system time, 1.97 GB peak). The 110 minutes are met, and the 200
processor-minutes are missed by 2.1, so ci_time stays in
signoff/pending. The next commit, f9b6dc7, takes the row out of
signoff/pending and changes documents only; its whole .ci/run ran on a
fresh clone on six cores (section 1.4). For this run's first 8 minutes
a make drift-settle run at ss held one of cores 2 to 7, and the run of
section 1.4 started on cores 2 to 7 at minute 90, during this run's
faults check; their effect on its time (the faults check took 1194 s,
against 1039 s in the run of 3a21703) was not measured.

Against the two-core run of commit 3a21703 (204.8 processor-minutes,
1 h 48 min 57 s), this run adds the ring's rising source, the range
bench's runs at the corner's own temperature and about the drifted lock
point, and a spur run twice as long (32 cycles), and takes 2.7
processor-minutes less: the controller's new band-search constant made
the detailed route settle two passes earlier (flow tt 766 s against
1077 s), and the loop benches at tt, ss and ff ran 100 to 160 s shorter (the one with doubled wires 101 s longer).

The table gives the processor time of each run folder, sampled from
/proc every 0.5 s by scripts/bench_cpu.py, beside the run of commit
3a21703. The sampler also counted the runs of section 1.4 and a
drift-settle run in other trees, and those rows are left out of the
table and the sums.

.. list-table::
   :header-rows: 1

   * - Run folder
     - 3a21703, two cores
     - c7a8678, two cores
   * - div ff
     - 199
     - 187
   * - div ff_wire_scale_2.0
     - 193
     - 199
   * - div ss
     - 177
     - 172
   * - div ss_wire_scale_2.0
     - 172
     - 163
   * - div tt
     - 186
     - 180
   * - div tt_wire_scale_2.0
     - 179
     - 171
   * - flow tt
     - 1077
     - 766
   * - logic tt
     - 150
     - 133
   * - loop ff
     - 1351
     - 1236
   * - loop ss
     - 1493
     - 1335
   * - loop tt
     - 1437
     - 1329
   * - loop tt_wire_scale_2.0
     - 768
     - 869
   * - osc ff
     - 48
     - 43
   * - osc ff_wire_scale_2.0
     - 41
     - 43
   * - osc ss
     - 80
     - 76
   * - osc ss_wire_scale_2.0
     - 78
     - 75
   * - osc tt
     - 60
     - 57
   * - osc tt_wire_scale_2.0
     - 58
     - 56
   * - pll ff
     - 204
     - 201
   * - pll ff_wire_scale_2.0
     - 148
     - 176
   * - pll ss
     - 180
     - 179
   * - pll ss_wire_scale_2.0
     - 129
     - 166
   * - pll tt
     - 169
     - 192
   * - pll tt_wire_scale_2.0
     - 133
     - 183
   * - pump_mc ff
     - 30
     - 27
   * - pump_mc ss
     - 22
     - 21
   * - pump_mc tt
     - 26
     - 27
   * - range ff
     - 295
     - 306
   * - range ff_wire_scale_2.0
     - 142
     - 150
   * - range ss
     - 271
     - 275
   * - range ss_wire_scale_2.0
     - 160
     - 172
   * - range tt
     - 268
     - 292
   * - range tt_wire_scale_2.0
     - 132
     - 137
   * - osc ff (in fault band_bank_order)
     - 49
     - 68
   * - osc ss (in fault band_bank_order)
     - 108
     - 110
   * - osc tt (in fault band_bank_order)
     - 67
     - 76
   * - pll ff (in fault filter_swap)
     - 206
     - 253
   * - pll ss (in fault filter_swap)
     - 170
     - 207
   * - pll tt (in fault filter_swap)
     - 179
     - 226
   * - flow tt (in fault ring_blockage)
     - 1066
     - 1146
   * - logic tt (in fault search_direction)
     - 106
     - 171
   * - benches, summed
     - 10056
     - 9594
   * - fault copies, summed
     - 1951
     - 2257
   * - the whole run, /usr/bin/time
     - 12289
     - 12127
   * - not in a run folder (pytest, signoff, make) or missed
     - 282
     - 276

1.5 Six-core clean-clone run of commit f9b6dc7
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The commit after c7a8678, f9b6dc7, removes the stale route_settled row
from signoff/pending and changes documents only. Its whole .ci/run ran
once on a fresh clone beside the shared folder, with an empty HOME and
CI=true, on six of the machine's cores (`/usr/bin/time -v taskset -c
2-7 bash .ci/run`), started during the faults check of the run above.
It ended SIGNOFF PASS with exit 0: pytest passed 482 tests, the spec
check passed 25 of 25 items in 2556 s and the faults check caught 4 of
4 in 797 s. It took 56 min 49 s of wall time and 261.5
processor-minutes (15474.7 s user and 212.5 s system time). It is not
the two-core run of the budget, and its processor time was not compared
with that run's folder by folder.
The rows still in signoff/pending are the project's own items and
stretch rows, so this is not a release.

1.6 Two-core clean-clone run of commit 3a21703
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The whole of .ci/run ran once on a fresh clone of commit 3a21703 beside
the shared folder, with an empty HOME and CI=true, on two of the
machine's 8 cores (`/usr/bin/time -v taskset -c 0,1 bash .ci/run`), so
that signoff sized its pool to two as on a two-core machine. It ended
SIGNOFF OPEN with exit 0: pytest passed 468 tests, the spec check
passed 23 of 25 items in 5445 s, with drift_tracking and route_settled
open in signoff/pending, and the faults check caught 4 of 4 in 1039 s.
It took 1 h 48 min 57 s of wall time and 204.8 processor-minutes
(12130.9 s user and 158.0 s system time, 187% of a core on average,
3.7 GB peak). The 110 minutes are met, and the 200 processor-minutes
are missed by 4.8, so ci_time stays in signoff/pending. For its first
21 minutes a loop bench run at ss on a copy of the tree held two other
cores of the machine, and other helpers' runs had ended before the run
started. Its effect on this run's processor time was not measured.

The commits after 3a21703 change documents, the pending list and two
pieces of code that were not run by a whole CI: the range bench's
read-back moved into the oscillator control of scripts/osc_sweep.tcl,
whose decks were compared byte for byte with the old ones and run once
(`signoff sim signoff/pll.toml range --corner tt`, the same log
figures), and flow/run.tcl reading the router's log once, judged again
with `tclsh flow/run.tcl --read` on this run's flow folder (the same
figures).

Against the two-core run of commit 62ac4fc in the fifth design review
(2 h 26 min 17 s and 272.8 processor-minutes), the run is 37 minutes
and 68 processor-minutes shorter, although it adds the range bench.
The cuts are the headroom run's move from the pll bench to the range
bench (so filter_swap's copies no longer run it), KLU on the
whole-synthesizer decks with shorter lock-point runs and no pump fit
with doubled wires (attempt 8 of doc/notes/ci-processor-time.md), the
settling deck's 6 ps step ceiling (doc/notes/settle-step-ceiling.md),
the headroom deck's start with fb low (doc/notes/divider-deck-time.md)
and the ring_blockage copy's router stopping after pass 3
(doc/notes/route-settled.md). The gain of each cut alone is given in
those notes, from single-bench runs.

The table gives the processor time of each run folder, sampled from
/proc every 0.5 s by scripts/bench_cpu.py, beside the run of commit
9779834 of section 2. That run had 8 cores, where a run's processor time
grows with the load, so the two columns differ by the machine as well as
by the cuts. The sampler also counted the loop bench run at ss on the
copy of the tree named above, as a fault's copy (893 and 505 s), and
those two rows are left out of the table and the sums.

Its table of processor time by run folder is the left column of section 1.3's table.

2. Clean-clone runs of commits 6d17b50, e62658a and 9779834
-----------------------------------------------------------

The whole of .ci/run ran on a fresh clone of commit 6d17b50 beside the
shared folder, with an empty HOME (/usr/bin/time -v bash .ci/run), while
the three whole-transistor runs of doc/loop_full/ held three cores of
their own, so the run had five cores until they ended, 43 minutes in,
and eight after. It ended SIGNOFF PASS with exit 0: pytest passed 350
tests, the spec check passed 23 of 23 items in 2695 s, and the faults
check caught 4 of 4 in 835 s (ring_blockage with 120 router
violations). It took 59 min 45 s of wall time and 242.4
processor-minutes (14339.4 s user and 203.1 s system time).

That figure is high because of the five cores: signoff ran about
fifteen ngspice runs on them, and a run's processor time grows when the
machine is oversubscribed (doc/notes/ci-processor-time.md). The
processor time of each run folder was sampled from /proc every 0.5 s
(scripts/bench_cpu.py). In that run the four loop bench runs took 1992,
1998, 1877 and 1049 s (tt, ss, ff, tt with doubled wire loads), the six
pll bench runs 231 to 311 s, the flow 1181 s, and among the faults the
flow of ring_blockage 1384 s and the three pll runs of filter_swap 266
to 272 s.

The same code ran again as commit e62658a (later commits change the
sampling script and documents only) on a fresh clone with an empty HOME,
on this machine's 8 cores with nothing else running. It ended SIGNOFF
PASS with exit 0: pytest passed 350 tests, the spec check passed 23 of
23 items in 1539 s and the faults check caught 4 of 4 in 849 s
(ring_blockage with 120 router violations). It took 40 min 29 s of
wall time and 223.4 processor-minutes (13203.5 s user and 201.7 s
system time). The 40 minutes on 8 cores are met within 29 s and the 200
processor-minutes are missed by 23.4, so ci_time stays in
signoff/pending. The four loop bench runs are 6342 s of the 13405, the
fault copies 2593 s, of which the ring_blockage flow is 1416 s.

The table gives the processor time of each run folder of that run,
sampled from /proc every 0.5 s by scripts/bench_cpu.py (a fault's
copy named after the fault).

.. list-table::
   :header-rows: 1

   * - Run folder
     - Processor seconds
   * - div ff
     - 182
   * - div ff_wire_scale_2.0
     - 210
   * - div ss
     - 177
   * - div ss_wire_scale_2.0
     - 191
   * - div tt
     - 182
   * - div tt_wire_scale_2.0
     - 191
   * - flow tt
     - 1071
   * - logic tt
     - 129
   * - loop ff
     - 1665
   * - loop ss
     - 1827
   * - loop tt
     - 1792
   * - loop tt_wire_scale_2.0
     - 1058
   * - osc ff
     - 39
   * - osc ff_wire_scale_2.0
     - 40
   * - osc ss
     - 73
   * - osc ss_wire_scale_2.0
     - 75
   * - osc tt
     - 53
   * - osc tt_wire_scale_2.0
     - 57
   * - pll ff
     - 280
   * - pll ff_wire_scale_2.0
     - 246
   * - pll ss
     - 247
   * - pll ss_wire_scale_2.0
     - 223
   * - pll tt
     - 243
   * - pll tt_wire_scale_2.0
     - 230
   * - pump_mc ff
     - 31
   * - pump_mc ss
     - 25
   * - pump_mc tt
     - 28
   * - osc ff (in fault band_bank_order)
     - 47
   * - osc ss (in fault band_bank_order)
     - 98
   * - osc tt (in fault band_bank_order)
     - 67
   * - pll ff (in fault filter_swap)
     - 309
   * - pll ss (in fault filter_swap)
     - 274
   * - pll tt (in fault filter_swap)
     - 279
   * - flow tt (in fault ring_blockage)
     - 1416
   * - logic tt (in fault search_direction)
     - 100
   * - benches, summed
     - 10565
   * - fault copies, summed
     - 2593
   * - the whole run, /usr/bin/time
     - 13405
   * - not in a run folder (pytest, signoff, make) or missed
     - 247

The whole of .ci/run ran again on a fresh clone of commit 9779834,
with an empty HOME and nothing else running on the machine's 8 cores
(/usr/bin/time -v bash .ci/run). This commit holds the smaller pump
calibration, the settling run without its phase step at wire scale 2,
the shorter ring-gain side runs (attempts 6 and 7 of
doc/notes/ci-processor-time.md), and the additions of the divider and
sampling-clock work: the true-sense pointer flip-flops, the div bench's
phase and select vectors, the headroom run at N = 27, the four supply
currents and clkout in the transistor runs, and the controller's P and
S crossing. It ended SIGNOFF PASS with exit 0: pytest passed 408 tests,
the spec check 23 of 23 items in 1892 s and the faults check 4 of 4 in
870 s. It took 46 min 55 s of wall time and 271.5 processor-minutes
(16087.0 s user and 205.4 s system time), over both the 200
processor-minutes and the 40 minutes, so ci_time stays in
signoff/pending. Against the run of e62658a the pll bench runs rose
from 223 to 280 s to 341 to 453 s (the headroom run holds N = 27 as
well), the div bench runs from 177 to 210 s to 240 to 267 s, and the
loop bench runs from 1058 to 1827 s to 1175 to 2162 s. The table gives
the processor time of each run folder of that run, sampled as above.

.. list-table::
   :header-rows: 1

   * - Run folder
     - Processor seconds
   * - div ff
     - 248
   * - div ff_wire_scale_2.0
     - 267
   * - div ss
     - 243
   * - div ss_wire_scale_2.0
     - 242
   * - div tt
     - 240
   * - div tt_wire_scale_2.0
     - 248
   * - flow tt
     - 1113
   * - logic tt
     - 162
   * - loop ff
     - 1937
   * - loop ss
     - 2162
   * - loop tt
     - 2116
   * - loop tt_wire_scale_2.0
     - 1175
   * - osc ff
     - 55
   * - osc ff_wire_scale_2.0
     - 50
   * - osc ss
     - 99
   * - osc ss_wire_scale_2.0
     - 90
   * - osc tt
     - 76
   * - osc tt_wire_scale_2.0
     - 64
   * - pll ff
     - 453
   * - pll ff_wire_scale_2.0
     - 390
   * - pll ss
     - 414
   * - pll ss_wire_scale_2.0
     - 341
   * - pll tt
     - 434
   * - pll tt_wire_scale_2.0
     - 346
   * - pump_mc ff
     - 35
   * - pump_mc ss
     - 32
   * - pump_mc tt
     - 42
   * - osc ff (in fault band_bank_order)
     - 58
   * - osc ss (in fault band_bank_order)
     - 139
   * - osc tt (in fault band_bank_order)
     - 90
   * - pll ff (in fault filter_swap)
     - 455
   * - pll ss (in fault filter_swap)
     - 398
   * - pll tt (in fault filter_swap)
     - 393
   * - flow tt (in fault ring_blockage)
     - 1269
   * - logic tt (in fault search_direction)
     - 130
   * - benches, summed
     - 13073
   * - fault copies, summed
     - 2933
   * - the whole run, /usr/bin/time
     - 16292
   * - not in a run folder (pytest, signoff, make) or missed
     - 286

3. Clean-clone run of commit 0e4ab49
------------------------------------

The whole of .ci/run ran once on a fresh clone of commit 0e4ab49 beside
the shared folder, with an empty HOME, on this machine's 8 cores
(/usr/bin/time -v bash .ci/run). The machine was not free: the
whole-transistor loop runs of make loop-full (doc/loop_full.rst) ran
beside it, two of them for its first 25 minutes (a third had just been
ended by the kernel for memory) and one until its last 10 minutes, each
holding about 8 to 9.5 GB, and the run met 16171 major page faults. It
took 55 min 47 s of wall time and 249.4 processor-minutes (14706.9 s
user and 254.5 s system time), and ended SIGNOFF FAIL with exit 2:
pytest passed 340 tests, the spec check passed 22 of 22 items in
2488 s, and the faults check passed 3 of 4 in 823 s; the core_too_small
fault did not make route_clean fail, because its 85% core now routes
clean within the flow's six passes. The fault was then set to 89.5% and
0.96, which a single flow run showed leaving one violation; no
clean-clone run has checked it since (doc/notes/core-too-small-fault.md).

Neither the 200 processor-minutes nor the 40 minutes on 8 cores is
shown met by this run. How much of the excess is the shared machine
(the 8 cores carried up to 14 processes, against about 12 in the runs
below, with memory short) and how much is this commit's added runs (two
3 ns transistor runs a loop-bench corner for the ring's gain, the one
calibration's hold steps and lock points in the logic bench and its
fault rerun, the pump fit's extra nanosecond) was not measured; the
added runs were estimated beforehand at about 15 to 20
processor-minutes over the 186.0 of section 4. The item stands in
signoff/pending (ci_time) until a clean-clone run on a free machine
records it.

4. Clean-clone run of commit 183c55e
------------------------------------

The whole of .ci/run ran once on a fresh clone of commit 183c55e, with
an empty HOME, on this machine's 8 cores (/usr/bin/time -v bash
.ci/run), with nothing else running. It took 36 min 35 s of wall time
and 186.0 processor-minutes (10997.5 s user and 163.4 s system time),
and ended SIGNOFF OPEN with exit 0, with only loop_correction at ss,
which stands in signoff/pending, failing. pytest passed 316 tests. The
spec check took 1476 s and the four faults 693 s after it. The flow
bench ran beside the other benches and took 818 s of wall time on its
two threads. The core_too_small fault runs the flow again on a copy,
about 11 min 30 s on its own, and set the faults' time. Both the
45 minutes aimed at on 8 cores and the 220 processor-minutes allowed
with the flow in are met, as is the 200-minute limit. No two-core run
of this commit was made; at this processor time it would take about
95 minutes (an estimate), inside the 120 minutes that CI allows.

5. Clean-clone run of commit 9cdd980
------------------------------------

The whole of .ci/run ran once on a fresh clone of commit 9cdd980, the
first with the flow bench, under the same conditions. It took 32 min
57 s of wall time and 175.0 processor-minutes (10353.6 s user and
145.8 s system time), and ended SIGNOFF FAIL with exit 2, because the
core_too_small fault stopped the flow before routing instead of
failing route_clean (doc/notes/core-too-small-fault.md). The spec check
took 1482 s and gave the same figures as the run of section 3, and the
faults took 470 s.

6. Clean-clone run of commit f4ed88f
------------------------------------

The whole of .ci/run ran once on a fresh clone of commit f4ed88f, with
an empty HOME, on this machine's 8 cores (/usr/bin/time -v bash
.ci/run), with nothing else running. It took 29 min 52 s of wall time
and 146.8 processor-minutes (8752.9 s user and 56.4 s system time),
against 200, and ended SIGNOFF OPEN with exit 0, with only the rows of
signoff/pending failing. The spec check took 1305 s and the three
faults 465 s after it. pytest passed 301 tests. The circuits and bench
decks are those of commit d2c9eca (commit 8abc5c1 rebuilt the run pool
of scripts/deck.tcl that the command benches use), and every figure of
the results table equals that run's. The run of section 6, on the same
design, took 36 min 2 s and 178.9 processor-minutes. This run had the
machine to itself, and the cause of the difference was not measured.
No two-core run of this commit was made.

7. Clean-clone run of commit d2c9eca
------------------------------------

The whole of .ci/run ran once on a fresh clone of commit d2c9eca beside
the shared folder, with an empty HOME, on this machine's 8 cores
(/usr/bin/time -v bash .ci/run). It took 36 min 2 s of wall time and
178.9 processor-minutes (10666.1 s user and 66.6 s system time), against
200, and ended SIGNOFF OPEN with exit 0, with only the rows of
signoff/pending failing. The spec check took 1602 s and the three
faults 532 s after it. Both the 40 minutes aimed at on 8 cores and the
200-minute limit are met.

Every command bench runs its decks one after another on this machine,
except that each loop bench runs its settling run beside the rest, so
the machine carried at most about 12 ngspice runs on its 8 cores. The
new pump_mc bench runs 20 seeds at each corner. On a machine of two
cores the same processor time gives about 90 minutes of wall time,
inside the 120 minutes that CI allows; that figure is an estimate, and
no two-core run of this commit was made.

The table gives each run folder's wall time, with the machine full, so
each is somewhat longer than its processor time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - wire_scale 2 (tt, ss, ff)
   * - osc
     - 67 s
     - 81 s
     - 47 s
     - 95, 131, 74 s
   * - div
     - 213 s
     - 192 s
     - 209 s
     - 289, 263, 280 s
   * - pll
     - 285 s
     - 285 s
     - 356 s
     - 369, 353, 345 s
   * - loop
     - 1154 s
     - 1098 s
     - 1162 s
     - 957 s (tt only)
   * - logic
     - 139 s
     -
     -
     -
   * - pump_mc (20 seeds)
     - 44 s
     - 45 s
     - 52 s
     -

The loop bench's lock-point runs (5 ns) and pump fit took 151 to 208 s,
and its two transistor runs (10.5 reference cycles each), with the end
of the settling run beside them, 698 to 944 s.

8. Clean-clone run of commit edd97d1
------------------------------------

The whole of .ci/run ran once on a fresh clone of commit edd97d1, with
an empty HOME, on this machine's 8 cores. It took 33 min 20 s of wall
time and 213.8 processor-minutes (12758.6 s user and 72.1 s system
time), and ended SIGNOFF OPEN with exit 0. The spec check took 1673 s
and the three faults 296 s after it. The wall time meets the 40 minutes
aimed at on 8 cores, and the processor time misses the 200-minute limit.

In this commit the command benches ran their decks in a pool of up to
four runs each, beside the eight benches that signoff runs at once, so
the machine ran up to about 30 ngspice runs on its 8 cores and each run
took more processor time than it does alone (doc/notes/bench-width.md).
The oscillator sweeps, cut into four runs dealt round the points, also
simulated about 85 ns in the pll bench at tt where one run would have
simulated 55 ns (summed from each point's stop time, with the frequency
guesses of the runs' decks and the frequencies of their fit files),
because every run started with a low frequency guess. The next commit
cuts each sweep into runs of neighbouring points with a guess that
never exceeds the ring's frequency, sizes the pool at one run for each
eight cores with the loop bench's settling run beside it, and shortens the lock-point runs from 6 to 5 ns and the
transistor runs from 11 to 10.5 reference cycles.

The table gives each run folder's wall time in this run, with the
machine full, so it is longer than the folder's processor time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - wire_scale 2 (tt, ss, ff)
   * - osc
     - 108 s
     - 160 s
     - 89 s
     - 119, 168, 85 s
   * - div
     - 443 s
     - 407 s
     - 458 s
     - 469, 384, 473 s
   * - pll
     - 292 s
     - 305 s
     - 341 s
     - 304, 318, 321 s
   * - loop
     - 1209 s
     - 1345 s
     - 1061 s
     - 829 s (tt only)
   * - logic
     - 152 s
     -
     -
     -

9. Clean-clone run of commit 783e563
------------------------------------

The whole of .ci/run ran once on a fresh clone of commit 783e563 beside
the shared folder, with an empty HOME, on this machine's 8 cores
(/usr/bin/time -v bash .ci/run). It took 47 min 17 s of wall time and
197.3 processor-minutes (11770.7 s user and 69.2 s system time), against 200, and ended
SIGNOFF OPEN with only the rows of signoff/pending failing. The spec
check took 2294 s of wall time and the three faults 517 s after it. The wall time misses the 40 minutes
aimed at on 8 cores.

Each bench runs once a corner, and the doubled-wire stretch rows add a
run at wire_scale 2 (the loop bench at tt only). Every command bench runs
its ngspice runs one after another, one thread each, so the table gives
each run folder's wall time, which is also its processor time.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - wire_scale 2 (tt, ss, ff)
   * - osc (17 points, ring, buffer and first divider)
     - 65 s
     - 89 s
     - 55 s
     - 77, 106, 55 s
   * - div (13 moduli, one fb period each, 39.7 ns)
     - 238 s
     - 199 s
     - 238 s
     - 231, 201, 223 s
   * - pll (sweep, hold, pump, ring noise, spur, model, headroom)
     - 303 s
     - 293 s
     - 318 s
     - 286, 294, 289 s
   * - loop (sweep, pump, settling run, lock-point runs, two transistor runs)
     - 1798 s
     - 1840 s
     - 1697 s
     - 1734 s (tt only)
   * - logic (sweep, controller in Icarus)
     - 125 s
     -
     -
     -

The loop bench's settling run (290, 365 and 229 cycles to the phase
step at tt, ss and ff, and 42 after it, at a 5 ps step) and its two
lock-point runs took 789, 900 and 676 s at tt, ss and ff, and its two
transistor runs (N = 28 and 27, 12.5 reference cycles after the
reference edge, 2 ps step) 926, 850 and 934 s. The faults reran the osc
bench at three corners (band_bank_order), the pll bench (filter_swap) and
the logic bench (search_direction).

The loop bench runs are the longest, and signoff starts the deck benches
first, so the loop bench at tt with doubled wire loads began about 9
minutes into the spec check and set its end. On a machine of two cores
the same processor time gives about 99 minutes of wall time, inside the
120 minutes that CI allows; that figure is an estimate, and no two-core
run of this commit was made.

The sections below this one record the earlier design, with a 41-point osc bench,
three fb periods a modulus, a 1.6 us settling run and four transistor
runs.

10. Simulator speed
-------------------

The kit's models limit the step to 1 to 2 ps in transistor decks and
5 ps in the settling run (doc/notes/kit-step-limit.md), so the step
count, not the analysis, sets the time.  The machine of this section is
slower per core than the one of section 11: the same osc run at tt took
385 s alone on one core here against 171 s there.  The figures below
come from the .ci/run of commit 8778d1f on a fresh clone, held to two
cores (taskset -c 0,1), so that signoff ran two runs at a time and each
command bench ran its ngspice runs one after another: each figure is
one run on a core of its own.  Until 01:40 UTC the run of section 10
used the other six cores of the machine.

.. list-table::
   :header-rows: 1

   * - Run
     - tt
     - ss
     - ff
   * - osc bench, 42 transients (ring, buffer, prescaler)
     - 387 s
     - 591 s
     - 277 s
   * - div bench, one transient (divider and driver)
     - 745 s
     - 728 s
     - 719 s
   * - pll bench (top band, then divider at N = 16 and 27)
     - 135 s
     - 133 s
     - 133 s
   * - loop bench: oscillator fit (the osc bench again)
     - 385 s
     - 583 s
     - 274 s
   * - loop bench: settling run, 1.6 us, and pass 1
     - 922 s
     - 1051 s
     - 1014 s
   * - loop bench: four transistor runs, 51 to 54 ns each
     - 1950 s
     - 1814 s
     - 2335 s

The loop bench took 3259, 3450 and 3627 s at tt, ss and ff and 3719 s at tt
with doubled wire loads, inside its 150-minute time-out.  With doubled
wire loads the osc runs took 320 to 613 s, the div runs 690 to 868 s
and the pll runs 140 to 160 s.  The spec check took 12849 s and the band
bank fault 813 s.  The whole .ci/run took 228 minutes and ended
SIGNOFF OPEN, with the same figures as the run of section 10.

11. Sign-off run on 6 to 8 cores
--------------------------------

The .ci/run of commit c1ddbc2 on a fresh clone, on the same machine,
ran on 8 cores for its first 10 minutes and on 6 after, beside the
two-core run above.  Each bench ran once a corner, the doubled-wire
stretch rows added a point at wire_scale 2, and the command benches
started up to four ngspice runs at once.  The table gives the wall time
of each run folder, so a run that shared the machine with more runs
than cores took longer than it would alone.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - wire_scale 2 (tt, ss, ff)
   * - osc
     - 380 s
     - 660 s
     - 268 s
     - 643, 1017, 516 s
   * - div
     - 859 s
     - 807 s
     - 868 s
     - 1186, 1104, 1287 s
   * - pll
     - 127 s
     - 124 s
     - 134 s
     - 210, 190, 267 s
   * - loop
     - 2824 s
     - 2957 s
     - 2702 s
     - 2324 s (tt only)

The spec check took 4049 s and the band bank fault 741 s.  The whole of
.ci/run took 80 minutes of wall time and 397 minutes of processor time,
ended SIGNOFF OPEN and exited 0.  The settling runs at tt, ss and ff
locked (schematic), with lock times of 0.29, 0.66 and 0.33 us and
0.54 us at tt with doubled wire loads, inside the 1.6 us run.

12. Earlier machine
-------------------

The figures below come from the full sign-off run of commit c96a637
plus the pending list, on another machine with 8 cores, every bench
running at once, one ngspice thread a run, and a settling run of 3 us.

.. list-table::
   :header-rows: 1

   * - Run
     - FinFETs
     - Steps
     - Wall time
     - Time a step
   * - osc bench at tt, 42 transients (ring, buffer, prescaler)
     - 361
     - 67,935
     - 171 s
     - 2.5 ms
   * - div bench at ss, one transient (divider and driver)
     - 514
     - 68,009
     - 269 s
     - 4.0 ms
   * - settling run at tt, 3 us (bias, PFD, pump, filter, drivers)
     - 206
     - 609,006
     - about 640 s
     - 1.05 ms
   * - transistor loop run at tt, 51 ns (whole core)
     - 803
     - 27,172
     - 298 s
     - 11 ms

Each bench runs once a corner, and the doubled-wire stretch rows add a
point at wire_scale 2. The table gives the wall time of each run folder
of the same sign-off run.

.. list-table::
   :header-rows: 1

   * - Bench
     - tt
     - ss
     - ff
     - wire_scale 2 (tt, ss, ff)
   * - osc
     - 171 s
     - 256 s
     - 131 s
     - 218, 339, 177 s
   * - div
     - 334 s
     - 269 s
     - 326 s
     - 298, 275, 316 s
   * - pll
     - 57 s
     - 61 s
     - 57 s
     - 67, 55, 58 s
   * - loop
     - 1149 s
     - 1875 s
     - 1105 s
     - 1125 s (tt only)

The spec check took 1990 s in all, and the band bank fault reruns the
osc bench at three corners in about 6 minutes, so a whole sign-off run
takes about 40 minutes on 8 cores. The whole of .ci/run on a fresh
clone of commit 7bcfacd (pip install, pytest, signoff run) took 34.5
minutes on the same machine and ended SIGNOFF OPEN. The loop bench at ss is the longest
run, because its four transistor runs shared the machine with the other
benches. The whole-transistor settling run (make loop-full) has not been
run yet. At 11 ms a step and the 1.9 ps mean step of the transistor
runs, 1 us of it would take about 1.6 hours.
