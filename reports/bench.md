# Characterisation benchmark

Run: `python bench/run.py --workers 2 --corners typ_1p20V_25C typ_0p90V_125C slow_1p08V_m40C` on commit 1fe1a3b, 4 cores with 2 workers, 2026-12-22, from empty caches.

The tree changed during the run (at its end: 1fe1a3b with uncommitted changes).

## Old and new code

The old code is commit 3e2e7aa (24 transients per deck) and the new code is the work tree (96 per deck). Both characterised sg13g2_nand2_2 and sg13g2_o21ai_1 from an empty cache, one command per corner.

| code | corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |
|---|---|---|---|---|---|---|---|---|
| old | typ_1p20V_25C | 112.2 | 220.5 | 97% | 275 | 6250 | 854 | 0.258 |
| old | typ_0p90V_125C | 115.4 | 227.9 | 97% | 276 | 6190 | 846 | 0.269 |
| old | slow_1p08V_m40C | 104.4 | 204.5 | 97% | 262 | 5854 | 802 | 0.255 |
| new | typ_1p20V_25C | 88.7 | 171.8 | 94% | 95 | 7733 | 996 | 0.173 |
| new | typ_0p90V_125C | 103.9 | 202.7 | 95% | 93 | 7592 | 984 | 0.206 |
| new | slow_1p08V_m40C | 95.1 | 185.1 | 95% | 98 | 7510 | 973 | 0.190 |

| corner | old CPU s per table point | new CPU s per table point | new over old |
|---|---|---|---|
| typ_1p20V_25C | 0.258 | 0.173 | 0.67 |
| typ_0p90V_125C | 0.269 | 0.206 | 0.76 |
| slow_1p08V_m40C | 0.255 | 0.190 | 0.75 |
| all | 0.814 | 0.575 | 0.71 |

14 of 15 arcs end on a different grid (other axis values, or another size).

| corner | cell | pin | old grid | new grid | same axes |
|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_nand2_2 | A | 12x12 | 12x12 | yes |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 12x10 | 12x12 | no |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 12x10 | 12x11 | no |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 11x10 | 12x12 | no |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1 | 12x10 | 12x12 | no |
| typ_0p90V_125C | sg13g2_nand2_2 | A | 12x12 | 12x12 | no |
| typ_0p90V_125C | sg13g2_nand2_2 | B | 12x11 | 12x12 | no |
| typ_0p90V_125C | sg13g2_o21ai_1 | A1 | 10x10 | 12x11 | no |
| typ_0p90V_125C | sg13g2_o21ai_1 | A2 | 11x10 | 12x11 | no |
| typ_0p90V_125C | sg13g2_o21ai_1 | B1 | 12x10 | 12x12 | no |
| slow_1p08V_m40C | sg13g2_nand2_2 | A | 12x11 | 12x12 | no |
| slow_1p08V_m40C | sg13g2_nand2_2 | B | 12x10 | 12x12 | no |
| slow_1p08V_m40C | sg13g2_o21ai_1 | A1 | 8x10 | 11x11 | no |
| slow_1p08V_m40C | sg13g2_o21ai_1 | A2 | 11x10 | 12x11 | no |
| slow_1p08V_m40C | sg13g2_o21ai_1 | B1 | 12x10 | 12x12 | no |

## Release cells, new code

The new code characterised 7 cells (sg13g2_inv_1, sg13g2_nand2_2, sg13g2_o21ai_1, sg13g2_a22oi_1, sg13g2_xnor2_1, sg13g2_mux2_1, sg13g2_buf_8) into /work/main/build, each cell as its own command, one after the other, so that each cell's CPU time is its own. A corner's figures are the sums over its cells.

| corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 534.2 | 1026.2 | 95% | 440 | 31938 | 4006 | 0.256 |
| typ_0p90V_125C | 585.0 | 1143.6 | 96% | 412 | 30742 | 3984 | 0.287 |
| slow_1p08V_m40C | 590.6 | 1149.7 | 96% | 423 | 30835 | 3959 | 0.290 |

A table point is one slew and load of one side state, both edges. CPU seconds are those of the command and every process under it. The ngspice share is the CPU time of the ngspice runs over that total.

