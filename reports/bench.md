# Characterisation benchmark

Run: `python bench/run.py --workers 2 --baseline edc07ff --corners typ_1p20V_25C typ_0p90V_125C slow_1p08V_m40C` on commit 0a722c5, 6 cores with 2 workers, 2026-12-23, from empty caches.

The tree changed during the run (at its end: 4af74d0).

## Old and new code

The old code is commit edc07ff (96 transients per deck) and the new code is the work tree (192 per deck). Both characterised sg13g2_nand2_2 and sg13g2_o21ai_1 from an empty cache, one command per corner.

| code | corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |
|---|---|---|---|---|---|---|---|---|
| old | typ_1p20V_25C | 93.8 | 182.2 | 93% | 88 | 7339 | 996 | 0.183 |
| old | typ_0p90V_125C | 105.5 | 205.3 | 94% | 86 | 7246 | 984 | 0.209 |
| old | slow_1p08V_m40C | 104.4 | 204.5 | 94% | 91 | 7168 | 973 | 0.210 |
| new | typ_1p20V_25C | 98.3 | 187.9 | 93% | 53 | 7339 | 996 | 0.189 |
| new | typ_0p90V_125C | 108.7 | 212.5 | 95% | 49 | 7246 | 984 | 0.216 |
| new | slow_1p08V_m40C | 106.5 | 205.0 | 94% | 56 | 7168 | 973 | 0.211 |

| corner | old CPU s per table point | new CPU s per table point | new over old |
|---|---|---|---|
| typ_1p20V_25C | 0.183 | 0.189 | 1.03 |
| typ_0p90V_125C | 0.209 | 0.216 | 1.04 |
| slow_1p08V_m40C | 0.210 | 0.211 | 1.00 |
| all | 0.200 | 0.205 | 1.02 |

Old and new code end on the same grid for every arc (15 arcs).

| corner | cell | pin | old grid | new grid | same axes |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_nand2_2 | A | 12x12 | 12x12 | yes |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 12x12 | 12x12 | yes |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 12x11 | 12x11 | yes |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 12x12 | 12x12 | yes |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1 | 12x12 | 12x12 | yes |
| typ_0p90V_125C | sg13g2_nand2_2 | A | 12x12 | 12x12 | yes |
| typ_0p90V_125C | sg13g2_nand2_2 | B | 12x12 | 12x12 | yes |
| typ_0p90V_125C | sg13g2_o21ai_1 | A1 | 12x11 | 12x11 | yes |
| typ_0p90V_125C | sg13g2_o21ai_1 | A2 | 12x11 | 12x11 | yes |
| typ_0p90V_125C | sg13g2_o21ai_1 | B1 | 12x12 | 12x12 | yes |
| slow_1p08V_m40C | sg13g2_nand2_2 | A | 12x12 | 12x12 | yes |
| slow_1p08V_m40C | sg13g2_nand2_2 | B | 12x12 | 12x12 | yes |
| slow_1p08V_m40C | sg13g2_o21ai_1 | A1 | 11x11 | 11x11 | yes |
| slow_1p08V_m40C | sg13g2_o21ai_1 | A2 | 12x11 | 12x11 | yes |
| slow_1p08V_m40C | sg13g2_o21ai_1 | B1 | 12x12 | 12x12 | yes |

## Release cells, new code

The new code characterised 7 cells (sg13g2_inv_1, sg13g2_nand2_2, sg13g2_o21ai_1, sg13g2_a22oi_1, sg13g2_xnor2_1, sg13g2_mux2_1, sg13g2_buf_8) into /work/main/build, each cell as its own command, one after the other, so that each cell's CPU time is its own. A corner's figures are the sums over its cells.

| corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 520.4 | 979.4 | 94% | 256 | 30310 | 4006 | 0.244 |
| typ_0p90V_125C | 584.3 | 1127.4 | 95% | 244 | 29486 | 3984 | 0.283 |
| slow_1p08V_m40C | 548.2 | 1047.8 | 95% | 257 | 29694 | 3959 | 0.265 |

Over the 3 corners: 0.264 CPU s per table point.

