# Band search measuring a band twice

Found in the design review, third round, lesser points: after the two binary steps the search measured both neighbours of the band it reached, and the binary steps had already measured all but one of them. At N = 22 at tt the windows ran in bands 4, 6, 5, 4 and 6. A search whose centre was band 3 or 5 spent two SEARCH windows (676 cycles with their settling) on bands that it already had a count of, and one whose centre was band 1 or 7 spent one. With the oscillator's real phase the second count of a band can differ by one from the first, so one search could judge a band on two different counts.

Fix: rtl/band_search.sv keeps the error from 269 of band 4 and of the 2-band step, and compares the centre with its neighbours on those stored errors. The only neighbour that the binary steps never measure is band 0, below a centre of band 1, and only it takes a window. Band 4 is then no candidate, so its error register holds the centre's error. The comparison order and the ties are those of the earlier search, so the same counts keep the same band. A search now takes 3 windows, or 4 when it reaches band 1, and a move back to the kept band costs 64 cycles whenever that band was not the last measured. model/calibration.py follows the same windows and cycles.

On `signoff sim signoff/pll.toml logic --corner tt` (commit 0e61e4e, RTL in Icarus on the curve of the oscillator schematic), 55 of 55 cases passed and the cycles from BIAS to CLOSE ran from 4,664 to 5,834. The replay with the new search gives the same band, preset and pump code as the earlier replay at every N on that curve, and 612 to 740 cycles less to CLOSE. The controller reached the replay's codes on rounded-down counts except at N = 17, 22 and 26, where one count decides, and there it reached the codes recorded by the real-phase run of commit 5afad38. The case search_once fails at all fifteen of its runs when the earlier search is patched back in (tests/faults/search_measures_twice.patch), and at four when the upper neighbour is compared on the wrong stored error (tests/faults/search_wrong_error.patch).

On `signoff sim signoff/pll.toml pll --corner tt --at wire_scale=1.0` (commit f806b4e, whose replay is that of commit 0e61e4e), lock_time (model, cycles to CLOSE from the replay and then the loop model) was 26.49 us, worst at N = 27 with 5,834 cycles to CLOSE and 788 to lock. The tree before this change gave 29.19 us, which was not run again here. The earlier replay gives 6,510 cycles to CLOSE at N = 22 on the same curve, and 6,510 + 788 cycles at 4 ns is that figure. The row still misses its limit of 20 us.

Not taken: the flow then missed route_settled. `signoff sim signoff/pll.toml flow` on the merged tree (commit cbc90e8) synthesised 4,631 cells against 4,347 before the change (its two 12-bit comparators and eight more register bits), met setup (0.101 ns) and hold (0.0165 ns) and routed clean, but its violations after each router pass were 1,004, 91, 33, 3, 3 and 0, so the route first cleared after pass 5 against the row's 3. The merge was reverted (commit 4f1634e), and the change stands on branch i15-search. A version that stores less, for example the two binary steps' errors in one register with the direction bits, has to be routed again before it lands.
