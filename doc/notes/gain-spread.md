# Loop gain spread after calibration

The pll bench logs Icp x Kvco / N for every N against the design target, which was 2 pi x 4.5 MHz / 2.0 kOhm (14.1e3 A Hz/V) in the attempts below and is now 16.5e3 A Hz/V (5.25 MHz, section 'Aim raised to 5.25 MHz'). The aim is a spread within +-15%, which keeps loop_bandwidth and phase_margin inside their limits over the passive box.

The pll bench runs of the clean-clone sign-off run of commit ed90bda (schematic fits, model) gave -6.3 to +17.9% at tt, +1.2 to +16.0% at ss and -17.0 to +9.2% at ff, read against the fixed target. With doubled wire loads they gave -13.1 to +18.5% (tt), +11.4 to +26.1% (ss) and -13.4 to +12.5% (ff).

Causes, as read from the table of each run:

- The controller takes the tap spacing as vdd/14 at 0.70 V, so at 0.665 and 0.735 V it misreads the gain by 5%.
- The pump's currents at the lock points are about 5% above 5 uA x (code + 8) at tt and ss.
- The GAIN step reads the chord between two taps 50 mV apart. Where the curve bends (lock points below 0.30 V or above 0.45 V), the local gain differs from the chord by up to 13%.
- The code step is up to 12.5%, so quantization adds up to +-6%.

Attempt 1 (analysis only): moving the target T from 579 down by 3 to 5% centres tt and ss but pushes ff to -20% at N = 21 (band 1, vctrl 0.47 V, 3.1 GHz/V), so T was left at 579. The next step is a GAIN step that reads three taps and takes the gain at the expected lock voltage, or keeps the overlapping band whose lock point is nearer mid-window.

Attempt 2 (replay on stored fits, then the pll bench): the GAIN step reads a third tap and takes the slope of the parabola through the three counts at the point where it crosses 1,024, and the target allows for the pump's real current where the loop locks.

- Third tap. The replay of model/calibration.py, run on the fit files of each corner of the clean-clone run of commit 783e563 (pll bench folders, pump fits as measured), narrowed the spread to +0.2 to +11.1% (tt), +2.4 to +21.3% (ss) and -5.6 to +9.2% (ff). The chord error at the bends was gone; what stayed was an offset of about +5% at every corner from the pump and +5% at ss from the supply.
- Pump offset. The pump bench at tt (a hand run of bench/pump.sp with the tt header) reads code 6 at 72.9 uA at mid-window against 70 uA, and the pll bench's pump fits read 5.2 to 5.6% over nominal at the lock points of tt, ss and ff. The current is centred over the whole window (about -5% at 0.15 V), so the loop's lock points, in its upper part, see about 5.25 uA a code step. The target becomes 579 x 5.0 / 5.25 = 551.
- Pump step (signoff/pending pump_step). With a base of 24 fins and 3 fins a code step, the step from code 0 was 12.5% by design and read 12.56% at ss. The base is now 25 fins (n) and 33 (p), so the step is 3/25 = 12.0%, and the controller's arithmetic takes the current as (3 x code + 25) / 3 code steps. The base rose from 40 to 41.7 uA, which raises the floor that the high-gain lock points (8 to 9.4 GHz/V) sit on at code 0.
- The pump bench's operating point at tt ended in NaN on every node with a base of 25 and 33 fins (and with 31 or 34 p fins), and converged with 32, 35 or 36; it converged with every count once the PFD's latches were given their reset state by .nodeset. bench/pump.sp now sets it. With it, the pump bench (hand runs of bench/pump.sp with the tt, ss and ff headers on the commit's cells) reads the step from code 0 at 12.06 / 11.97% (up / down, tt), 11.93 / 12.05% (ss) and 12.09 / 11.98% (ff), every current within 7.4% of its nominal value over the control window (worst ss, code 15) and up against down within 5.5% (ss, code 15). So pump_step leaves signoff/pending. A smaller Rref in the bias mirror (5.5 to 7.5 kOhm in place of 8.5 kOhm, which raises the reference device's drain voltage; hand runs at ss and ff with a 34-fin p base) moved the mid-window currents by under 2% and was not taken.