The report that this run replaced gave these figures (`python bench/run.py --workers 2 --corners typ_1p20V_25C typ_0p90V_125C slow_1p08V_m40C` on commit 1fe1a3b, 4 cores with 2 workers, 2026-12-22, from empty caches):

| corner | CPU s per table point before | now | now over before |
|---|---|---|---|
| typ_1p20V_25C | 0.256 | 0.244 | 0.95 |
| typ_0p90V_125C | 0.287 | 0.283 | 0.99 |
| slow_1p08V_m40C | 0.290 | 0.265 | 0.91 |
| all | 0.278 | 0.264 | 0.95 |

A table point is one slew and load of one side state, both edges. CPU seconds are those of the command and every process under it. The ngspice share is the CPU time of the ngspice runs over that total.

A probe is a transient off the final grid. The worst probe is the largest interpolation error over every table and group of the arc, in percent of the bound less the deck offset.

| corner | cell | pin | side states | grid | rounds | transients per state | probes per state | worst probe |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | 1 | 12x12 | 3 | 1058 | 770 | 82% |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1058 | 770 | 89% |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 1 | 12x12 | 3 | 1058 | 770 | 70% |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 1 | 12x11 | 3 | 966 | 702 | 31% |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 1 | 12x12 | 3 | 1058 | 770 | 37% |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1 | 3 | 12x12 | 3 | 1058 | 770 | 84% |
| typ_1p20V_25C | sg13g2_a22oi_1 | A1 | 3 | 12x11 | 3 | 966 | 702 | 42% |
| typ_1p20V_25C | sg13g2_a22oi_1 | A2 | 3 | 12x11 | 3 | 966 | 702 | 40% |
| typ_1p20V_25C | sg13g2_a22oi_1 | B1 | 3 | 12x11 | 3 | 966 | 702 | 67% |
| typ_1p20V_25C | sg13g2_a22oi_1 | B2 | 3 | 12x12 | 3 | 1058 | 770 | 89% |
| typ_1p20V_25C | sg13g2_xnor2_1 | A | 2 | 12x12 | 3 | 1058 | 770 | 35% |
| typ_1p20V_25C | sg13g2_xnor2_1 | B | 2 | 12x12 | 3 | 1058 | 770 | 69% |
| typ_1p20V_25C | sg13g2_mux2_1 | A0 | 2 | 10x10 | 3 | 722 | 522 | 60% |
| typ_1p20V_25C | sg13g2_mux2_1 | A1 | 2 | 10x10 | 3 | 722 | 522 | 60% |
| typ_1p20V_25C | sg13g2_mux2_1 | S | 2 | 8x10 | 3 | 570 | 410 | 47% |
| typ_1p20V_25C | sg13g2_buf_8 | A | 1 | 11x10 | 3 | 798 | 578 | 55% |
| typ_0p90V_125C | sg13g2_inv_1 | A | 1 | 12x12 | 3 | 1058 | 770 | 91% |
| typ_0p90V_125C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1058 | 770 | 94% |
| typ_0p90V_125C | sg13g2_nand2_2 | B | 1 | 12x12 | 3 | 1058 | 770 | 71% |
| typ_0p90V_125C | sg13g2_o21ai_1 | A1 | 1 | 12x11 | 2 | 966 | 702 | 26% |
| typ_0p90V_125C | sg13g2_o21ai_1 | A2 | 1 | 12x11 | 2 | 966 | 702 | 38% |
| typ_0p90V_125C | sg13g2_o21ai_1 | B1 | 3 | 12x12 | 3 | 1058 | 770 | 61% |
| typ_0p90V_125C | sg13g2_a22oi_1 | A1 | 3 | 12x11 | 2 | 966 | 702 | 34% |
| typ_0p90V_125C | sg13g2_a22oi_1 | A2 | 3 | 12x11 | 2 | 966 | 702 | 29% |
| typ_0p90V_125C | sg13g2_a22oi_1 | B1 | 3 | 12x11 | 3 | 966 | 702 | 49% |
| typ_0p90V_125C | sg13g2_a22oi_1 | B2 | 3 | 12x12 | 3 | 1058 | 770 | 54% |
| typ_0p90V_125C | sg13g2_xnor2_1 | A | 2 | 12x12 | 3 | 1058 | 770 | 56% |
| typ_0p90V_125C | sg13g2_xnor2_1 | B | 2 | 12x12 | 3 | 1058 | 770 | 77% |
| typ_0p90V_125C | sg13g2_mux2_1 | A0 | 2 | 10x10 | 3 | 722 | 522 | 56% |
| typ_0p90V_125C | sg13g2_mux2_1 | A1 | 2 | 10x10 | 3 | 722 | 522 | 56% |
| typ_0p90V_125C | sg13g2_mux2_1 | S | 2 | 8x10 | 3 | 570 | 410 | 49% |
| typ_0p90V_125C | sg13g2_buf_8 | A | 1 | 10x10 | 3 | 722 | 522 | 52% |
| slow_1p08V_m40C | sg13g2_inv_1 | A | 1 | 12x12 | 3 | 1058 | 770 | 68% |
| slow_1p08V_m40C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1058 | 770 | 71% |
| slow_1p08V_m40C | sg13g2_nand2_2 | B | 1 | 12x12 | 3 | 1058 | 770 | 51% |
| slow_1p08V_m40C | sg13g2_o21ai_1 | A1 | 1 | 11x11 | 2 | 882 | 640 | 40% |
| slow_1p08V_m40C | sg13g2_o21ai_1 | A2 | 1 | 12x11 | 2 | 966 | 702 | 32% |
| slow_1p08V_m40C | sg13g2_o21ai_1 | B1 | 3 | 12x12 | 3 | 1058 | 770 | 60% |
| slow_1p08V_m40C | sg13g2_a22oi_1 | A1 | 3 | 12x11 | 2 | 966 | 702 | 32% |
| slow_1p08V_m40C | sg13g2_a22oi_1 | A2 | 3 | 11x11 | 2 | 882 | 640 | 35% |
| slow_1p08V_m40C | sg13g2_a22oi_1 | B1 | 3 | 12x11 | 3 | 966 | 702 | 53% |
| slow_1p08V_m40C | sg13g2_a22oi_1 | B2 | 3 | 12x11 | 3 | 966 | 702 | 59% |
| slow_1p08V_m40C | sg13g2_xnor2_1 | A | 2 | 12x12 | 3 | 1058 | 770 | 45% |
| slow_1p08V_m40C | sg13g2_xnor2_1 | B | 2 | 12x12 | 3 | 1058 | 770 | 55% |
| slow_1p08V_m40C | sg13g2_mux2_1 | A0 | 2 | 9x12 | 3 | 782 | 566 | 39% |
| slow_1p08V_m40C | sg13g2_mux2_1 | A1 | 2 | 9x12 | 3 | 782 | 566 | 39% |
| slow_1p08V_m40C | sg13g2_mux2_1 | S | 2 | 9x9 | 3 | 578 | 416 | 36% |
| slow_1p08V_m40C | sg13g2_buf_8 | A | 1 | 11x11 | 3 | 882 | 640 | 33% |

