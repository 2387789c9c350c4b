# Lock detector: three windows in the model, two in the RTL

Found in the third design review: the model counted [255, 256, 256] for every N (768.5 cycles from CLOSE to lock) while the RTL in the logic bench reached LOCKED 532 cycles after CLOSE at every N.

Read in rtl/sequencer.sv, rtl/lock_detector.sv and rtl/frequency_monitor.sv: the RTL's first window does not lose an edge. In lock the monitor runs back-to-back 256-cycle windows, its first boundary 3 cycles after CLOSE, each boundary leaving on the falling edge of clk_ref; a count reaches the detector 16 cycles after its window ends and LOCKED follows one cycle later, so two exact windows give 3 + 2 x 256 + 17 = 532. The logic bench's harness resets the model oscillator's phase at each window boundary (third-round case 33, which has an issue of its own), so the RTL there never sees the phase pull-in that makes the model's first window short.

The model's 255 is a real effect of the loop it models: started with fb up to a cycle ahead of the reference (4 of the 8 start phases), the PFD pulls fb back, and the first window loses that edge. Run by hand on the tt fits of commit 3df99e9: from the preset, start phases 0 and 0.25 count [256, 256] and 0.5 and 0.75 count [255, 256, 256]; from the lock point itself phase 0.75 still counts 255.

Fix: model/acquisition.py now counts as the RTL does, with its first boundary 3.5 cycles after CLOSE and lock reported 17 cycles after the last window's end, so a loop that loses no edge gives 532 cycles, and the worst start phase gives 788. tests/test_loop_model.py holds the model's figure for a loop started in lock to the logic bench's record of the RTL (tests/cases/logic_reached.json).