Result (model on the schematic fits, `signoff sim signoff/pll.toml pll` at tt, ss and ff on the working tree of this attempt): -7.4 to +11.4% (tt), -5.5 to +12.9% (ss), -9.4 to +13.3% (ff); with doubled wire loads -1.9 to +9.3% (tt), +2.9 to +11.7% (ss) and -8.6 to +13.4% (ff). Every corner is within +-15%. The highest figures are lock points held at code 0 (ff, N = 22, band 2, 8.1 GHz/V), where a lower current would need a finer step than the 12.5% rule allows on a 5 uA step. The controller's GAIN step takes three 1,024-cycle windows or more, against the two of the plan; the cold-start lock time grows by one cycle at its worst (5,343 cycles to CLOSE).

loop_bandwidth and phase_margin are judged by the model at the codes that calibration picks, so the spread shows in those rows directly.

The clean-clone sign-off run of commit d2c9eca read the same spreads at every corner and wire scale, so the spread leaves signoff/pending.

## Aim raised to 5.25 MHz

The third design review (case 28) found the passive box off centre in the bandwidth window: on the fits of commit 8abc5c1 the box read 3.45 to 5.04 MHz at tt, 3.57 to 5.21 at ss and 3.27 to 4.76 at ff, so ff's lowest point sat below 3.45 MHz, 15% inside the 3 MHz edge. The box is about 1.59 wide, high over low, and the window from 3.45 to 6.96 MHz about 2.02, so the aim was raised by the geometric middle of the room left, about 1.17: the controller's GAIN_TARGET from 551 to 643 (5.25 MHz with 5.25 uA a code step and 2.0 kOhm). The replay reads the constant from rtl/pump_calibration.sv and model/report.py derives the design loop gain from it, so one number sets all three.

Result (model on the schematic fits, `signoff sim signoff/pll.toml pll` at tt, ss and ff on copies of commit 3df99e9): the box reads 4.17 to 6.11 MHz at tt, 4.38 to 6.41 at ss and 3.99 to 5.84 at ff, worst phase margin 62.2, 61.7 and 61.5 deg, and the spread over N is -1.2 to +6.9% at tt, since the codes now lie higher (1 to 9 at tt, against 0 to 6), where a code step is a smaller fraction of the current. The logic bench at tt (RTL in Icarus on the same calibration) reached the replay's band, preset and code at every N.


## Spread at ff after the rising source

Found in the two-core clean-clone run of commit c7a8678 (pll bench at ff, schematic): the gain spread over N = 16 to 28 is -3.1 to +23.7% at ff, against the architecture's +-15%, and -1.8 to +7.7% at tt and -5.9 to +6.9% at ss. Before the ring's rising source it was -4.4 to +5.6% at ff (run of commit 3a21703).

Cause: the band search now centres the lock point in its band (doc/notes/range-after-calibration.md), where the ring's gain is highest, and the rising source's current does not tune. At ff the gain at the lock point rose to 7.2 to 12.5 GHz/V, and 9 of 13 N want less pump current than code 0's 42.5 uA, the DAC's floor (25 fins of the n source). N = 20 reads +23.7%, N = 16 +22.5% and N = 28 +20.9%. The rows are met there: bandwidth 3.96 to 4.95 MHz over N at the corner's passives, and phase margin 60.7 deg at worst over the box.

Fix, not built: a pump DAC whose code 0 is lower (a base under 25 fins, with the controller's arithmetic, the replay and the model's code current changed with it), or a search aim that leaves ff's lock points higher in their bands. The item stands in signoff/pending as gain_spread_ff.
