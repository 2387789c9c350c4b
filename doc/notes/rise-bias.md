# Rising-source bias: gated divider and nmos filter capacitor

The rising sources of ring_vco take their gate voltage vrise (0.28 vdd) from a resistor divider filtered by Crise. The sixth design review (case 51) found Crise to be the largest device of the IP at 200 pF with no stated kind, and found that the divider drew 280 uA (196 uW at tt) with enable low. Every figure is from the schematic (kit FinFET models, estimated wire loads), and each names its run. Hand runs are scratch decks under a corner header, outside the sign-off command, and are not kept.

## 1. Design

Enable low opens the divider at both ends, and a one-fin device discharges vrise, so the rising sources and the divider draw nothing. Opening both ends holds vrise on Crise through a short low pulse on enable. The devices are listed in the table below.

| Device | Kind | Size | Role |
|---|---|---|---|
| Nrinv_p, Nrinv_n | pmos_rvt, nmos_rvt | 8 fins | enable_b from enable |
| Nron_p, Nron_n | pmos_rvt, nmos_rvt | 32 fins | enable_on from enable_b |
| Nrise_sw | pmos_rvt | 1,000 fins | top switch, 8.0 Ohm at tt |
| Nrise_ft | nmos_rvt | 2,000 fins | foot switch, 2.9 Ohm at tt |
| Nrise_clr | nmos_rvt | 1 fin | discharges vrise with enable low |
| Rrise_top | resistor | 3.142 kOhm x res_scale | divider |
| Rrise_bot | resistor | 1.2221 kOhm x res_scale | divider |
| Ncrise | nmos_slvt, l = 20n | 4,600,000 fins | Crise, 170 pF at tt on 6,707 um2 |

The resistors are short by the switches' resistance at tt, so the divider is 4.375 kOhm with a ratio of 0.28, a 0.88 kOhm source, and it draws 160 uA (112 uW) at tt while enabled.

Crise is an nmos capacitor to vss, gate on vrise. The capacitance per fin at the bias it sees was read by .ac (hand runs, gate at 0.28 vdd, source, drain and bulk at vss). Its values are given below.

| Corner | lvt 20n | slvt 20n | slvt 80n | slvt 640n | rvt 20n |
|---|---|---|---|---|---|
| tt 25 C | 0.0261 fF | 0.0370 fF | 0.0770 fF | 0.453 fF | 0.0229 fF |
| ss 125 C | 0.0265 fF | 0.0344 fF | 0.0689 fF | 0.393 fF | 0.0223 fF |
| ff -40 C | 0.0265 fF | 0.0415 fF | 0.0936 fF | 0.584 fF | 0.0241 fF |
| ss -40 C | 0.0216 fF | 0.0270 fF | 0.0414 fF | 0.179 fF | 0.0211 fF |
| ff 125 C | 0.0364 fF | 0.0480 fF | 0.1210 fF | 0.804 fF | 0.0273 fF |

At one fin per 27 nm x (l + 34 nm), slvt gives about 25 fF/um2 at tt whatever its length, and l = 20n keeps the most at ss -40 C (18.5 fF/um2 against 9.8 at 640n) because its overlap capacitance does not depend on the bias. slvt at l = 20n was therefore chosen. Ncrise is 158 pF at ss 125 C, 191 pF at ff -40 C, 124 pF at ss -40 C and 221 pF at ff 125 C. It does not follow cap_scale, while the ideal capacitor it replaces grew to 240 pF at ss.

## 2. Choice of R and C

Above its pole the divider's noise at vrise falls as 4kT/(R (2 pi f C)^2), and vrise settles with R C. At a fixed settling time the noise above the pole therefore goes as 1/C, and at 1 MHz, where the ring's white-noise coefficient is read, the pole is close enough that a larger R barely helps. The capacitor can shrink only as far as the 1 us BIAS wait and the noise allow.

vrise is taken as settled when the ring's frequency error is below one count in 1,024 (0.1%). The ring's frequency moves 0.094% per mV of vrise at tt, 0.169% at ss and 0.050% at ff (hand runs, band 6 at vctrl = 0.30 V, vrise forced 1 mV higher), so at ss vrise must be within 0.59 mV, 0.32% of its value. The chosen divider and capacitor meet this with room at every corner (section 4). The source resistance rose from 0.50 to 0.88 kOhm and the capacitance fell from 200 to 170 pF, which keeps the noise above 4 MHz at tt no higher than before. At 4 MHz the density is 15% lower at tt than before and 35% higher at ss, because the ideal capacitor grew to 240 pF at ss and the nmos capacitor falls to 158 pF. At 1 MHz it is higher at both corners (section 3).

