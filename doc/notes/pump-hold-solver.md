# Hold step run stalls at node iref

The hold step run (bench/hold_steps.sp, 2.3 us with hold high) took 362 s of processor time at tt with a 10 ps maximum step, far above the 30 s that the pll bench can give it at each corner. With a 100 ps or 500 ps maximum step it stopped with "Timestep too small ... trouble with node iref", at the hold edge and at preset code edges of 0.2 ns and 2 ns. gear integration, gmin = 1e-12 and a looser abstol did not help.

Cause: as in kit-step-limit.md, the kit's models fail to converge when a long step lands on a fast internal edge. A slow source edge makes the preset inverters and the pump's gate lines switch between breakpoints, while the corners of a sharp edge are breakpoints, so the solver is already taking short steps when they switch.

Fix: hold is high from the operating point, with vctrl and the filter held at 0 V by .ic, so the run starts at the end of the bias period. The code edges are 20 ps and the maximum step is 0.5 ns. The run then takes 7 to 8 s at tt, ss and ff, and its reached values agree within 0.01 mV with a run at a 50 ps maximum step. bench/pump.sp uses the same start for its hold pumps, which cut that bench from about 8 min to 2.4 min at tt.
