# Characterisation benchmark

Run: `python bench/run.py 2` on commit 61cea4a, 2 cores with 2 workers, 2026-12-22, from an empty cache.

| corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 122.1 | 239.0 | 98% | 275 | 6250 | 854 | 0.280 |
| typ_0p90V_125C | 121.1 | 238.1 | 98% | 276 | 6190 | 846 | 0.281 |

A table point is one slew and load of one side state, both edges. CPU seconds are those of the command and every process under it. The ngspice share is the CPU time of the ngspice runs over that total.

A probe is a transient off the final grid. The worst probe is the largest interpolation error over every table and group of the arc, in percent of the bound less the deck offset.

| corner | cell | pin | side states | grid | rounds | transients per state | probes per state | worst probe |
|---|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1058 | 770 | 83% |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 1 | 12x10 | 3 | 874 | 634 | 66% |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 1 | 12x10 | 3 | 874 | 634 | 33% |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 1 | 11x10 | 3 | 798 | 578 | 49% |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1 | 3 | 12x10 | 3 | 874 | 634 | 86% |
| typ_0p90V_125C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1058 | 770 | 90% |
| typ_0p90V_125C | sg13g2_nand2_2 | B | 1 | 12x11 | 3 | 966 | 702 | 67% |
| typ_0p90V_125C | sg13g2_o21ai_1 | A1 | 1 | 10x10 | 3 | 722 | 522 | 42% |
| typ_0p90V_125C | sg13g2_o21ai_1 | A2 | 1 | 11x10 | 3 | 798 | 578 | 42% |
| typ_0p90V_125C | sg13g2_o21ai_1 | B1 | 3 | 12x10 | 3 | 874 | 634 | 67% |

The device study at tt (`iptherm.cli device --process tt`), as `make all` runs it in CI, first from an empty cache and then again from the cache, as the signoff bench and its fault see it:

| run | wall s | CPU s |
|---|---|---|
| empty cache | 2.2 | 3.8 |
| cached | 0.6 | 0.8 |

`signoff run signoff/iptherm.toml` took 53.8 s of wall time. Its checks took (seconds, as report.json gives them):

| check | seconds |
|---|---|
| lock | 0.1 |
| logic | 8.0 |
| liberty | 0.4 |
| arcs | 11.8 |
| reference | 0.5 |
| spec | 13.9 |
| rebuilt | 0.0 |
| goals | 0.0 |
| faults | 39.2 |

The verdict line was: OPEN.