The two choices are compared below. Both were run through the pll bench in a copy of the tree with the noise bench's enable set high (section 3), and the alternative keeps the old divider with the same switches and 200 pF of slvt.

| Figure | Before (ideal 200 pF, 0.50 kOhm) | Chosen (170 pF, 0.88 kOhm) | Alternative (200 pF slvt, 0.50 kOhm) |
|---|---|---|---|
| Crise area | none stated | 6,707 um2 | 7,873 um2 |
| Divider current at tt, enabled | 280 uA | 160 uA | 280 uA |
| l_white at tt / ss | 3608.9 / 6121.2 | 3628.1 / 6339.1 | 3588.8 / 6189.9 |
| jitter_ps at tt / ss | 1.6545 / 1.9337 | 1.6569 / 1.9610 | 1.6510 / 1.9426 |

The chosen pair was kept, because it cuts the area by 15% and the divider's current by 43% for a white-noise coefficient 3.6% higher at ss and a jitter estimate 1.4% higher. The alternative holds both within 1.1% and can replace it by three values (Rrise_top 1.792 kOhm, Rrise_bot 0.6971 kOhm, 5,400,000 fins).

## 3. Oscillator and noise figures

The band edges of the osc bench (`signoff sim signoff/pll.toml osc --corner C`) are compared below on commit 3466a4e (before) and on the circuit of commit 19c8ee8 (after). Every band_low, band_high and band_overlap row is met at tt, ss and ff, with and without doubled wire loads. The ff figures before come from a copy of the tree at 3466a4e.

| Corner | band_low before / after | band_high before / after | band_overlap before / after | 16 edges moved |
|---|---|---|---|---|
| tt | 1.7290 / 1.7291 GHz | 10.613 / 10.612 GHz | 47.192 / 47.187 % | -0.013 to +0.009 % |
| ss | 1.1265 / 1.1269 GHz | 8.0753 / 8.0743 GHz | 27.817 / 27.770 % | -0.012 to +0.036 % |
| ff | 2.9086 / 2.9085 GHz | 13.797 / 13.797 GHz | 56.562 / 56.566 % | -0.012 to +0.008 % |

ring_power_mw fell from 1.3384 to 1.2615 mW at tt and from 0.9541 to 0.9081 mW at ss.

The pll bench (`signoff sim signoff/pll.toml pll --corner C`) calibrated the same band and pump code for every N at tt. At ss, N = 25 took pump code 4 instead of 5, because its GAIN count went from 48 to 49 at a count boundary. The lock points moved by +0.011 to +0.062 mV at tt and -0.148 to +0.035 mV at ss, and the gain at the lock points by -0.08 to +0.02 % at tt and -0.17 to -0.04 % at ss. At N = 28 the gain is 11.288 / 11.290 GHz/V at tt and 8.173 / 8.160 GHz/V at ss.

The ring noise bench reads its .noise operating points with enable low, because Vstart's DC value is vdd, so with the gated divider vrise is 0 V there and the rising sources are off. Run as it stands, it gives l_white 3349.7 (tt) and 5366.1 (ss) and jitter_ps 1.617 and 1.8404, which are read at the wrong bias and must not be used. The figures below come from the pll bench in a copy of the tree whose bench/ring_noise.sp sets `alter vstart dc = 0` before the noise runs. On 3466a4e that line changes nothing to the digits printed, because the divider there ignores enable.

| Figure | tt before | tt after | ss before | ss after |
|---|---|---|---|---|
| l_white, read at 1 MHz | 3608.9 | 3628.1 | 6121.2 | 6339.1 |
| divider's share of the noise at 1 MHz | 1.97 % | 2.54 % | 4.26 % | 6.30 % |
| jitter_ps (model estimate) | 1.6545 | 1.6569 | 1.9337 | 1.9610 |