Of the 48 arcs, 36 reached the cap of 12 values on an axis and 40 used all 3 rounds.

No cell or arc was left out.

## One ngspice run per point

CharLib starts one ngspice process, with its own model load, for each point. The new code ran sg13g2_o21ai_1 at typ_1p20V_25C that way (`--points-per-deck 1`) and with its default of 192 points per deck, each from an empty cache.

| transients per deck | wall s | CPU s | decks | transients | CPU s per transient |
|---|---|---|---|---|---|
| 1 | 432.0 | 861.9 | 5201 | 5215 | 0.1653 |
| 192 | 68.5 | 129.9 | 38 | 5215 | 0.0249 |

Run alone, a transient takes 6.6 times the CPU time it takes in a deck of 192.

Both runs measured the same 5198 transients on their final grids and probes.

## CI time, estimated

The CI sample is 7 cells at typ_1p20V_25C, typ_0p90V_125C, slow_1p08V_m40C on 2 cores. Its cost is estimated per cell: the CPU seconds per side state, averaged over the measured corners, times the cell's side states at each of the three corners. A side state is one state of one arc, and the count is the same at every corner since it follows the function.

| cell | side states | CPU s per state at typ_1p20V_25C | CPU s per state at typ_0p90V_125C | CPU s per state at slow_1p08V_m40C | mean | CPU s at three corners |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 | 12.39 | 19.00 | 13.37 | 14.92 | 45 |
| sg13g2_nand2_2 | 2 | 19.78 | 26.97 | 21.07 | 22.61 | 136 |
| sg13g2_o21ai_1 | 5 | 25.34 | 30.51 | 25.64 | 27.16 | 407 |
| sg13g2_a22oi_1 | 12 | 33.42 | 40.95 | 36.26 | 36.88 | 1328 |
| sg13g2_xnor2_1 | 4 | 39.35 | 49.83 | 45.09 | 44.76 | 537 |
| sg13g2_mux2_1 | 6 | 37.32 | 32.58 | 38.56 | 36.15 | 651 |
| sg13g2_buf_8 | 1 | 18.37 | 15.67 | 17.21 | 17.08 | 51 |