A probe is a transient off the final grid. The worst probe is the largest interpolation error over every table and group of the arc, in percent of the bound less the deck offset.

| corner | cell | pin | side states | grid | rounds | transients per state | probes per state | worst probe |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_inv_1 | A | 1 | 12x12 | 3 | 1108 | 820 | 82% |
| typ_1p20V_25C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1130 | 842 | 89% |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 1 | 12x12 | 3 | 1130 | 842 | 70% |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 1 | 12x11 | 3 | 1016 | 752 | 31% |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 1 | 12x12 | 3 | 1108 | 820 | 37% |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1 | 3 | 12x12 | 3 | 1108 | 820 | 84% |
| typ_1p20V_25C | sg13g2_a22oi_1 | A1 | 3 | 12x11 | 3 | 1016 | 752 | 42% |
| typ_1p20V_25C | sg13g2_a22oi_1 | A2 | 3 | 12x11 | 3 | 1016 | 752 | 40% |
| typ_1p20V_25C | sg13g2_a22oi_1 | B1 | 3 | 12x11 | 3 | 1016 | 752 | 67% |
| typ_1p20V_25C | sg13g2_a22oi_1 | B2 | 3 | 12x12 | 3 | 1108 | 820 | 89% |
| typ_1p20V_25C | sg13g2_xnor2_1 | A | 2 | 12x12 | 3 | 1108 | 820 | 35% |
| typ_1p20V_25C | sg13g2_xnor2_1 | B | 2 | 12x12 | 3 | 1108 | 820 | 69% |
| typ_1p20V_25C | sg13g2_mux2_1 | A0 | 2 | 10x10 | 3 | 778 | 578 | 60% |
| typ_1p20V_25C | sg13g2_mux2_1 | A1 | 2 | 10x10 | 3 | 778 | 578 | 60% |
| typ_1p20V_25C | sg13g2_mux2_1 | S | 2 | 8x10 | 3 | 622 | 462 | 47% |
| typ_1p20V_25C | sg13g2_buf_8 | A | 1 | 11x10 | 3 | 824 | 604 | 55% |
| typ_0p90V_125C | sg13g2_inv_1 | A | 1 | 12x12 | 3 | 1108 | 820 | 91% |
| typ_0p90V_125C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1130 | 842 | 94% |
| typ_0p90V_125C | sg13g2_nand2_2 | B | 1 | 12x12 | 3 | 1130 | 842 | 71% |
| typ_0p90V_125C | sg13g2_o21ai_1 | A1 | 1 | 12x11 | 2 | 992 | 728 | 26% |
| typ_0p90V_125C | sg13g2_o21ai_1 | A2 | 1 | 12x11 | 2 | 992 | 728 | 38% |
| typ_0p90V_125C | sg13g2_o21ai_1 | B1 | 3 | 12x12 | 3 | 1108 | 820 | 61% |
| typ_0p90V_125C | sg13g2_a22oi_1 | A1 | 3 | 12x11 | 2 | 992 | 728 | 34% |
| typ_0p90V_125C | sg13g2_a22oi_1 | A2 | 3 | 12x11 | 2 | 992 | 728 | 29% |
| typ_0p90V_125C | sg13g2_a22oi_1 | B1 | 3 | 12x11 | 3 | 1016 | 752 | 49% |
| typ_0p90V_125C | sg13g2_a22oi_1 | B2 | 3 | 12x12 | 3 | 1108 | 820 | 54% |
| typ_0p90V_125C | sg13g2_xnor2_1 | A | 2 | 12x12 | 3 | 1084 | 796 | 56% |
| typ_0p90V_125C | sg13g2_xnor2_1 | B | 2 | 12x12 | 3 | 1084 | 796 | 77% |
| typ_0p90V_125C | sg13g2_mux2_1 | A0 | 2 | 10x10 | 3 | 778 | 578 | 56% |
| typ_0p90V_125C | sg13g2_mux2_1 | A1 | 2 | 10x10 | 3 | 778 | 578 | 56% |
| typ_0p90V_125C | sg13g2_mux2_1 | S | 2 | 8x10 | 3 | 626 | 466 | 49% |
| typ_0p90V_125C | sg13g2_buf_8 | A | 1 | 10x10 | 3 | 722 | 522 | 52% |
| slow_1p08V_m40C | sg13g2_inv_1 | A | 1 | 12x12 | 3 | 1108 | 820 | 68% |
| slow_1p08V_m40C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1130 | 842 | 71% |
| slow_1p08V_m40C | sg13g2_nand2_2 | B | 1 | 12x12 | 3 | 1126 | 838 | 51% |
| slow_1p08V_m40C | sg13g2_o21ai_1 | A1 | 1 | 11x11 | 2 | 908 | 666 | 40% |
| slow_1p08V_m40C | sg13g2_o21ai_1 | A2 | 1 | 12x11 | 2 | 992 | 728 | 32% |
| slow_1p08V_m40C | sg13g2_o21ai_1 | B1 | 3 | 12x12 | 3 | 1108 | 820 | 60% |
| slow_1p08V_m40C | sg13g2_a22oi_1 | A1 | 3 | 12x11 | 2 | 992 | 728 | 32% |
| slow_1p08V_m40C | sg13g2_a22oi_1 | A2 | 3 | 11x11 | 2 | 908 | 666 | 35% |
| slow_1p08V_m40C | sg13g2_a22oi_1 | B1 | 3 | 12x11 | 3 | 1016 | 752 | 53% |
| slow_1p08V_m40C | sg13g2_a22oi_1 | B2 | 3 | 12x11 | 3 | 1016 | 752 | 59% |
| slow_1p08V_m40C | sg13g2_xnor2_1 | A | 2 | 12x12 | 3 | 1084 | 796 | 45% |
| slow_1p08V_m40C | sg13g2_xnor2_1 | B | 2 | 12x12 | 3 | 1084 | 796 | 55% |
| slow_1p08V_m40C | sg13g2_mux2_1 | A0 | 2 | 9x12 | 3 | 808 | 592 | 39% |
| slow_1p08V_m40C | sg13g2_mux2_1 | A1 | 2 | 9x12 | 3 | 808 | 592 | 39% |
| slow_1p08V_m40C | sg13g2_mux2_1 | S | 2 | 9x9 | 3 | 630 | 468 | 36% |
| slow_1p08V_m40C | sg13g2_buf_8 | A | 1 | 11x11 | 3 | 882 | 640 | 33% |

