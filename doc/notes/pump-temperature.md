# Loop gain over temperature after one calibration

## 1. Failure

The controller calibrates the pump code at the die's own temperature, and the die may then move anywhere in -40 to 125 C. The ring's gain at a held frequency moves 1.7 to 1.9 times over that range (8.17 to 14.06 GHz/V at ss N = 28 cooled from 125 C, 7.62 to 2.81 GHz/V at ff N = 23 warmed from -40 C, design review, sixth round, case 48). With a pump current fixed by iref, the loop calibrated at one end leaves its bandwidth and phase margin at the other: 7.22 to 10.46 MHz and 52.6 deg at ss N = 28 cooled, 1.69 to 2.37 MHz and 48.9 deg at ff N = 23 warmed, 2.63 to 3.80 MHz at tt N = 27 warmed (model on the schematic fits of commit b3e020a). The specification's drift_bandwidth and drift_phase_margin rows were added for this.

## 2. A pump current that rises with temperature is not enough (attempt 1)

The GAIN step reads the count step between preset taps and sets the code on the assumption that the code's current is its nominal value. If the pump current is k(T) times nominal, the calibrated Icp x Kvco / N is k(T0) times its aim at the calibration temperature T0. A reference that follows the ring's gain needs k(125 C) / k(-40 C) of about 1.8, so the aim would be missed by up to about +-30% wherever the die is calibrated.

A PTAT core alone (delta Vgs of 8:1 lvt devices over a resistor, scratch bench of bias_mirror with the pump at code 0, tt, ss and ff headers) shows why this can look right on the benches. Its current follows 1 / res_scale, and the slow corner is hot with res_scale 1.2 while the fast corner is cold with res_scale 0.8, so at each corner's own temperature the current is within 1% of tt's at 25 C (k = 1.008 at ss, 1.003 at ff). A die at tt calibrated at 125 C would still be 27% high. This design was not taken.

## 3. Design

One reference current sets both the pump's units and the spacing of the preset taps (spice/bias_mirror.sp).

- The reference is a PTAT core's current less half of iref. The core gives about 15 uA at tt and 25 C, and taking 5 uA off steepens its rise to about twice over -40 to 125 C, against 1.5 to 1.6 times for the core alone. The sum is 10 uA at tt and 25 C, as the earlier reference was.
- The preset taps 4 to 11 stand one reference current times 5 kOhm apart about tap 7, which a 10k / 10k divider holds at vdd/2. The current enters at tap 11 and leaves at tap 4, so the divider carries only their mismatch. At tt and 25 C the step is 50.4 mV, where the earlier vdd/14 ladder gave 50.0 mV.

The GAIN step then reads Kvco times I x R for its count step, and the code's current is a multiple of I, so the calibrated Icp x Kvco is the aim over R whatever the temperature, process and supply. The resistor's spread cancels against the loop filter's, so the calibrated unity-gain frequency no longer moves with res_scale. After calibration the pump current follows I(T), which rises as the ring's gain falls.

The RTL is unchanged. The replay, the benches and the model read the reached taps from the transistor hold steps, as before, and the oscillator curve is now swept at those taps rather than at vdd x tap / 14 (scripts/loop_common.tcl). model/report.py reads the gain spread against the aim that the reached tap step and the measured code step stand for.

The bias block's noise reaches the filter through the pump. The pump fit keeps every device's noise contribution, and measure/pumpfit.py splits off the bias block's share, 0.1 to 0.5% of the pump's output noise power between 1 kHz and 10 MHz, because up and dn share the reference and its noise cancels while both are on. The model carries it as its own jitter source (model/jitter.py, "bias").

Scratch bench of the new bias_mirror with the pump at code 0 and vctrl at vdd/2 (one operating point at each temperature, tt, ss and ff headers):

| Corner | dn current at -40 / 25 / 125 C | Tap step at -40 / 25 / 125 C |
|---|---|---|
| tt | 31.7 / 44.9 / 64.5 uA | 36.9 / 50.3 / 64.1 mV |
| ss | 22.7 / 32.4 / 45.2 uA | 31.8 / 44.0 / 56.2 mV |
| ff | 45.5 / 63.6 / 92.8 uA | 42.1 / 56.4 / 71.0 mV |

Over the range the code-0 current rises 2.03 (tt), 1.99 (ss) and 2.04 (ff) times, and the tap step 1.74, 1.77 and 1.69 times. Two effects part them, both read at tt on the same scratch bench: the pump's units gain about 10% on the tap sink from -40 to 125 C (4.31 to 4.73 times its current), and at 125 C the source into tap 11 has about 120 mV left and delivers 12.3 uA against the sink's 13.7 uA, so the taps above tap 7 close up. The calibration's aim therefore moves by up to about 17% (tt) and 21% (ff) between a die calibrated at -40 C and one calibrated at 125 C. This is inside the drift that it replaces (1.7 to 1.9 times) but not small. A tap current taken from a replica of a pump unit at the pump's drain voltage, and a wider, weaker source into tap 11, would close it. Neither is built.

## 4. Figures at the corners' own temperature

`signoff sim signoff/pll.toml pll` at tt, ss and ff on commit 6153797 (model on the schematic fits), against the two-core clean-clone run of commit 1be7d97:

| Figure | tt | ss | ff |
|---|---|---|---|
| Tap step reached | 50.38 mV | 56.58 mV | 42.14 mV |
| Code step at the lock point | 5.285 uA | 5.412 uA | 5.334 uA |
| Gain spread, before | -1.8 to +7.7% | -5.9 to +6.9% | -3.1 to +23.7% |
| Gain spread, after | -5.5 to +10.2% | -5.4 to +6.4% | -4.2 to +5.1% |
| Bandwidth over the box at N = 28, before | 4.29 to 6.28 MHz | 4.31 to 6.32 MHz | 4.71 to 6.90 MHz |
| Bandwidth over the box at N = 28, after | 4.42 to 6.48 MHz | 3.72 to 5.44 MHz | 4.89 to 7.16 MHz |
| Worst phase margin, before | 62.06 deg | 61.43 deg | 60.73 deg |
| Worst phase margin, after | 61.75 deg | 61.76 deg | 59.56 deg |
| Jitter estimate, before | 1.655 ps | 1.934 ps | 1.310 ps |
| Jitter estimate, after | 1.632 ps | 2.053 ps | 1.287 ps |
| Reference spur, after | -82.6 dBc | -61.3 dBc | -79.6 dBc |

The gain spread at ff is back within the architecture's +-15%, because the ff corner is cold and its code 0 now carries less current. The box at ss sits lower because the model holds the pump's current over the passive box while the calibration has set Icp x Kvco for the corner's own resistor. A die whose resistors are low would have a larger pump current, so the model's box is the conservative one.
