# Ring power and phase noise

## 1. Design

The first-cut ring drew about 0.1 mW at 7.0 GHz (149 uA at tt, band 5), a tenth of its 1.5 mW budget, so its phase noise could not hold the random_jitter row. Every ring device, tap, bank capacitor and bank switch of spice/ring_vco.sp is now 13 times the first cut. A current-starved ring scaled this way keeps its frequency, because its current and its node capacitance grow together, and its noise power falls by the same factor. The band decoder drives static levels and keeps its single fins.

The wire loads (0.15 fF a local net) do not grow with the ring. In the first cut they were a large share of the top band's load, so a plain scale by 12 moved the top of band 7 at ff from 16.1 GHz to 22.8 GHz (23.3 GHz at vdd, hand run of bench/osc.sp), well above the range in which divider_headroom has been run. The trim gates (an NMOS and a PMOS gate of 104 fins at 40 nm on each ring node, about 13 fF at 0.0625 fF a fin from a hand ramp run at tt) take their place. A capacitor of the same value was tried first, but it follows cap_scale, and at ss (cap_scale 1.2) the top band fell to 6.52 GHz (osc run at ss of commit 8f81878, factor 14 with 15.8 fF a node). Gate load moves with the devices instead, and the ss top band stays at 7.89 GHz, while band 7 at vdd reaches 14.3 GHz at ff.

## 2. Power

The ring has its own supply source (Vring) in bench/osc.sp, and the bench prints ring_power_mw, the ring's power at 7.0 GHz. It is read in the band whose window holds 7.0 GHz nearest its middle, interpolated between the window ends. The table below gives it from the osc runs of commit 4273513 (`signoff sim signoff/pll.toml osc --corner C`, schematic). The band edges of the same runs are in doc/bands.rst.

| Corner | wire_scale 1 | wire_scale 2 |
|---|---|---|
| tt | 1.454 mW (band 5) | 1.186 mW (band 6) |
| ss | 0.817 mW (band 7) | 0.856 mW (band 7) |
| ff | 2.279 mW (band 3) | 2.304 mW (band 3) |

The same runs meet every oscillator row with both wire scales. The table below gives their figures.

| Row | Limit | tt | ss | ff | tt, wire_scale 2 | ss, wire_scale 2 | ff, wire_scale 2 |
|---|---|---|---|---|---|---|---|
| band_low | at most 4.0 GHz | 1.825 | 1.099 | 3.151 | 1.824 | 1.099 | 3.149 |
| band_high | at least 7.0 GHz | 10.63 | 7.885 | 13.93 | 10.32 | 7.628 | 13.60 |
| band_overlap | at least 15% | 38.12 | 28.47 | 46.62 | 38.54 | 28.89 | 47.04 |

The pll bench at ff of commit 4273513 ran band 7 at vdd at 14.29 GHz, and the divider counted 16 at 1.05 times that (div_top_ok = 1, also with wire_scale 2).

The ring's current hardly depends on the band (1442 to 1457 uA over bands 0 to 7 at vctrl = 0.15 V, tt), because most of it flows through the sources while both switches of a stage conduct. It is set by vctrl, so the power at 7.0 GHz depends on where 7.0 GHz falls in the chosen band.

## 3. Phase-noise fit

The fit follows the impulse sensitivity theory of Hajimiri and Lee. bench/ring_isf.sp runs the ring with its buffer and first divider, measures its period, and then kicks ring0 with 20 triangles of 0.5 fC, 2 ps wide and 4.05 periods apart, so the kicks step through the cycle. measure/ringnoise.py fits every settled ring0 edge as a line (with a small quadratic term for drift) plus the delay of each earlier kick, and gives the phase step per coulomb at each kick's phase. bench/ring_noise.sp takes the three ring node voltages at 24 evenly spaced phases of a settled cycle, imposes them through 1 Ohm, and runs .noise on the current into ring0 with each device's generators reported. model/ring_noise.py then forms

- the white term from the cycle average of sensitivity squared times the white density (Gamma_rms),
- the flicker term from each device's cycle average of sensitivity times its flicker amplitude (Gamma_dc), summed over devices,