Of the 48 arcs, 36 reached the cap of 12 values on an axis and 40 used all 3 rounds.

No cell or arc was left out.

## One ngspice run per point

CharLib starts one ngspice process, with its own model load, for each point. The new code ran sg13g2_o21ai_1 at typ_1p20V_25C that way (`--points-per-deck 1`) and with its default of 96 points per deck, each from an empty cache.

| transients per deck | wall s | CPU s | decks | transients | CPU s per transient |
|---|---|---|---|---|---|
| 1 | 462.6 | 920.6 | 5424 | 5438 | 0.1693 |
| 96 | 75.4 | 148.1 | 67 | 5465 | 0.0271 |

Run alone, a transient takes 6.2 times the CPU time it takes in a deck of 96.

The transient counts differ: 5438 run and 5448 kept with one point per deck, 5465 run and 5448 kept with 96.

## CI time, estimated

The CI sample is 7 cells at typ_1p20V_25C, typ_0p90V_125C, slow_1p08V_m40C on 2 cores. Its cost is estimated per cell: the CPU seconds per side state, averaged over the measured corners, times the cell's side states at each of the three corners. A side state is one state of one arc, and the count is the same at every corner since it follows the function.

| cell | side states | CPU s per state at typ_1p20V_25C | CPU s per state at typ_0p90V_125C | CPU s per state at slow_1p08V_m40C | mean | CPU s at three corners |
|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 1 | 13.80 | 14.31 | 13.41 | 13.84 | 42 |
| sg13g2_nand2_2 | 2 | 20.65 | 22.32 | 22.52 | 21.83 | 131 |
| sg13g2_o21ai_1 | 5 | 26.12 | 30.30 | 33.62 | 30.01 | 450 |
| sg13g2_a22oi_1 | 12 | 34.59 | 42.12 | 39.65 | 38.79 | 1396 |
| sg13g2_xnor2_1 | 4 | 44.95 | 50.22 | 48.10 | 47.76 | 573 |
| sg13g2_mux2_1 | 6 | 37.84 | 35.24 | 38.93 | 37.34 | 672 |
| sg13g2_buf_8 | 1 | 18.59 | 15.47 | 21.32 | 18.46 | 55 |

