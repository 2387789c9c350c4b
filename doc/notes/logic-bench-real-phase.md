# Logic bench counts rounded by the harness

Found in the design review, third round, case 33: the harness set the model oscillator back at every monitor window so that an edge fell 10 fs before the boundary. Every open-loop count was then the floor of the curve's count, the replay's rounding, so the replay agreement and monitor_err_pct held by construction. The continuous-mode case read three equal values and passed with software continuous mode removed.

Fix: the oscillator's phase now runs on across windows, so a count is the curve's count rounded down or one more. The monitor case reads every band at N = 16 and 28 and requires some count above the floor. Its continuous part clears valid, changes the band part-way through a window and requires the reading two windows later to be the new band's count. The replay agreement (tests/logic/run.py) feeds the replay the counts that the controller measured and requires the same windows, band, preset, pump code and cycles to CLOSE, with every count the curve's count or one more. divide_during_calibration is judged the same way.

With real phase the replay on rounded-down counts no longer predicts every N. On `signoff sim signoff/pll.toml logic --corner tt` (commit 5afad38, RTL in Icarus on the curve of the oscillator schematic), one count decides the calibration at three N:

| N | Controller (band, preset, pump code) | Replay on rounded-down counts | Deciding window |
|---|---|---|---|
| 17 | 3, 3, 0 | 3, 3, 1 | GAIN at preset 4 read 1092, curve 1091 |
| 22 | 4, 4, 3 | 5, 1, 1 | SEARCH in band 4 read 244 and band 5 read 296, curve 243 and 295 |
| 26 | 5, 3, 2 | 5, 3, 1 | GAIN read 1002 and 926, curve 1001 and 925 |

These N sit within one count of a decision threshold, so the code that the controller reaches there depends on the oscillator's phase when the window opens. The model benches take the replay's codes, so at these N they judge one of two outcomes that the controller can reach. This is not fixed here.

The same run gave 26 of 26 cases, monitor_err_pct 0.1197% (N = 28, band 1, count 402 against 402.48), 7 of 16 counts above the floor, unreachable_flagged 1 and reset_unknown 0. Every reading stays within one count of the curve, and the smallest count, 320 in band 0 at N = 28, holds that to 0.31%.
