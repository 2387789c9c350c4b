# Tuning gain above plan and S-shaped

The oscillator bench gives a gain near 7.0 GHz of 8.9 GHz/V at tt, 6.0 at ss and 6.2 at ff (hand runs of bench/osc.sp, schematic), against the plan's 4.5 GHz/V. Across tt band 5 the local gain runs 3.8, 8.9, 6.9 and 3.8 GHz/V over the four quarters of the control window.

Cause: the tuned starving device is in weak inversion below about 0.25 V, and the stage flattens the curve at the top. The bands must be wide (band 0 spreads about 3 to 1 between ss and ff), which needs the high gain.

Action: the loop filter keeps the plan's values (R = 2.0 kOhm, C1 = 88 pF, C2 = 2.9 pF), because a larger C1 would slow the hold settling at ss past the controller's wait. The pump calibration first returned Icp x Kvco / N to the plan's 5 MHz value. The tt loop bench then showed the late transistor runs crossing zero phase error by the tenth reference cycle (N = 28: -0.4 ps at cycle 10, N = 27: +10.4 ps at cycle 8), because the local gain on the way down from the lock point is near the 8.9 GHz/V peak. The calibration target was lowered to 4.5 MHz. The codes then fall to about 1 to 3 (50 to 70 uA), where one code step is 14 to 20%. The spread of the local gain inside a band is not calibrated out. Both bear on the bandwidth and phase-margin rows of the model, which is not built yet.