Estimate: 52.6 CPU-minutes, or 26.3 minutes of wall time on 2 cores kept busy.
The sample itself was not run (`--sample` runs it).

## Device study

The device study at tt (`iptherm.cli device --process tt`), as `make all` runs it in CI, first from an empty cache and then again from the cache, as the signoff bench and its fault see it:

| run | wall s | CPU s |
|---|---|---|
| empty cache | 2.8 | 5.6 |
| cached | 0.8 | 1.8 |

## Signoff

`signoff run signoff/iptherm.toml` took 285.2 s of wall time and exited with 0.
Its checks took (seconds, as report.json gives them):

| check | seconds |
|---|---|
| lock | 0.1 |
| logic | 52.8 |
| liberty | 2.1 |
| arcs | 149.0 |
| reference | 8.8 |
| spec | 239.4 |
| rebuilt | 0.7 |
| goals | 0.0 |
| faults | 44.1 |

The verdict line was: PASS.

## CI time, measured

Run: `python bench/ci.py` on commit c773101, 2026-12-24: `bash .ci/run` on a fresh clone of that commit, with HOME set to an empty folder and `taskset -c 0,1`.

| phase | last line | wall s | minutes |
|---|---|---|---|
| setup and unit tests | `1196 passed in 447.72s (0:07:27)` | 482 | 8.0 |
| characterisation at typ_1p20V_25C | `typ_1p20V_25C: 7 cells in /tmp/iptherm-ci-v2_lcw7n/clone/build/lib/iptherm_sg13g2_typ_1p20V_25C.lib` | 559 | 9.3 |
| characterisation at typ_0p90V_125C | `typ_0p90V_125C: 7 cells in /tmp/iptherm-ci-v2_lcw7n/clone/build/lib/iptherm_sg13g2_typ_0p90V_125C.lib` | 657 | 10.9 |
| characterisation at slow_1p08V_m40C | `slow_1p08V_m40C: 7 cells in /tmp/iptherm-ci-v2_lcw7n/clone/build/lib/iptherm_sg13g2_slow_1p08V_m40C.lib` | 614 | 10.2 |
| device study | `mos_tt: /tmp/iptherm-ci-v2_lcw7n/clone/build/device/tt.json` | 4 | 0.1 |
| crossover study | `crossover tt: /tmp/iptherm-ci-v2_lcw7n/clone/build/crossover/tt.json` | 276 | 4.6 |
| k factor fit | `kfactor typ_1p20V_25C: /tmp/iptherm-ci-v2_lcw7n/clone/build/lib/iptherm_sg13g2_typ_1p20V_25C_k.lib, range 2.5 C and 0.3125%` | 487 | 8.1 |
| timing flow | `pass  define_corners over 12 corners` | 19 | 0.3 |
| path replay | `replay: 18 paths, worst error 7.23% against 10%` | 42 | 0.7 |
| signoff run | `SIGNOFF PASS iptherm: 7 passed; not applicable: lock, goals` | 509 | 8.5 |
| k signoff run | `SIGNOFF OPEN iptherm-k (not signed off): 5 passed; open: liberty; not applicable: lock, goals, faults` | 182 | 3.0 |
| pending list | `pending: 3 rows, 1 misses, clean` | 0 | 0.0 |
| all | exit status 0 | 3831 | 63.8 |

