# Synthesis of the controller stalled in ABC on 32- and 38-bit products

The first run of the stock flow on the controller (flow/config.mk, CORNER = WC) had spent more than 15 minutes in ABC's technology mapping when it was stopped. The netlist that Yosys handed ABC held 41,294 lines of BLIF, far more than a controller of a few hundred registers needs.

Cause: pump_calibration.sv computed the local gain and the code distance on 32-bit signed and 38-bit unsigned operands (span x delta, 2 x bend x error, (3 x code + 25) x slope). The operands were built from 12-bit counts by size casts followed by subtraction, so their upper bits were not constant and Yosys kept the full multipliers.

Fix: each signal was given the width that its extremes need, with 12-bit counts (span 14 bits signed, bend 15, error 14, local_step 28, slope 27, the product and aim 34). |span x delta| stays below 2^24 and |2 x bend x error| below 2^26, so no result changes. A throwaway Icarus bench ran the old and new modules side by side for 2,000,000 cycles of random starts, results and counts (6,721 finished calibrations) and found no output that differed, and the logic bench at tt (signoff sim) met every row again with the same monitor error, 0.116%. The whole flow then took 9 min 11 s of wall time on two threads (15 min of user time), and synthesis gave 770 um2 of cells.
