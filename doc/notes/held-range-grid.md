# Held range read from straight band edges

## 1. Failure

The range bench measures each picked band's window ends (0.15 V and vdd - 0.15 V) at the corner's own temperature and at the other end of -40 to 125 C, and model/tracking.py takes them as straight lines in temperature between those points. The ends bend. ff band 2's top end reads 6.573, 6.291, 6.173, 6.092, 6.042, 6.016 and 6.010 GHz at -40, 0, 25, 50, 75, 100 and 125 C, 2.8% below the straight line at 25 and 50 C, and ss band 5's top dips to 5.161 GHz at 100 C, below both of its end values (doc/design_review.rst, case 52). A target that the straight line keeps inside the window can leave it between the ends, so track_whole_n could count an N as held that is lost in mid-range. No N changed in those runs.

## 2. Fix

make fixed-control (doc/tools/fixed_control.py) now runs every band at 0.15, 0.25, 0.35 and 0.45 V and vdd - 0.15 V at seven temperatures, -40, 0, 25, 50, 75, 100 and 125 C, at tt, ss and ff. Its table still gives the drift between the range's ends, and every point goes to a JSON record of the same name beside the table (doc/fixed_control/after.json for the default run). `--corners` runs a subset.

model/held_range.py takes a band's window ends from that record and interpolates them between neighbouring grid temperatures. For each N of a range bench's range_table.json it finds the first temperature, each way from the calibration temperature, at which N x 250 MHz leaves the window, exactly for the straight pieces between grid points. It prints that range beside the one read from the grid's two ends alone, and the least room over the grid temperatures, to the nearer end in percent of the target. The record must hold at least five temperatures spanning -40 to 125 C, and its corner's supply and window must be the range table's.

```
python3 -m model.held_range --grid doc/fixed_control/after.json \
    --table build/signoff/pll.sim.range/spec/range/tt/range_table.json
```

The printed figures are given in the table below.

| Figure | Meaning |
|---|---|
| grid_whole_n | N held from -40 to 125 C on the grid |
| grid_short_n | N lost somewhere in the range on the grid |
| grid_ends_disagree_n | N whose verdict differs between the grid and its two ends alone |
| grid_margin_pct | least room over N and over the grid temperatures |

CI is unchanged. The range bench still measures the two ends and model/tracking.py still reads them, because the seven-temperature run is too long for CI.

## 3. Results at tt

`python3 scripts/fixed_control.py --corners tt --jobs 1` (the tool is now doc/tools/fixed_control.py) and `signoff sim signoff/pll.toml range --corner tt`, both on commit 7f7d798 (schematic), gave the figures below. The grid's window ends at -40, 25 and 125 C equal the range bench's at_m40c, at_own and at_125c ends of bands 3 to 6 in every printed digit.

The ends bend below the straight line by up to 4.9% at the bottom and 3.2% at the top (both band 0 at 25 C). Every band's bottom end lies lowest at 25 C, below both of its end values, and every top end lies lowest between 75 and 125 C.

| Figure | Grid | Ends alone |
|---|---|---|
| N held over the whole range | 13 of 13 | 13 of 13 |
| least room | 4.005% (N = 27, band 6, 125 C) | 4.005% (drift_margin_pct) |

The grid places N = 18, 21 and 22 closest to their window ends at 100 C, inside the range (9.02, 14.42 and 9.22%). At tt the bends therefore lower the room of some N in mid-range but not the least room over N.

## 3.1 Every corner on the final design

`make fixed-control` on commit 73f0213 (the PTAT pump reference and the gated rising-source bias, cores 4 and 5, about 30 minutes of wall time; doc/fixed_control/after.rst and after.json) and `signoff sim signoff/pll.toml range` at tt, ss and ff on the same commit, read with `python3 -m model.held_range`, gave the figures below (schematic).

| Corner | N held over the whole range, grid | Same from the ends alone | Least room over N and the grid |
|---|---|---|---|
| tt | 13 of 13 | 13 of 13 | 3.984% |
| ss | 13 of 13 | 13 of 13 | 4.811% |
| ff | 13 of 13 | 13 of 13 | 4.523% |

No N changes its verdict between the grid and its two ends. At ss the grid's least room, 4.811%, lies below the range bench's drift_margin_pct of 5.014%, because the grid also counts the corner's own temperature, 125 C, where N = 25 lies 4.81% from its window end, and drift_margin_pct reads the room at the other end only.

## 4. Cost

Single points of the fixed-control deck were timed in plain ngspice on one core. The first point of a run took 8.0 to 8.5 s of processor time. Each later point (band 0 at 0.25 and 0.35 V) took 3.3 s at ff and 4.3 s at tt, both at 25 C, and 6.7 s at ss at 125 C, because a point's length goes as the inverse of the ring's frequency. The tt run above, 7 runs of 40 points, took 689 s of processor time on one core (2.46 s a point). From the single points, ss takes about 1.6 times as long as tt and ff about 0.8 times, so the whole make fixed-control run of 840 points needs about 2,300 processor-seconds (about 38 minutes on one core). The range bench at tt, both wire scales, took 419 s.