The run took 63.8 minutes, over CI's 60 minutes. The last lines of the two signoff runs were: SIGNOFF PASS iptherm: 7 passed; not applicable: lock, goals and SIGNOFF OPEN iptherm-k (not signed off): 5 passed; open: liberty; not applicable: lock, goals, faults

## Past the cap

Run: make release at commit f088424 on 2026-12-23, results read from `/work/main/build/release/results` by `python bench/past_cap.py`.

| corner | cell | pin | grid | rounds past the cap | transients at the cap | transients | more | ngspice s, estimated | worst probe over acceptance |
|---|---|---|---|---|---|---|---|---|---|
| fast_1p32V_125C | sg13g2_nand2_2 | A | 12x13 | 1 | 1058 | 1150 | 92 | 2.8 | 0.756 |
| fast_1p32V_125C | sg13g2_o21ai_1 | A2 | 12x13 | 1 | 1058 | 1150 | 92 | 2.8 | 0.864 |
| fast_1p32V_125C | sg13g2_xnor2_1 | B | 13x12 | 1 | 2116 | 2300 | 184 | 5.6 | 0.828 |
| fast_1p32V_m40C | sg13g2_nand2_2 | A | 12x13 | 1 | 1058 | 1150 | 92 | 2.7 | 0.727 |
| typ_1p20V_125C | sg13g2_nand2_2 | A | 12x13 | 1 | 1058 | 1150 | 92 | 2.9 | 0.814 |
| typ_1p50V_25C | sg13g2_nand2_2 | A | 12x13 | 1 | 1058 | 1150 | 92 | 2.5 | 0.679 |
| typ_1p50V_25C | sg13g2_o21ai_1 | A2 | 12x13 | 1 | 1058 | 1150 | 92 | 2.5 | 0.804 |

7 arcs of 12 corners went past the cap. They ran 736 more transients, 0.21% of the 350892 that the corners' arcs ran, and about 22 of 11997 ngspice seconds. A row's seconds are its extra transients times its corner's ngspice seconds per point.

## Crossover study

Run: `python bench/crossover.py` on commit 989b233, 2026-12-23: `iptherm.cli crossover --process tt` with 2 workers under `taskset -c 0,1`, as `make all` runs it in CI, first from an empty cache and then again from the cache, as the signoff bench sees it.

| run | wall s | CPU s | ngspice runs | transients | from the cache | asked twice, run once | ngspice CPU s |
|---|---|---|---|---|---|---|---|
| empty cache | 215.0 | 419.3 | 1185 | 34628 | 0 | 384 | 400.6 |
| cached | 1.6 | 1.7 | 0 | 0 | 1569 | 0 | 0.0 |

The study adds 3.6 minutes of wall time and 7.0 CPU-minutes to CI.

## Profile

Run: `python bench/spiceprofile.py --workers 6` on commit 507266c, 2026-12-24, 6 workers, each cell characterised alone from an empty cache with `rusage all` after every transient. The counters are ngspice's own CPU times and counts; the rest of ngspice is its CPU time outside its analyses and model load, with the whole of the static and drive decks, which print no counters. Reading and measuring is the workers' Python time in `run_job`, planning and refinement that of the main process.

| corner | cell | transients | decks | CPU s | ms per transient | time points per transient | iterations per time point | device load per iteration, us |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | 1059 | 9 | 9.7 | 9.2 | 239 | 2.39 | 9.2 |
| typ_1p20V_25C | sg13g2_o21ai_1 | 5199 | 38 | 118.5 | 22.8 | 283 | 2.49 | 24.4 |
| typ_1p20V_25C | sg13g2_a22oi_1 | 11868 | 77 | 346.5 | 29.2 | 292 | 2.48 | 31.7 |
| typ_1p20V_25C | sg13g2_mux2_1 | 4654 | 68 | 198.5 | 42.7 | 274 | 2.59 | 45.8 |
| typ_0p90V_125C | sg13g2_inv_1 | 1062 | 10 | 12.2 | 11.5 | 286 | 2.37 | 9.9 |
| typ_0p90V_125C | sg13g2_o21ai_1 | 5106 | 35 | 147.5 | 28.9 | 383 | 2.38 | 25.1 |
| typ_0p90V_125C | sg13g2_a22oi_1 | 11868 | 77 | 438.8 | 37.0 | 406 | 2.37 | 31.2 |
| typ_0p90V_125C | sg13g2_mux2_1 | 4217 | 62 | 186.5 | 44.2 | 308 | 2.50 | 45.3 |