and gives L(df) = a/df^2 + b/df^3 for the three nodes together. Densities are read at 1 MHz.

The table below gives the fits from the ringnoise runs of commit 39d4e97 (a local command bench calling `ring_noise::run` at each corner, transistors and model) at the 7.0 GHz point of the osc runs of commit 4f81538.

| Corner | Band | vctrl | f_osc | Power | a (1/Hz x Hz^2) | b (1/Hz x Hz^3) | L(100 kHz) | L(1 MHz) | L(10 MHz) |
|---|---|---|---|---|---|---|---|---|---|
| tt | 5 | 0.43 V | 7.020 GHz | 1.441 mW | 2396 | 4.82e8 | -61.4 dBc/Hz | -85.4 dBc/Hz | -106.1 dBc/Hz |
| ss | 7 | 0.34 V | 7.000 GHz | 0.802 mW | 5342 | 5.71e8 | -59.6 dBc/Hz | -82.3 dBc/Hz | -102.7 dBc/Hz |
| ff | 3 | 0.39 V | 7.085 GHz | 2.259 mW | 1377 | 4.16e8 | -62.6 dBc/Hz | -87.5 dBc/Hz | -108.5 dBc/Hz |

The same fit of the first-cut ring (a copy of commit 39d4e97 with the first-cut spice/ring_vco.sp and a 0.04 fC kick, band 5 at 0.34 V, tt) gave 6.997 GHz at 0.103 mW, a = 3.86e4 and b = 6.79e9, that is -73.4 dBc/Hz at 1 MHz. The scaled ring is 12.0 dB lower there, against 11.5 dB of power ratio.

The kicks are small enough to be linear. A kick run at tt with 1.0 fC in place of 0.5 fC (hand run of the ringnoise deck of commit 39d4e97) gave an rms sensitivity 2.4% lower.

The white part corresponds to a figure of merit of 160.6 dB (ss) to 162.1 dB (ff). The flicker corner lies at 107 kHz (ss) to 302 kHz (ff), well inside the loop bandwidth, so the white part sets the jitter.

## 4. Hand jitter estimate

The free-running noise was passed through a loop high-pass |1 - H|^2 = (f/fc)^4 / (1 + (f/fc)^4) with fc = 4 MHz and integrated from 10 kHz to 125 MHz (both sidebands). This is a hand estimate of the ring's share alone, from the model. The reference, pump and divider are not in it. The table below gives it at each corner.

| Corner | Ring jitter |
|---|---|
| tt, first cut | 3.33 ps |
| tt | 0.83 ps |
| ss | 1.23 ps |
| ff | 0.64 ps |

ss is the worst corner, and with fc = 3 MHz (the low end of loop_bandwidth) its estimate is 1.43 ps, below the 2 ps held for the ring.

## 5. Run times

The table below gives the wall time of each run of this note, one ngspice thread each, on a machine shared with other runs.

| Run | tt | ss | ff |
|---|---|---|---|
| osc bench, 17 points, wire_scale 1 | 70 s | 90 s | 49 s |
| osc bench, 17 points, wire_scale 2 | 80 s | 89 s | 45 s |
| ring_isf kick run | 37 s | 38 s | 37 s |
| ring_noise, 24 bias points | 14 s | 13 s | 13 s |

The osc bench of the first cut (42 points, with the whole prescaler) took 387, 591 and 277 s (doc/runtimes.rst).
The whole fit takes about 50 s of processor time at one corner.

## 6. Limits of the fit

- The three nodes are taken as equal, so one node's sensitivity and noise stand for all three. Only the bias replica's noise reaches every stage at once, and its flicker is added coherently over the three nodes.
- The noise densities are those of the circuit frozen at each phase, with the internal nodes of each stage at their operating point for the imposed ring voltages.
- Each device's flicker is taken to reach ring0 with the same sign at every phase, which holds for the stage sources that carry it.
- The .noise runs shunt every node with 10 GOhm (option rshunt), without which the operating point at one phase failed at ff.
