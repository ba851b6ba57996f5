# Characterisation benchmark

Run: `python bench/run.py 2` on commit d5db4d3, 8 cores with 2 workers, 2026-12-22, from an empty cache.

| corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 119.9 | 237.3 | 98% | 275 | 6250 | 854 | 0.278 |
| typ_0p90V_125C | 140.7 | 277.5 | 98% | 276 | 6190 | 846 | 0.328 |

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

`signoff run signoff/iptherm.toml` took 24.7 s of wall time. Its checks took (seconds, as report.json gives them):

| check | seconds |
|---|---|
| lock | 0.0 |
| logic | 1.1 |
| liberty | 0.4 |
| arcs | 2.7 |
| reference | 0.9 |
| spec | 8.1 |
| rebuilt | 0.0 |
| goals | 0.0 |
| faults | 15.7 |

The verdict line was: OPEN.
