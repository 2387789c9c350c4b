# Band decoder stalls the operating point at ff

The first band decoder of ring_vco was built from series transistor stacks. At ff (0.735 V, -40 C) the DC operating point of the oscillator bench did not converge and ended with NaN node voltages.

Cause: the stacked decoder nodes had no DC path at some codes, and Newton iteration diverged on them at the fast corner.

Fix: the decoder was rebuilt from inverters and pass gates only. The oscillator bench also starts every run from zero volts (`tran ... uic`) and releases the ring with an enable pulse at 100 ps, because the whole deck's operating point still failed at some codes once the prescaler load was added.