Share of the CPU time:

| corner | cell | device load | matrix factor and solve | other time stepping | setup and operating point | model load | rest of ngspice (alter, write, destroy, start) | reading and measuring | planning and refinement |
|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | 57.3% | 1.9% | 9.2% | 1.7% | 8.0% | 9.0% | 9.2% | 3.8% |
| typ_1p20V_25C | sg13g2_o21ai_1 | 75.6% | 2.5% | 6.5% | 3.9% | 3.6% | 2.9% | 3.9% | 1.2% |
| typ_1p20V_25C | sg13g2_a22oi_1 | 78.7% | 2.6% | 6.1% | 3.9% | 2.5% | 2.3% | 3.1% | 0.8% |
| typ_1p20V_25C | sg13g2_mux2_1 | 76.3% | 2.6% | 4.8% | 7.4% | 3.6% | 2.5% | 2.2% | 0.6% |
| typ_0p90V_125C | sg13g2_inv_1 | 58.7% | 1.9% | 9.5% | 1.6% | 7.7% | 7.7% | 8.8% | 4.1% |
| typ_0p90V_125C | sg13g2_o21ai_1 | 79.0% | 2.6% | 7.0% | 1.9% | 2.9% | 2.6% | 3.1% | 0.9% |
| typ_0p90V_125C | sg13g2_a22oi_1 | 81.3% | 2.7% | 6.5% | 2.7% | 1.9% | 1.9% | 2.4% | 0.6% |
| typ_0p90V_125C | sg13g2_mux2_1 | 78.8% | 2.7% | 5.2% | 5.0% | 3.4% | 2.3% | 2.0% | 0.6% |

Time points of the transition transients by what the output does: before the ramp starts (quiet), before the output leaves its rail by 1% of the supply, while it moves, and after it has settled within 1%. The step rule is the term that set each transient's step. A rerun is a transient whose result was thrown away, because the window was too short or the output edge had fewer than eight samples.

| corner | cell | quiet | before | moving | after | step by tau | by ramp/10 | by ramp/6 | at the 20 ps cap | at the floor | rerun steps | window doubled | step cut |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | 3.9% | 18.7% | 29.5% | 48.0% | 43.2% | 23.3% | 5.8% | 27.7% | 0.0% | 0.1% | 0.0% | 0.1% |
| typ_1p20V_25C | sg13g2_o21ai_1 | 3.3% | 15.2% | 32.6% | 48.9% | 38.9% | 18.3% | 7.4% | 35.4% | 0.0% | 0.0% | 0.0% | 0.0% |
| typ_1p20V_25C | sg13g2_a22oi_1 | 3.2% | 14.8% | 33.1% | 48.9% | 38.6% | 15.0% | 8.1% | 38.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| typ_1p20V_25C | sg13g2_mux2_1 | 3.4% | 33.1% | 18.8% | 44.7% | 30.9% | 21.6% | 5.2% | 29.8% | 0.0% | 12.5% | 0.0% | 12.3% |
| typ_0p90V_125C | sg13g2_inv_1 | 3.2% | 14.0% | 32.3% | 50.5% | 34.6% | 12.5% | 8.9% | 43.7% | 0.0% | 0.4% | 0.0% | 0.4% |
| typ_0p90V_125C | sg13g2_o21ai_1 | 2.4% | 8.6% | 35.3% | 53.7% | 31.8% | 7.8% | 13.5% | 47.0% | 0.0% | 0.0% | 0.0% | 0.0% |
| typ_0p90V_125C | sg13g2_a22oi_1 | 2.3% | 9.6% | 35.1% | 53.0% | 28.0% | 6.8% | 8.9% | 56.3% | 0.0% | 0.0% | 0.0% | 0.0% |
| typ_0p90V_125C | sg13g2_mux2_1 | 3.0% | 23.5% | 26.8% | 46.7% | 32.3% | 13.6% | 7.3% | 43.5% | 0.0% | 3.3% | 0.0% | 3.2% |

