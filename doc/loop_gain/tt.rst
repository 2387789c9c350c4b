.. Written by scripts/loop_gain_temps.tcl (make loop-gain CORNER=tt); do not edit.

Corner tt
---------

Schematic run of commit 59783b3, ended 2026-12-26 02:47 UTC.

Calibrated at 25 C and taken to -40 and 125 C with its band, preset and pump code held (pump and ring on transistors at each temperature, loop gain from the model).

.. list-table::
   :header-rows: 1

   * - N
     - Temperature (C)
     - Band / pump code
     - Icp (uA)
     - Kvco (GHz/V)
     - Icp x Kvco / N (uA GHz/V)
     - Change from 25 C (%)
   * - 16
     - -40
     - 3 / 0
     - 35.35
     - 7.699
     - 17.01
     - -5.9
   * - 16
     - 25
     - 3 / 0
     - 44.01
     - 6.571
     - 18.08
     - +0.0
   * - 16
     - 125
     - 3 / 0
     - 57.67
     - 4.851
     - 17.49
     - -3.3
   * - 22
     - -40
     - 5 / 1
     - 38.89
     - 6.920
     - 12.23
     - -30.0
   * - 22
     - 25
     - 5 / 1
     - 48.48
     - 7.929
     - 17.47
     - +0.0
   * - 22
     - 125
     - 5 / 1
     - 61.90
     - 3.905
     - 10.99
     - -37.1
   * - 28
     - -40
     - 6 / 0
     - 35.13
     - 12.699
     - 15.93
     - -9.6
   * - 28
     - 25
     - 6 / 0
     - 43.77
     - 11.278
     - 17.63
     - +0.0
   * - 28
     - 125
     - 6 / 0
     - 57.28
     - 7.671
     - 15.69
     - -11.0
