# Characterisation benchmark

Run: `python bench/run.py --workers 2` on commit ea22ee9 with uncommitted changes, 2 cores with 2 workers, 2026-12-22, from empty caches.

## Old and new code

The old code is commit 3e2e7aa (24 transients per deck) and the new code is the work tree (96 per deck). Both characterised sg13g2_nand2_2 and sg13g2_o21ai_1 from an empty cache, one command per corner.

| code | corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |
|---|---|---|---|---|---|---|---|---|
| old | typ_1p20V_25C | 107.5 | 211.0 | 98% | 275 | 6250 | 854 | 0.247 |
| old | typ_0p90V_125C | 103.7 | 203.9 | 98% | 276 | 6190 | 846 | 0.241 |
| new | typ_1p20V_25C | 69.8 | 133.1 | 95% | 78 | 6251 | 854 | 0.156 |
| new | typ_0p90V_125C | 89.7 | 174.3 | 96% | 80 | 6266 | 856 | 0.204 |

| corner | old CPU s per table point | new CPU s per table point | new over old |
|---|---|---|---|
| typ_1p20V_25C | 0.247 | 0.156 | 0.63 |
| typ_0p90V_125C | 0.241 | 0.204 | 0.85 |
| all | 0.490 | 0.359 | 0.73 |

1 of 10 arcs end on a different grid (other axis values, or another size).

| corner | cell | pin | old grid | new grid | same axes |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_nand2_2 | A | 12x12 | 12x12 | yes |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 12x10 | 12x10 | yes |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 12x10 | 12x10 | yes |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 11x10 | 11x10 | yes |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1 | 12x10 | 12x10 | yes |
| typ_0p90V_125C | sg13g2_nand2_2 | A | 12x12 | 12x12 | yes |
| typ_0p90V_125C | sg13g2_nand2_2 | B | 12x11 | 12x11 | yes |
| typ_0p90V_125C | sg13g2_o21ai_1 | A1 | 10x10 | 11x10 | no |
| typ_0p90V_125C | sg13g2_o21ai_1 | A2 | 11x10 | 11x10 | yes |
| typ_0p90V_125C | sg13g2_o21ai_1 | B1 | 12x10 | 12x10 | yes |

## Release cells, new code

The new code characterised 7 cells (sg13g2_inv_1, sg13g2_nand2_2, sg13g2_o21ai_1, sg13g2_a22oi_1, sg13g2_xnor2_1, sg13g2_mux2_1, sg13g2_buf_8) into /work/main/build, each cell as its own command, one after the other, so that each cell's CPU time is its own. A corner's figures are the sums over its cells.

| corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 440.3 | 834.2 | 96% | 377 | 25694 | 3424 | 0.244 |
| typ_0p90V_125C | 536.4 | 1028.9 | 97% | 368 | 25169 | 3430 | 0.300 |

A table point is one slew and load of one side state, both edges. CPU seconds are those of the command and every process under it. The ngspice share is the CPU time of the ngspice runs over that total.

A probe is a transient off the final grid. The worst probe is the largest interpolation error over every table and group of the arc, in percent of the bound less the deck offset.

