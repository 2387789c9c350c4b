# Top band lost at ss with doubled wire loads

With wire_scale = 2 the oscillator bench at ss reads fmax_ghz = 5.75 against the band_high_wire2 stretch limit of 7.0 GHz (hand run of bench/osc.sp with the ss header, schematic). At wire_scale = 1 the same corner reads 7.67 GHz.

Cause: each of the seven switched-off bank capacitors on a ring node carries its own local wire load between the ring node and the capacitor, and the doubled loads dominate the top band's load.

Attempt 1 (not kept): pass-gate switches between the ring node and each capacitor. The top band at ss rose to 11.2 GHz, but points near the top of the window became non-monotonic at ss and ff. This needs a new band plan.

The row is a stretch row and gates nothing. It stays open.
