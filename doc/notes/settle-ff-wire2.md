# Settling run at ff with doubled wire loads misses the settled test

The loop bench at ff with wire_scale 2 (signoff sim of commit 6793200, cells of commit 8abc5c1, outside CI, since lock_wire2 names tt only) printed locked = 0. Its other figures were met: step_err_pct 4.455, count_ok 1, sign_ok 1 and power 2.50 mW.

The loop does settle. It starts from preset 3 (0.3675 V) while the lock point of N = 28 in band 3 is 0.3858 V, 18.3 mV higher, where the curve's gain is 7.9 GHz/V at pump code 1. That frequency error of about 145 MHz drives the phase error from +320 ps at the first cycle to a peak of +739 ps at cycle 18. It then crosses zero after cycle 86, undershoots to -18.6 ps at cycle 105, crosses zero again after cycle 142 and creeps to +9 ps, where it stays within 0.33 ps from cycle 190 on. The cycles are counted as measure/loopcheck.py counts them, read from the run's settle_wave.txt.

Cause: the reference steps at cycle 229 (120 + 170 x res_scale x cap_scale at ff), so the settled test reads cycles 127 to 226, which still hold the end of the undershoot's recovery (-8.9 to +9.2 ps). The spread is 18.0 ps against 10 ps. The step time scales only with R x C1, not with the size of the frequency step that the preset leaves. The 77 cycles from cycle 150 to the step spread 5.8 ps (+3.3 to +9.2 ps).

Not fixed yet. A later step at this corner, or a preset nearer the lock point, would leave the test less of the tail to read, but both depend on the codes and lock points that the calibration replay gives, which are still to be made one for every bench. The item stays as settle_ff_wire2 in signoff/pending.

## After the one calibration and the 5.25 MHz aim (met)

Rerun (`signoff sim signoff/pll.toml loop --corner ff` on a copy of the working tree of commit 39aab05, schematic; the bench runs wire_scale 1 and 2): with doubled wire loads the one calibration now picks pump code 2 at N = 28 (band 3, preset 3, 0.3672 V, lock point 0.3860 V), against code 1 before, so the loop is faster by about the pump's current ratio, 31 / 28 fins times the raised aim. The settling run reads locked = 1: lock_time_us 0.298, phase_error_first_ps 320.05, phase_error_final_ps 4.150, phase_error_spread_ps 8.824 against 10 ps, vctrl_final_v 0.38573, step at 0.918 us. The spread's margin is thin (1.2 ps). The item leaves signoff/pending; the row lock_wire2 names tt only, so CI does not run this corner, and the figure stands on this run.