| corner | cell | ngspice CPU s per deck | model load per deck, s | rejected time points | operating point iterations per transient |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | 0.939 | 0.086 | 0.0% | 7.5 |
| typ_1p20V_25C | sg13g2_o21ai_1 | 2.959 | 0.112 | 0.0% | 29.7 |
| typ_1p20V_25C | sg13g2_a22oi_1 | 4.323 | 0.111 | 0.0% | 29.1 |
| typ_1p20V_25C | sg13g2_mux2_1 | 2.838 | 0.106 | 0.0% | 62.1 |
| typ_0p90V_125C | sg13g2_inv_1 | 1.061 | 0.093 | 0.0% | 8.5 |
| typ_0p90V_125C | sg13g2_o21ai_1 | 4.045 | 0.121 | 0.0% | 15.4 |
| typ_0p90V_125C | sg13g2_a22oi_1 | 5.530 | 0.110 | 0.0% | 25.6 |
| typ_0p90V_125C | sg13g2_mux2_1 | 2.930 | 0.102 | 0.0% | 42.6 |

## Levers

Run: `python bench/levers.py --workers 3` on commit a66e989, 2026-12-23, 3 workers. Each cell was run on the kit's grid and its probes for one round, as the engine stands (the reference), with a window 4 times as long, and with ngspice's own step control (maximum step a 50th of the window) and with a quiet start of 10 steps before the ramp. Ending each transient where the output has settled was measured on the reference's own waveforms, cut at the first sample after the ramp where the output lies within the band of its rail, which is where a `stop when` would end it. Delay and slew are given in percent of the bound (5% or 2 ps), energy in percent of the cycle (rise plus fall) and capacitance in percent, each the worst over the points.

| corner | cell | transients | time points per transient | longer window: timing, energy, capacitance | own step control: time points, timing, energy | quiet start of 10: time points, timing, energy, capacitance |
|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | 338 | 260 | 0.00, 0.00, 0.01 | 67, 19.40, 1.66 | 268, 7.0e-04, 4.0e-05, 7.5e-05 |
| typ_1p20V_25C | sg13g2_nand2_2 | 676 | 302 | 0.00, 1.02, 0.46 | 68, 16.32, 1.47 | 310, 5.9e-04, 7.7e-04, 8.6e-05 |
| typ_1p20V_25C | sg13g2_o21ai_1 | 1690 | 341 | 0.00, 1.45, 0.57 | 68, 18.59, 1.71 | 349, 7.8e-04, 2.0e-05, 1.1e-04 |
| typ_1p20V_25C | sg13g2_a22oi_1 | 4056 | 357 | 0.00, 1.71, 0.69 | 68, 19.52, 1.82 | 365, 7.0e-04, 9.9e-06, 1.1e-04 |
| typ_1p20V_25C | sg13g2_xnor2_1 | 1352 | 336 | 0.00, 1.30, 0.66 | 68, 41.60, 3.55 | 344, 6.1e-04, 2.0e-05, 1.6e-04 |
| typ_1p20V_25C | sg13g2_mux2_1 | 2028 | 268 | 0.00, 0.97, 0.57 | 68, 56.33, 3.75 | 276, 4.8e-04, 9.8e-06, 8.5e-05 |
| typ_1p20V_25C | sg13g2_buf_8 | 338 | 268 | 0.00, 0.07, 0.06 | 68, 36.93, 2.38 | 276, 5.0e-04, 8.3e-06, 8.9e-05 |
| typ_0p90V_125C | sg13g2_inv_1 | 338 | 358 | 0.00, 0.00, 0.01 | 68, 29.82, 1.08 | 366, 5.6e-04, 3.4e-06, 5.3e-05 |
| typ_0p90V_125C | sg13g2_nand2_2 | 676 | 466 | 0.00, 1.74, 0.78 | 69, 21.09, 1.46 | 474, 2.8e-04, 1.5e-04, 1.1e-04 |
| typ_0p90V_125C | sg13g2_o21ai_1 | 1690 | 541 | 0.00, 2.39, 0.98 | 69, 23.47, 1.23 | 549, 6.6e-04, 8.4e-06, 5.4e-05 |
| typ_0p90V_125C | sg13g2_a22oi_1 | 4056 | 577 | 0.00, 2.86, 1.14 | 69, 27.51, 1.29 | 585, 8.0e-04, 1.1e-05, 5.6e-05 |
| typ_0p90V_125C | sg13g2_xnor2_1 | 1352 | 532 | 0.00, 2.30, 1.04 | 69, 45.30, 2.67 | 540, 8.5e-04, 9.4e-06, 6.3e-05 |
| typ_0p90V_125C | sg13g2_mux2_1 | 2028 | 359 | 0.00, 1.93, 1.21 | 69, 44.25, 2.33 | 367, 4.9e-04, 6.6e-06, 5.8e-05 |
| typ_0p90V_125C | sg13g2_buf_8 | 338 | 357 | 0.00, 1.84, 1.56 | 69, 26.51, 2.05 | 365, 4.8e-04, 4.5e-06, 6.1e-05 |

