# Characterisation benchmark

Run: `python bench/run.py 2` on commit 65b6e8a with uncommitted changes, 8 cores with 2 workers, 2026-12-22, from an empty cache.

| corner | wall s | CPU s | ngspice share | decks | transients | table points | CPU s per table point |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | 106.5 | 209.9 | 98% | 275 | 6250 | 854 | 0.246 |
| typ_0p90V_125C | 105.9 | 209.6 | 98% | 276 | 6190 | 846 | 0.248 |

A table point is one slew and load of one side state, both edges. CPU seconds are those of the command and every process under it. The ngspice share is the CPU time of the ngspice runs over that total.

| corner | cell | pin | side states | grid | rounds | transients per state | probes per state |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1058 | 960 |
| typ_1p20V_25C | sg13g2_nand2_2 | B | 1 | 12x10 | 3 | 874 | 776 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A1 | 1 | 12x10 | 3 | 874 | 776 |
| typ_1p20V_25C | sg13g2_o21ai_1 | A2 | 1 | 11x10 | 3 | 798 | 700 |
| typ_1p20V_25C | sg13g2_o21ai_1 | B1 | 3 | 12x10 | 3 | 874 | 776 |
| typ_0p90V_125C | sg13g2_nand2_2 | A | 1 | 12x12 | 3 | 1058 | 960 |
| typ_0p90V_125C | sg13g2_nand2_2 | B | 1 | 12x11 | 3 | 966 | 868 |
| typ_0p90V_125C | sg13g2_o21ai_1 | A1 | 1 | 10x10 | 3 | 722 | 624 |
| typ_0p90V_125C | sg13g2_o21ai_1 | A2 | 1 | 11x10 | 3 | 798 | 700 |
| typ_0p90V_125C | sg13g2_o21ai_1 | B1 | 3 | 12x10 | 3 | 874 | 776 |

`signoff run signoff/iptherm.toml` took 16.7 s of wall time. Its checks took (seconds, as report.json gives them):

| check | seconds |
|---|---|
| lock | 0.0 |
| logic | 0.9 |
| liberty | 0.3 |
| arcs | 2.1 |
| reference | 0.8 |
| spec | 5.5 |
| rebuilt | 0.0 |
| goals | 0.0 |
| faults | 10.3 |

The verdict line was: OPEN.
