# Logic case judged on nominal taps

Found on the logic bench run at tt of the ring with the rising source and the search aimed 5% high (`signoff sim signoff/pll.toml logic --corner tt`, commit 50e9972, a copy of the tree): 25 of 26 cases passed, and divide_during_calibration reported pump code 1 reached against the replay's 2 at N = 26.

Cause: the case replayed the calibration on the curve with the nominal tap voltages (vdd x (code + 4) / 14), while the bench's oscillator runs at the taps that the hold steps reach, 0.3 to 1.3 mV off. Every other comparison of the bench uses the reached taps. On the ring before, both tap sets gave the same codes at N = 26, so the case passed. On the new curve N = 26's count step sits at a code boundary, and the two tap sets differ by one code.

Fix: the case replays with the bench oscillator's reached taps (tests/logic/controller_cases.py). The next run of the same bench (commit ab8b469 with the fix copied in, a copy of the tree) passed 26 of 26 cases. tests/cases/logic_reached.json, the record that tests/test_calibration.py holds the replay to, was refreshed from that run; the logic bench writes it on every run.