l_white rises 0.5% at tt and 3.6% at ss, and the jitter estimate 0.15% and 1.4%. The other figures of these runs hardly move: loop_bandwidth 4.2918 / 4.2925 MHz at tt and 4.3132 / 4.3067 MHz at ss, phase_margin 62.062 / 62.066 deg and 61.433 / 61.448 deg, reference_spur -83.25 / -83.28 dBc and -61.23 / -61.24 dBc. The ring's white-noise coefficient at ss was 5732 with a noiseless source in place of the divider, in the run cited by the earlier comment in ring_vco.

The range, logic and loop benches were run once each at tt on the circuit of commit 19c8ee8 (`signoff sim signoff/pll.toml BENCH --corner tt`). The range bench gave drift_margin_pct 3.984 against 4.005 on a copy of 3466a4e, drift_kvco_ghz_v 6.1975 against 6.2131, drift_bw_min_mhz 2.6205 against 2.6263 and drift_pm_deg 57.42 against 57.457, and it printed no drift_bw_mhz in either run, as before this change. Every row of the logic bench was met (monitor_err_pct 0.1634). The loop bench met every row at tt, with power_mw 1.4174 and ring_gain_err_pct 2.03. It was not run on 3466a4e, and the figure of 1.501 mW in doc/performance_tables.rst comes from commit 1be7d97. The benches were not run at ss or ff beyond the osc and pll runs above.

## 4. Settling and standby current

vrise was read from enable rising on a hand-run deck that holds the bias section of ring_vco with the rising sources as its load, from 0 V with enable low at the operating point. The error is vrise's distance from its final value 1 us after enable rises.

| Corner | Final ratio | 63 % | 99.9 % | Error at 1 us |
|---|---|---|---|---|
| tt 25 C | 0.27997 | 94 ns | 919 ns | 0.11 mV |
| ss 125 C | 0.27982 | 107 ns | 1,040 ns | 0.24 mV |
| ff -40 C | 0.28003 | 79 ns | 802 ns | 0.05 mV |
| ss -40 C | 0.27999 | 103 ns | 836 ns | 0.05 mV |
| ff 125 C | 0.27994 | 87 ns | 955 ns | 0.15 mV |

At ss 125 C the error of 0.24 mV is a frequency error of 0.04%, and it falls by e every 160 ns through HOLD (256 ns) before the first SEARCH window.

bench/ring_standby.sp reads the ring's supply current with enable low at two control voltages. It was run by hand under a corner header (it is not listed in signoff/pll.toml), on this change and on 3466a4e. The results are given below.

| Corner | vctrl | Ring before | Ring after | Divider after | vrise after |
|---|---|---|---|---|---|
| tt 25 C | 0 V | 1,072 uA | 758 uA | 0.018 uA | 0.10 mV |
| tt 25 C | 0.35 V | 1,368 uA | 1,058 uA | 0.018 uA | 0.10 mV |
| ff 125 C | 0 V | 1,620 uA | 1,012 uA | 2.04 uA | 9.7 mV |
| ss 125 C | 0 V | 772 uA | 483 uA | 1.08 uA | 8.4 mV |

The divider's current with enable low is now the top switch's leakage. Nearly all that remains is the bias replica (Nrep_p and the copies below it), which stays on with enable low: 758 uA at tt with vctrl at 0 V and 1,058 uA at 0.35 V. The standby current of the ring is therefore set by the replica, not by the rising source's bias.

## 5. Failure met: one switch at the top

The first version opened the divider at the top alone, with a two-fin inverter. Every ring bench starts with enable low for its first 100 ps from a uic start, at which the switch's gate solves high, so the divider was open for about 150 ps and vrise, losing about 1 mV a nanosecond through Rrise_bot, started 0.2 mV low and recovered over 150 ns. The osc bench read every edge 0.009 to 0.034% low at tt and 0.013 to 0.049% low at ss, the N = 28 lock point moved up 0.16 mV at tt and 0.27 mV at ss, and N = 26 at tt took pump code 1 instead of 2 (bandwidth over every N 4.7949 to 5.4468 MHz against 4.9921 to 5.4455). A foot switch driven through a second four-fin inverter then closed later than the top one and left vrise 0.4 mV high in a hand run at tt. With both ends switched and inverters of 8 and 32 fins the two switches close within a few tens of picoseconds, vrise over the first 4 ns is within 0.11 mV of the old deck's in the same hand run (frequency 0.004% lower), and the band edges move by at most 0.036% (section 3).
