# Top band lost at ss with doubled wire loads

With wire_scale = 2 the first-cut ring read fmax_ghz = 5.75 at ss against the band_high_wire2 stretch limit of 7.0 GHz (hand run of bench/osc.sp with the ss header, schematic). At wire_scale = 1 the same corner read 7.67 GHz.

Cause: each of the seven switched-off bank capacitors on a ring node carries its own local wire load between the ring node and the capacitor, and the doubled loads dominated the top band's load of the small first-cut ring.

Attempt 1 (not kept): pass-gate switches between the ring node and each capacitor. The top band at ss rose to 11.2 GHz, but points near the top of the window became non-monotonic at ss and ff.

Fix: the ring was scaled by 13 for its current (doc/notes/ring-power.md), which leaves the 0.15 fF loads a small share of each node. The top band is trimmed by gate load, which does not change with wire_scale. The osc bench at ss of commit 4f81538 (signoff sim, stretch row with wire_scale 2) reads fmax_ghz = 7.56, so band_high_wire2 is met at ss.
