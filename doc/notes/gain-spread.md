# Loop gain spread after calibration

The pll bench logs Icp x Kvco / N for every N against the design target of 2 pi x 4.5 MHz / 2.0 kOhm (14.1e3 A Hz/V). The aim is a spread within +-15%, which keeps loop_bandwidth and phase_margin inside their limits over the passive box.

The pll bench runs of the clean-clone sign-off run of commit ed90bda (schematic fits, model) gave -6.3 to +17.9% at tt, +1.2 to +16.0% at ss and -17.0 to +9.2% at ff, read against the fixed target. With doubled wire loads they gave -13.1 to +18.5% (tt), +11.4 to +26.1% (ss) and -13.4 to +12.5% (ff).

Causes, as read from the table of each run:

- The controller takes the tap spacing as vdd/14 at 0.70 V, so at 0.665 and 0.735 V it misreads the gain by 5%.
- The pump's currents at the lock points are about 5% above 5 uA x (code + 8) at tt and ss.
- The GAIN step reads the chord between two taps 50 mV apart. Where the curve bends (lock points below 0.30 V or above 0.45 V), the local gain differs from the chord by up to 13%.
- The code step is up to 12.5%, so quantization adds up to +-6%.

Attempt 1 (analysis only): moving the target T from 579 down by 3 to 5% centres tt and ss but pushes ff to -20% at N = 21 (band 1, vctrl 0.47 V, 3.1 GHz/V), so T was left at 579. The next step is a GAIN step that reads three taps and takes the gain at the expected lock voltage, or keeps the overlapping band whose lock point is nearer mid-window.

loop_bandwidth and phase_margin are judged by the model at the codes that calibration picks, so the spread shows in those rows directly.