| corner | cell | end within 1%: time points kept, timing, energy, capacitance | end within 0.1%: time points kept, timing, energy, capacitance | parallel instances: device evaluations over one run each |
|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | 54%, 0.00, 0.40, 0.35 | 62%, 0.00, 0.04, 0.05 | 10.57 |
| typ_1p20V_25C | sg13g2_nand2_2 | 52%, 0.00, 2.60, 1.20 | 61%, 0.00, 0.94, 0.53 | 14.84 |
| typ_1p20V_25C | sg13g2_o21ai_1 | 50%, 0.00, 2.44, 1.15 | 61%, 0.00, 1.00, 0.65 | 9.15 |
| typ_1p20V_25C | sg13g2_a22oi_1 | 50%, 0.00, 2.57, 1.30 | 61%, 0.00, 1.02, 0.60 | 8.97 |
| typ_1p20V_25C | sg13g2_xnor2_1 | 50%, 0.00, 3.41, 1.40 | 61%, 0.00, 1.89, 1.01 | 9.53 |
| typ_1p20V_25C | sg13g2_mux2_1 | 56%, 0.00, 12.06, 8.53 | 64%, 0.00, 1.78, 1.28 | 11.36 |
| typ_1p20V_25C | sg13g2_buf_8 | 57%, 0.00, 4.53, 3.64 | 65%, 0.00, 0.50, 0.41 | 24.57 |
| typ_0p90V_125C | sg13g2_inv_1 | 48%, 0.00, 0.42, 0.36 | 57%, 0.00, 0.04, 0.05 | 9.35 |
| typ_0p90V_125C | sg13g2_nand2_2 | 46%, 0.00, 3.05, 1.42 | 57%, 0.00, 1.39, 0.72 | 11.92 |
| typ_0p90V_125C | sg13g2_o21ai_1 | 45%, 0.00, 3.33, 1.44 | 57%, 0.00, 1.36, 0.86 | 6.65 |
| typ_0p90V_125C | sg13g2_a22oi_1 | 45%, 0.00, 3.37, 1.52 | 57%, 0.00, 1.53, 0.76 | 6.35 |
| typ_0p90V_125C | sg13g2_xnor2_1 | 45%, 0.00, 3.45, 1.75 | 56%, 0.00, 2.15, 1.37 | 6.77 |
| typ_0p90V_125C | sg13g2_mux2_1 | 50%, 0.00, 9.23, 6.71 | 60%, 0.00, 1.40, 1.03 | 9.28 |
| typ_0p90V_125C | sg13g2_buf_8 | 51%, 0.00, 3.43, 2.81 | 60%, 0.00, 0.38, 0.32 | 25.80 |

Deck size at typ_1p20V_25C, each cell characterised in full from an empty cache:

| transients per deck | cell | decks | transients | CPU s | CPU s per table point |
|---|---|---|---|---|---|
| 96 | sg13g2_inv_1 | 15 | 1063 | 14.6 | 0.101 |
| 96 | sg13g2_o21ai_1 | 62 | 5215 | 159.4 | 0.225 |
| 192 | sg13g2_inv_1 | 9 | 1063 | 12.1 | 0.084 |
| 192 | sg13g2_o21ai_1 | 38 | 5215 | 156.3 | 0.221 |
| 384 | sg13g2_inv_1 | 7 | 1063 | 12.9 | 0.090 |
| 384 | sg13g2_o21ai_1 | 28 | 5215 | 138.8 | 0.196 |