| corner | cell | pin | side states | grid | rounds | transients per state | probes per state | worst probe |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | 1 | 12x11 | 3 | 966 | 702 | 74% |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1058 | 770 | 83% |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 1 | 12x10 | 3 | 874 | 634 | 66% |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 1 | 12x10 | 3 | 874 | 634 | 33% |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 1 | 11x10 | 3 | 798 | 578 | 49% |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1 | 3 | 12x10 | 3 | 874 | 634 | 87% |
| typ_1p20V_25C | sg13g2_a22oi_1 | A1 | 3 | 12x10 | 3 | 874 | 634 | 39% |
| typ_1p20V_25C | sg13g2_a22oi_1 | A2 | 3 | 12x9 | 3 | 782 | 566 | 42% |
| typ_1p20V_25C | sg13g2_a22oi_1 | B1 | 3 | 12x10 | 3 | 874 | 634 | 45% |
| typ_1p20V_25C | sg13g2_a22oi_1 | B2 | 3 | 12x10 | 3 | 874 | 634 | 52% |
| typ_1p20V_25C | sg13g2_xnor2_1 | A | 2 | 10x11 | 3 | 798 | 578 | 45% |
| typ_1p20V_25C | sg13g2_xnor2_1 | B | 2 | 12x11 | 3 | 966 | 702 | 65% |
| typ_1p20V_25C | sg13g2_mux2_1 | A0 | 2 | 8x10 | 3 | 570 | 410 | 60% |
| typ_1p20V_25C | sg13g2_mux2_1 | A1 | 2 | 8x10 | 3 | 570 | 410 | 60% |
| typ_1p20V_25C | sg13g2_mux2_1 | S | 2 | 7x10 | 3 | 494 | 354 | 53% |
| typ_1p20V_25C | sg13g2_buf_8 | A | 1 | 9x10 | 3 | 646 | 466 | 53% |
| typ_0p90V_125C | sg13g2_inv_1 | A | 1 | 12x11 | 3 | 966 | 702 | 87% |
| typ_0p90V_125C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1058 | 770 | 90% |
| typ_0p90V_125C | sg13g2_nand2_2 | B | 1 | 12x11 | 3 | 966 | 702 | 67% |
| typ_0p90V_125C | sg13g2_o21ai_1 | A1 | 1 | 11x10 | 3 | 798 | 578 | 37% |
| typ_0p90V_125C | sg13g2_o21ai_1 | A2 | 1 | 11x10 | 3 | 798 | 578 | 42% |
| typ_0p90V_125C | sg13g2_o21ai_1 | B1 | 3 | 12x10 | 3 | 874 | 634 | 66% |
| typ_0p90V_125C | sg13g2_a22oi_1 | A1 | 3 | 12x10 | 3 | 874 | 634 | 36% |
| typ_0p90V_125C | sg13g2_a22oi_1 | A2 | 3 | 12x10 | 3 | 874 | 634 | 33% |
| typ_0p90V_125C | sg13g2_a22oi_1 | B1 | 3 | 12x10 | 3 | 874 | 634 | 46% |
| typ_0p90V_125C | sg13g2_a22oi_1 | B2 | 3 | 12x10 | 3 | 874 | 634 | 57% |
| typ_0p90V_125C | sg13g2_xnor2_1 | A | 2 | 9x11 | 3 | 714 | 516 | 52% |
| typ_0p90V_125C | sg13g2_xnor2_1 | B | 2 | 12x11 | 3 | 966 | 702 | 73% |
| typ_0p90V_125C | sg13g2_mux2_1 | A0 | 2 | 8x10 | 3 | 570 | 410 | 72% |
| typ_0p90V_125C | sg13g2_mux2_1 | A1 | 2 | 8x10 | 3 | 570 | 410 | 72% |
| typ_0p90V_125C | sg13g2_mux2_1 | S | 2 | 7x10 | 3 | 494 | 354 | 46% |
| typ_0p90V_125C | sg13g2_buf_8 | A | 1 | 8x10 | 3 | 570 | 410 | 58% |

Of the 32 arcs, 19 reached the cap of 12 values on an axis and 32 used all 3 rounds.

No cell or arc was left out.

## One ngspice run per point

CharLib starts one ngspice process, with its own model load, for each point. The new code ran sg13g2_o21ai_1 at typ_1p20V_25C that way (`--points-per-deck 1`) and with its default of 96 points per deck, each from an empty cache.

| transients per deck | wall s | CPU s | decks | transients | CPU s per transient |
|---|---|---|---|---|---|
| 1 | 348.0 | 688.7 | 4297 | 4311 | 0.1598 |
| 96 | 57.3 | 108.6 | 54 | 4311 | 0.0252 |

Run alone, a transient takes 6.3 times the CPU time it takes in a deck of 96.

Both runs measured the same 4294 transients on their final grids and probes.

## CI time, estimated

The CI sample is 7 cells at typ_1p20V_25C, typ_0p90V_125C, slow_1p08V_m40C on 2 cores. Its cost is estimated per cell: the CPU seconds per side state, averaged over the measured corners, times the cell's side states at each of the three corners. A side state is one state of one arc, and the count is the same at every corner since it follows the function.

| cell | side states | CPU s per state at typ_1p20V_25C | CPU s per state at typ_0p90V_125C | mean | CPU s at three corners |
|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 | 10.95 | 11.74 | 11.34 | 34 |
| sg13g2_nand2_2 | 2 | 16.88 | 24.12 | 20.50 | 123 |
| sg13g2_o21ai_1 | 5 | 21.69 | 28.13 | 24.91 | 374 |
| sg13g2_a22oi_1 | 12 | 29.00 | 38.43 | 33.72 | 1214 |
| sg13g2_xnor2_1 | 4 | 35.20 | 44.24 | 39.72 | 477 |
| sg13g2_mux2_1 | 6 | 29.83 | 29.37 | 29.60 | 533 |
| sg13g2_buf_8 | 1 | 13.26 | 13.83 | 13.55 | 41 |

Estimate: 46.6 CPU-minutes, or 23.3 minutes of wall time on 2 cores kept busy.
slow_1p08V_m40C was not run; its cost is taken as the mean of the measured corners.
The sample itself was not run (`--sample` runs it).

## Device study

The device study at tt (`iptherm.cli device --process tt`), as `make all` runs it in CI, first from an empty cache and then again from the cache, as the signoff bench and its fault see it:

| run | wall s | CPU s |
|---|---|---|
| empty cache | 2.4 | 4.1 |
| cached | 0.7 | 0.8 |

## Signoff

`signoff run signoff/iptherm.toml` took 113.4 s of wall time and exited with 0.
Its checks took (seconds, as report.json gives them):

| check | seconds |
|---|---|
| lock | 0.0 |
| logic | 34.3 |
| liberty | 0.9 |
| arcs | 59.0 |
| reference | 1.1 |
| spec | 57.8 |
| rebuilt | 0.0 |
| goals | 0.0 |
| faults | 53.6 |

The verdict line was: OPEN.
