# Frequency monitor: shared windows, slow clocks and lost requests

Found in the third design review, cases 30 to 32, on Icarus runs of commit 8abc5c1 against the sign-off run's tt curve.

A software reading still open when calibration started became the first calibration window. The sequencer left HOLD without looking at the monitor, and the monitor ignored the search's start while the software window was open, so SEARCH judged a 1,024-cycle count against 256. A continuous reading left on at N = 28 ended with calibration_failed, a single reading made in OFF locked N = 24 in band 4 at pump code 13 (the replay gives band 5 at code 0), and with both overrides the lock detector inherited 1,024-cycle windows and gave up while in lock. Fix: HOLD leaves for SEARCH, GAIN or CLOSE only when the monitor is idle, and the monitor takes no start while a count is pending.

The count was taken 16 cycles after its window ended, but the end boundary's echo crosses three clk_div edges, so any clk_div below about 55.6 MHz read as no clock. Band 0 at ss runs 40 to 56 MHz at N = 28. Fix: the count is taken at 16 cycles or as soon as the echo is back, at most 64 cycles after the window (about 12.2 MHz). Calibration timing is unchanged, because every window of a calibration that succeeds runs clk_div above 100 MHz.

A single request was cleared when its window started, so a window cut by clear (a DIVIDE write, enable cleared, restart or relock) left single cleared and valid low for good. Fix: the request stays set until its count is in MONITOR. It runs again once the monitor is free, and a request made while the sequencer holds the monitor is answered in LOCKED by the next sum of four lock windows.

On the logic bench run of commit 24f8b0c at tt, the cases of each sequence lock at the replay's codes, readings at 40.0 and 40.4 MHz are valid with their counts taken 22 cycles after the window, and a reading cut by a DIVIDE write 200 cycles in completes at the new N. tests/test_controller_faults.py shows each case failing on its deliberate bug.
