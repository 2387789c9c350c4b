# loop_correction: attempts

The row asks that the pump's net charge opposes the imposed phase error in each of the first ten reference cycles of the four transistor runs (N = 28 and 27, reference 150 ps early and late). model/loopcheck.py reads it strictly: every cycle's net charge must have the sign of its measured error, and every measured error must keep the imposed sign. A loop that corrects past zero within ten cycles fails, as does a pump whose charge lags its error.

## Attempt 1: calibration at 5 MHz, enable released at 100 ps

Loop bench at tt, schematic (signoff sim of the loop bench). The ring was started by enable at 100 ps, which also released the pump. Early runs delivered 23 fC for a 149 ps error (about 150 uA against 90 uA nominal), late runs 9 fC, and charge of the wrong sign followed from cycle 5. sign_ok was 0 in all four runs.

Cause: the pump's replica amplifier and its 1 pF bias decoupling had not settled from enable when the first reference edge came. Fix: enable is high from the start, the pump and bias start from their operating point, and the ring starts from its parked state set by .ic. The same run then gave 14.6 fC for 149 ps early and -13.7 fC late, symmetric, and sign_ok = 1 early and 0 late (N = 28), where the error crossed zero at cycle 8 (-10.5, +2.1 ps).

## Attempt 2: calibration at 4.5 MHz

The pump calibration target was lowered from 5 MHz to 4.5 MHz (code 1, 50 uA, at tt). Full sign-off run, schematic: tt passes three of four runs (N = 27 late crosses zero at cycle 8: -21.1, +1.3 ps). At ss and ff the errors drift by about -40 ps a cycle in both directions, so the early runs cross zero by cycle 5.

Cause: the lock point was read by linear interpolation from the oscillator bench's five points across the window. In the transistor core at that control voltage the ring ran 1.37% fast at ss (N = 28) and 0.73% fast at ff, so the runs did not start in lock.

## Attempt 3: lock point refined on the transistor core

Each pass 1 run (reference held) now measures the core's own frequency ahead of its first fb edge, and the lock point takes a Newton step on the band's gain until the core is within 0.05% of N x 250 MHz (two or three passes). At ss the core then ran at 7.0014 GHz (N = 28) and 6.7508 GHz (N = 27).

In the same run phase_mux was balanced (doc/notes/divider-wire2-alternating.md). Full sign-off run, schematic: all four runs pass at tt and at ff, and all four at tt with wire_scale = 2. At ss the two early runs pass and the two late runs cross zero, at cycle 8 for N = 28 (-19.1, +0.3 ps) and cycle 7 for N = 27 (-3.9, +19.3 ps). The early runs at ss decay slowly (148.9 to 93.4 ps over ten cycles at N = 28), so both directions see a common drift of about +12 ps a cycle, which is the core running about 0.3% slow against the pass 1 estimate.

Cause, as far as read: at 125 C the ring is still slowing when pass 1 measures it (its last ten periods ahead of the first fb edge), so the Newton step stops about 0.3% fast. The drift at tt and ff is within 2 ps a cycle.

## Rerun on the new lock point (after the three attempts)

The loop bench now runs two transistor runs (N = 28 early, N = 27 late) and one lock-point pass, whose Newton step is taken once from a lock point read off the monotone curve with points 10 mV either side of it. In the clean-clone sign-off run of commit ed90bda (schematic) the ss pass found the core 0.62% fast at N = 28 and 0.57% fast at N = 27 before its step. The early run at N = 28 passed (175.4 to 73.8 ps over ten cycles). The late run at N = 27 crossed zero at cycle 8 (-16.1, +3.3 ps) and kept drifting (+28.4 ps at cycle 10), so sign_ok = 0. Both runs pass at tt and ff.

Rerun with the 25-fin pump base and the three-tap GAIN step (`signoff sim signoff/pll.toml loop --corner ss` on the working tree of the commit that brought them, 11-cycle transistor runs): the lock-point run read the core 0.571% fast at N = 27 and moved vctrl from 0.3113 to 0.3065 V. The late run at N = 27 read phase errors from -126.9 ps to +28.3 ps over its ten cycles, crossing zero at cycle 8 as before, so sign_ok is 0 there; the early run at N = 28 held sign_ok = 1 (175.4 ps falling to 83.7 ps). The best figure stays as it was.

## Attempt 4: bank plates started uncharged (met)

On the repaired curve and the one calibration (commit 3df99e9, `signoff sim signoff/pll.toml loop --corner ss` on a copy of the tree, schematic), the lock-point pass at ss, N = 28 in band 7, read the core at 7.297 GHz over its first ten periods and 7.016 GHz over the last ten ahead of its fb edge, still falling by 0.026% a period; at N = 27 the late run crossed zero at cycle 8 (-140.0 to +28.6 ps over ten cycles) and loop_correction was missed as before.

Cause: the bank capacitors' off plates. The pass 1 deck, rerun by hand with the plates, ring nodes and bias written out, showed the plates under ring0 and ring1 (which the deck starts at vdd) starting at a mean of -0.076 V and swinging to -0.30 V: the operating point had put them at ground under a node at vdd, so each capacitor started charged to vdd. Below ground the off switch conducts and loads the ring, and the plates crept up by about 1 mV a period (0.153 V mean at period 29, still rising). The plates under ring2, which starts at ground, sat at 0.305 V mean from the first period, with their low swing at ground: in a running ring an off switch clamps its plate's low swing at about ground, so the plate follows its node with almost no charge on its capacitor. The pbias and source nodes were settled from the first period. The oscillator benches start every node from zero, so their bank capacitors start uncharged and their readings were settled; only the transistor loop deck started charged.

Fix: bench/loop_lock.sp starts each plate that the band switches off at its ring node's start voltage (vdd under ring0 and ring1, ground under ring2), and the switched-on plates at ground. The hand rerun of the same pass 1 deck with the plates so started read 6.994 to 6.996 GHz over all 30 periods.

Result (`signoff sim signoff/pll.toml loop --corner ss` and `--corner tt` on copies of the working tree of commit 39aab05, schematic): at ss the pass reads the core within 0.003% a period of steady (6.9944 GHz first, 6.99557 GHz last at N = 28), 0.063% slow against the curve, and all four transistor runs keep their sign: N = 28 early 146.3 to 11.8 ps, N = 27 late -152.8 to -29.9 ps over ten cycles, so loop_correction is met at ss, and also with doubled wire loads (146.4 to 11.4 ps, -153.1 to -34.6 ps). At tt both runs pass at both wire scales (140.0 to 34.8 ps, -159.5 to -39.8 ps). The ring's gain on transistors at the N = 28 lock point is within 1.13% of the curve's at ss and 0.45% at tt.

## Status

Met at tt and ss in the loop bench runs of attempt 4; ff is read in the clean-clone run, whose figures doc/margins.rst gives. The row leaves signoff/pending.
