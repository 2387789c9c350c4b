# Back-to-back swallows lost in the modulus control

With swallow held for two or three pout periods in a row, the prescaler dropped the second advance, so the period stayed at 4 cycles.

Cause: the retiming clock moved to the new phase after that phase had already risen, so the edge that clears advance never came. The pointer's 1 to 0 path (37 ps) plus the decode took 109 ps against a 104 ps window at ss.

Fix: the retiming clock is held low from advance until the pointer is seen to move, with a five-stage time limit on that hold so that no power-up state can freeze it. Every swallow pattern (S = 0 to 3 with P = 4 to 7) then counted exactly at ss, tt and ff up to 8.3 GHz, and at ff up to 16.5 GHz.
