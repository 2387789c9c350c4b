# Static phase error under mismatch from the pump's dump node

The pump_mc bench (`signoff sim signoff/pll.toml pump_mc`, schematic, pump at code 0, vctrl held at vdd/2, 20 fixed seeds with a 10 mV one-fin sigma on pfd, charge_pump and bias_mirror) misses the 20 ps stretch limit of static_phase_error at every corner.

| Corner | Mean (ps) | Sigma (ps) | Worst (ps) | Seeds over 20 ps |
|---|---|---|---|---|
| tt | +18.4 | 32.8 | +72.3 | 11 |
| ss | +7.0 | 19.5 | +38.2 | 5 |
| ff | +34.6 | 57.5 | +142.1 | 11 |

Without mismatch the same deck reads +8.5 ps at tt (net charge -0.37 fC on 43.6 uA, a hand run of bench/pump_mc.sp with the tt header). At code 6 it reads -0.100 fC, and the pump bench's third edge pair (bench/pump.sp, hand run at tt) reads -0.120 fC, so one edge pair from the operating point gives the charge of a pair in steady operation.

Cause: the idle currents of both sides meet at the dump node, which has no buffer and settles where the up and dn sources balance. The replica loop balances the replica devices, not the output sources, so a few millivolts of mismatch between the half-unit replica and the 25- and 33-fin sources move that point far from vctrl. In hand runs of the tt seeds with the dump voltage printed, it sat at 0.117 V (seed 11, +72 ps) and 0.130 V (seed 4, +70 ps), at 0.533 V (seed 18, -39 ps), and at 0.409 V (seed 0, -7 ps), against vctrl at 0.350 V. Without mismatch it sits at 0.334 V. When the switches turn, the sink and source nodes swing from the dump voltage to vctrl and share their charge with vctrl. The sense current of seed 11 peaks at -249 uA against a dn current of 43 uA, and the pair leaves -3.1 fC.

Fix (not made, spice/charge_pump.sp belongs to the pump): hold the dump node at vctrl with a unity-gain buffer in place of Cdump alone, or let the replica loop sense the dump node, so that the sink and source nodes start each pulse at vctrl whatever the source mismatch. Longer or wider source and replica devices narrow the spread only by the square root of their area. The bench is to be rerun at tt, ss and ff after the change.

Attempt 2 (not taken): the regulation amplifier sensed the dump node in place of the replica node, with the Miller capacitor moved onto dump, so that the loop balances the output sources themselves. pump_mc then read -1.4 to +6.2 ps at tt, -7.5 to +0.7 ps at ss and +3.8 to +11.2 ps at ff (mean +7.8, sigma 1.8 ps), all within 20 ps (`signoff sim signoff/pll.toml pump_mc` at each corner on that working tree). But the pump bench (hand runs of bench/pump.sp at tt, ss and ff) read the up current with up held on at 293 to 948 uA against 71.7 uA at code 6: while up is steered out, only the dn idle current reaches dump, so the amplifier drives pset to the rail. A long up pulse in acquisition would do the same, so the change was reverted. The next attempt is a follower that holds dump at vctrl beside the replica loop, whose output stage must carry the idle difference of the sources (a few uA under mismatch).
