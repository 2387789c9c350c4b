# The ring-gain check compared the sweep with itself

Found in the fourth design review (case 40): the loop bench read the transistor core's gain at the N = 28 lock point from two runs at vlock -10 and +10 mV, and compared it with the curve's gain there. But the calibration merges sweep points at the lock points of N = 27 and 28, 10 mV either side, into the curve before its second replay, so at N = 28 the curve's gain was the sweep's chord over the same 20 mV. The check could see a load difference between the sweep's deck and the core, never a curve that misdescribes the gain, and it read nothing at the N where the model rows are judged (worst phase margin at N = 16 at tt, lowest bandwidth at N = 23 at ff). Its figure was folded into step_err_pct, which model_agreement defines as the step response.

Fix: the calibration keeps the curve as it was before the lock points joined it (fits/osc_curve_taps.json), and the loop bench reads the core against that taps-only curve at N = 28 and at the corner's worst-phase-margin and lowest-bandwidth N. The two N come from the model on the bench's own replay and pump fit (python3 -m model.report --points). The side runs stop after about 21 ring periods at each N (3 ns at N = 28, 5.25 ns at N = 16), because 3 ns held only 14 periods at N = 19 and the reading refused it. ring_gain_err_pct is the largest magnitude over those N, judged by the new locked row ring_gain_agreement (at most 10%), and step_err_pct is the step response alone. A side run whose frequency cannot be read fails the bench.

Result at tt (`signoff sim signoff/pll.toml loop --corner tt --at wire_scale=1.0` on commit 6c4c5ef, schematic): the worst phase margin is at N = 16 and the lowest bandwidth at N = 23. The core reads -0.85% against the taps-only curve at N = 16 (5.712 against 5.760 GHz/V), -0.99% at N = 23 and -1.11% at N = 28, so ring_gain_err_pct = 1.11%.

The check's fault: tests/faults/ring_gain_curve.patch spreads the band-3 points of the curve 15% about 4.0 GHz in a copy, so N = 16's lock point stays where it was and the curve's gain there is 15% steeper than the ring's. The first form of the patch spread the band about its mean frequency, which moved N = 16's lock point along the band, and its run read only -9.56% at N = 16 (core 5.824 against 6.440 GHz/V), inside the limit, so the patch was changed.

With the patch as it stands, a run on a copy of commit 4601b37 (`signoff sim signoff/pll.toml loop --corner tt --at wire_scale=1.0`, schematic) read the worst phase margin at N = 16 and the lowest bandwidth at N = 18, both in band 3. The core read -13.78% against the taps-only curve at N = 16 (5.711 against 6.624 GHz/V), -13.71% at N = 18 and -1.11% at N = 28, so ring_gain_err_pct = 13.78% and ring_gain_agreement failed, while every other row of the bench was met. The patch is kept in tests/faults/ and is not a sign-off fault, because a fault reruns its row's bench at every corner and the loop bench is the longest.
