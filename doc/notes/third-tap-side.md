# The GAIN step's third tap lay away from the lock point

Found in the fourth design review (case 43): in the clean-clone run of commit 5b6f4aa the loop gain after calibration spread from -16.2 to -2.1% at ff, outside the +-15% aimed at, with N = 18, 19, 22, 23, 26 and 27 at pump code 0, and bandwidth_every_n read 3.639 MHz at ff, N = 23, within 15% of its 3 MHz edge.

Cause: the GAIN step walks one tap at a time until two taps bracket the 1,024-count target, and fits a parabola through three taps to read the slope at the lock point. The third tap was the walk's tap before the pair, or the next one on when the pair was found at once. Either way the fit's middle tap was the walk's last-but-one, so where the lock point lay near the far tap of the pair it sat up to one tap from the middle, at the edge of a fit that extended away from it. At ff, N = 23, the lock point lay 0.93 taps from the middle and the slope read 9.1% high, which a parabola cannot follow over that span on the curve's bend. Two smaller parts came on top: the controller's taps are fractions of the supply, so at 0.735 V one count step stands for a gain 4.8% lower than at 0.70 V, and the model read the spread against the 0.70 V aim. doc/performance.rst blamed the tap spacing alone.

Fix: the fit's middle tap is the bracketing pair's tap nearest the lock point (the one whose count lies nearer 1,024), and the third tap lies on the lock point's side: beyond the walk's last tap when that is the nearer, behind the pair when the earlier tap is, taken from the walk where it measured it. At the rail, where the tap beyond does not exist, the walk's tap before the pair stands in. So the lock point lies within half a tap of the middle. rtl/pump_calibration.sv and model/calibration.py changed together (a flag behind in the RTL, the same three cases in the replay), and the model's spread is read against the aim at the corner's supply (model/report.py, loop_gain_target).

Cost: a window more when the nearer tap is the walk's last or when the pair was found at once and its earlier tap is the nearer, so more N take four 1,024-cycle windows: 6,449 cycles to CLOSE at N = 28 at tt where it took 5,343, and the cold-start lock time (stretch, model) reads 28.9 us at every corner against 24.5 us before. The lock-time issue shortens the sequence.

Result, from the model on the schematic fits of `signoff sim signoff/pll.toml pll` at tt on commit ba258fe and at ss and ff on commit 9477bee, whose calibration and model are the same, and the ss spread from the clean-clone run of commit 6d17b50 (the same figures at every corner, doc/performance.rst):

| Corner | Spread before (5b6f4aa, 0.70 V aim) | Spread after (corner's aim) | Lowest bandwidth over N | Worst phase margin |
|---|---|---|---|---|
| tt | -1.2 to +6.9% | -1.2 to +6.9% | 5.020 MHz | 62.17 deg |
| ss | -1.1 to +10.1% | -4.4 to +4.6% | 5.906 MHz | 61.74 deg |
| ff | -16.2 to -2.1% | -4.4 to +5.6% | 3.919 MHz (N = 21) | 62.29 deg |

At ff, N = 19 and 23 moved from code 0 to code 1; N = 18, 22 and 26 stay at code 0, where the gain is within +2.8% of the aim. The logic bench at tt (RTL in Icarus on the same calibration) reached the replay's band, preset and code at every N, and its record (tests/cases/logic_reached.json) was regenerated from that run.

With doubled wire loads the spread in the clean-clone run of commit 6d17b50 is -3.3 to +4.9% at tt, -1.7 to +9.6% at ss and -5.0 to +6.5% at ff, and the bandwidth over N is lowest at ff, 3.89 MHz with doubled wire loads and 3.92 MHz (bandwidth_every_n) without, 30% above the 3 MHz edge.
