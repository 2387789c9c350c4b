# Phase margin at ff: the passive box counted twice

The first pll bench run at ff (signoff sim, schematic fits, model) printed pm_deg = 48.3 at N = 21, with R and C at 0.8 of the corner's values. The ff corner already sets res_scale and cap_scale to 0.8, so that point was R and C at 0.64 of nominal, outside the +-20% box of the specification's rows. The zero then sits at 2.2 MHz against a bandwidth near 2.6 MHz.

Cause: the model took the box about the values it was given, which at ss and ff are the corner's own passives.

Fix: the pll bench passes the corner's res_scale and cap_scale, and model/report.py takes each box point (0.8, 1.0 or 1.2 of nominal R and C) relative to them, so the corner's own passives are one point of the box. tests/test_report.py holds that a corner at 0.8 of nominal reads the same box as the nominal one.