Estimate: 55.3 CPU-minutes, or 27.7 minutes of wall time on 2 cores kept busy.
The sample itself was not run (`--sample` runs it).

## Device study

The device study at tt (`iptherm.cli device --process tt`), as `make all` runs it in CI, first from an empty cache and then again from the cache, as the signoff bench and its fault see it:

| run | wall s | CPU s |
|---|---|---|
| empty cache | 2.3 | 4.3 |
| cached | 0.7 | 1.2 |

## Signoff

`signoff run signoff/iptherm.toml` took 253.2 s of wall time and exited with 0.
Its checks took (seconds, as report.json gives them):

| check | seconds |
|---|---|
| lock | 0.0 |
| logic | 56.9 |
| liberty | 3.1 |
| arcs | 173.8 |
| reference | 10.0 |
| spec | 169.9 |
| rebuilt | 0.9 |
| goals | 0.0 |
| faults | 77.7 |

The verdict line was: OPEN.

## CI time, measured

Run: `python bench/ci.py` on commit bba4bae, 2026-12-23: `bash .ci/run` on a fresh clone of that commit, with HOME set to an empty folder and `taskset -c 0,1`.

| phase | last line | wall s | minutes |
|---|---|---|---|
| setup and unit tests | `1119 passed in 225.81s (0:03:45)` | 246 | 4.1 |
| characterisation at typ_1p20V_25C | `typ_1p20V_25C: 7 cells in /tmp/iptherm-ci-utg6s_01/clone/build/lib/iptherm_sg13g2_typ_1p20V_25C.lib` | 478 | 8.0 |
| characterisation at typ_0p90V_125C | `typ_0p90V_125C: 7 cells in /tmp/iptherm-ci-utg6s_01/clone/build/lib/iptherm_sg13g2_typ_0p90V_125C.lib` | 589 | 9.8 |
| characterisation at slow_1p08V_m40C | `slow_1p08V_m40C: 7 cells in /tmp/iptherm-ci-utg6s_01/clone/build/lib/iptherm_sg13g2_slow_1p08V_m40C.lib` | 532 | 8.9 |
| device study | `mos_tt: /tmp/iptherm-ci-utg6s_01/clone/build/device/tt.json` | 3 | 0.1 |
| crossover study | `crossover tt: /tmp/iptherm-ci-utg6s_01/clone/build/crossover/tt.json` | 242 | 4.0 |
| k factor fit | `kfactor typ_1p20V_25C: /tmp/iptherm-ci-utg6s_01/clone/build/lib/iptherm_sg13g2_typ_1p20V_25C_k.lib, range 5 C and 1.25%` | 261 | 4.3 |
| timing flow | `pass  define_corners over 12 corners` | 12 | 0.2 |
| path replay | `replay: 18 paths, worst error 7.23% against 10%` | 36 | 0.6 |
| signoff run | `SIGNOFF PASS iptherm: 7 passed; not applicable: lock, goals` | 555 | 9.2 |
| k signoff run | `SIGNOFF OPEN iptherm-k (not signed off): 5 passed; open: liberty; not applicable: lock, goals, faults` | 138 | 2.3 |
| pending list | `pending: 4 rows, 2 misses, clean` | 0 | 0.0 |
| all | exit status 0 | 3093 | 51.5 |

The run took 51.5 minutes, within CI's 60 minutes. The last lines of the two signoff runs were: SIGNOFF PASS iptherm: 7 passed; not applicable: lock, goals and SIGNOFF OPEN iptherm-k (not signed off): 5 passed; open: liberty; not applicable: lock, goals, faults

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
