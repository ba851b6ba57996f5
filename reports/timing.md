# Timing through the tools

This report comes from make timing-report at commit 8373c74 on 2026-12-24. Yosys mapped each design of `designs/` with every library written, OpenSTA timed the netlists at the library's own corner and wrote their SDF with six digits, and a second session read that SDF back. The read-back column is the largest change of any input to output pair, rise and fall, longest and shortest, and the hand check is the worst stage or path delay recomputed from the Liberty tables at the slews and loads that the report prints.

19 of 19 libraries map and time with no warning, and the SDF of 19 reads back within 1 ps.

## Worst path per library

| corner | library | longest path | delay (ps) | read-back (ps) | hand check (%) | flow |
|---|---|---|---|---|---|---|
| fast_1p32V_125C | committed | adder: a[0] to carry_out | 976.7 | 0.003 | 0.0030 | pass |
| fast_1p32V_m40C | committed | adder: a[0] to carry_out | 882.8 | 0.002 | 0.0025 | pass |
| fast_1p32V_m40C_k | committed | adder: a[0] to sum[7] | 670.4 | 0.004 | 0.0039 | pass |
| fast_1p65V_m40C | committed | adder: a[0] to carry_out | 624.4 | 0.002 | 0.0029 | pass |
| slow_1p08V_125C | committed | adder: a[0] to carry_out | 1992.5 | 0.003 | 0.0038 | pass |
| slow_1p08V_125C_k | committed | adder: a[0] to carry_out | 1992.5 | 0.003 | 0.0038 | pass |
| slow_1p08V_m40C | committed | adder: a[0] to carry_out | 1976.1 | 0.002 | 0.0026 | pass |
| slow_1p35V_125C | committed | adder: a[0] to carry_out | 1294.6 | 0.003 | 0.0031 | pass |
| typ_0p90V_125C | committed | adder: a[0] to carry_out | 2388.8 | 0.002 | 0.0037 | pass |
| typ_0p90V_m40C | committed | adder: a[0] to carry_out | 2690.9 | 0.002 | 0.0030 | pass |
| typ_1p20V_125C | committed | adder: a[0] to carry_out | 1346.4 | 0.002 | 0.0034 | pass |
| typ_1p20V_25C | committed | adder: a[0] to carry_out | 1300.5 | 0.002 | 0.0027 | pass |
| typ_1p20V_25C_k | committed | adder: a[0] to carry_out | 1300.5 | 0.002 | 0.0027 | pass |
| typ_1p20V_m40C | committed | adder: a[0] to carry_out | 1265.2 | 0.002 | 0.0024 | pass |
| typ_1p50V_25C | committed | adder: a[0] to carry_out | 883.7 | 0.002 | 0.0036 | pass |
| slow_1p08V_m40C | fresh | adder: a[0] to carry_out | 1976.1 | 0.002 | 0.0026 | pass |
| typ_0p90V_125C | fresh | adder: a[0] to carry_out | 2388.8 | 0.002 | 0.0037 | pass |
| typ_1p20V_25C | fresh | adder: a[0] to carry_out | 1300.5 | 0.002 | 0.0027 | pass |
| typ_1p20V_25C_k | fresh | adder: a[0] to carry_out | 1300.5 | 0.002 | 0.0027 | pass |

## Beside the kit

At the corners that the kit ships, the same netlists were timed with the kit's own library.

| corner | library | design | ours (ps) | kit (ps) | ours against kit (%) |
|---|---|---|---|---|---|
| fast_1p32V_m40C | committed | adder | 882.8 | 849.4 | +3.9 |
| fast_1p32V_m40C | committed | comparator | 325.7 | 302.2 | +7.8 |
| fast_1p32V_m40C | committed | select | 196.6 | 206.3 | -4.7 |
| fast_1p65V_m40C | committed | adder | 624.4 | 606.4 | +3.0 |
| fast_1p65V_m40C | committed | comparator | 234.5 | 216.7 | +8.2 |
| fast_1p65V_m40C | committed | select | 139.9 | 146.2 | -4.3 |
| slow_1p08V_125C | committed | adder | 1992.5 | 1918.7 | +3.8 |
| slow_1p08V_125C | committed | comparator | 726.1 | 683.1 | +6.3 |
| slow_1p08V_125C | committed | select | 425.3 | 453.7 | -6.3 |
| slow_1p35V_125C | committed | adder | 1294.6 | 1239.4 | +4.5 |
| slow_1p35V_125C | committed | comparator | 483.2 | 448.8 | +7.7 |
| slow_1p35V_125C | committed | select | 284.6 | 300.3 | -5.2 |
| typ_1p20V_25C | committed | adder | 1300.5 | 1255.6 | +3.6 |
| typ_1p20V_25C | committed | comparator | 477.6 | 447.1 | +6.8 |
| typ_1p20V_25C | committed | select | 284.1 | 301.8 | -5.8 |
| typ_1p50V_25C | committed | adder | 883.7 | 846.3 | +4.4 |
| typ_1p50V_25C | committed | comparator | 332.1 | 305.4 | +8.8 |
| typ_1p50V_25C | committed | select | 196.9 | 205.1 | -4.0 |
| typ_1p20V_25C | fresh | adder | 1300.5 | 1255.6 | +3.6 |
| typ_1p20V_25C | fresh | comparator | 477.6 | 447.1 | +6.8 |
| typ_1p20V_25C | fresh | select | 284.1 | 301.8 | -5.8 |

## All corners in one session

Every one of the 12 libraries holds every cell, so no cell was excluded from the `define_corners` session.

| corner | adder (ps) | comparator (ps) | select (ps) |
|---|---|---|---|
| typ_1p20V_25C | 1300.5 | 477.6 | 284.1 |
| typ_1p50V_25C | 883.7 | 332.1 | 196.9 |
| slow_1p08V_125C | 1992.5 | 726.1 | 425.3 |
| slow_1p35V_125C | 1294.6 | 483.2 | 284.6 |
| fast_1p32V_m40C | 882.8 | 325.7 | 196.6 |
| fast_1p65V_m40C | 624.4 | 234.5 | 139.9 |
| typ_0p90V_m40C | 2690.9 | 950.1 | 568.7 |
| typ_0p90V_125C | 2388.8 | 837.0 | 491.7 |
| typ_1p20V_m40C | 1265.2 | 468.0 | 281.8 |
| typ_1p20V_125C | 1346.4 | 489.3 | 286.5 |
| slow_1p08V_m40C | 1976.1 | 729.3 | 431.5 |
| fast_1p32V_125C | 976.7 | 352.5 | 206.3 |

## Paths replayed in ngspice

The replay comes from iptherm replay --new-corners at commit 8373c74 on 2026-12-24. The longest and the shortest path of each design were rebuilt from the kit's transistor netlists, with every side input tied to a level that sensitises its cell and a ramp at the input transition on the start input. OpenSTA timed the same path again with those side inputs held by `set_case_analysis`, so both take the timing group of the same state. The other fanout pins of every net on the path are capacitances at the library's value for the net's edge, as OpenSTA sums them, and that replay is held to 10%. The real fanout columns put the cells themselves there instead, in the states that the design gives them, and gate nothing. A pin held in a blocking state takes less charge than the library's switching value.

The worst error over the 54 paths is 7.23%, and with the real fanout 9.67%.

No single input vector holds every side input of the adder max, comparator max path at its level, so the cells that it leaves take their own slowest or fastest state, tied at their pins.

| design | corner | library | path | OpenSTA (ps) | ngspice (ps) | error (%) | real fanout (ps) | error (%) |
|---|---|---|---|---|---|---|---|---|
| adder | slow_1p08V_m40C | fresh | max: a[0] fall to carry_out rise | 1975.6 | 1842.4 | +7.23 | 1801.4 | +9.67 |
| adder | slow_1p08V_m40C | fresh | min: carry_in rise to sum[0] fall | 140.1 | 140.2 | -0.05 | 140.2 | -0.05 |
| comparator | slow_1p08V_m40C | fresh | max: b[2] rise to greater rise | 729.3 | 715.2 | +1.97 | 703.5 | +3.67 |
| comparator | slow_1p08V_m40C | fresh | min: a[0] rise to picked[0] rise | 175.7 | 175.9 | -0.14 | 175.9 | -0.14 |
| select | slow_1p08V_m40C | fresh | max: choose rise to chosen[0] fall | 431.5 | 443.2 | -2.63 | 431.4 | +0.02 |
| select | slow_1p08V_m40C | fresh | min: first[0] rise to chosen[0] rise | 175.7 | 175.9 | -0.14 | 175.9 | -0.14 |
| adder | typ_0p90V_125C | fresh | max: a[0] fall to carry_out rise | 2388.0 | 2243.8 | +6.43 | 2193.9 | +8.85 |
| adder | typ_0p90V_125C | fresh | min: carry_in rise to sum[0] fall | 160.4 | 160.5 | -0.07 | 160.5 | -0.07 |
| comparator | typ_0p90V_125C | fresh | max: b[2] rise to greater rise | 837.0 | 823.4 | +1.65 | 810.7 | +3.24 |
| comparator | typ_0p90V_125C | fresh | min: a[0] rise to picked[0] rise | 198.9 | 199.3 | -0.20 | 199.3 | -0.20 |
| select | typ_0p90V_125C | fresh | max: choose rise to chosen[0] fall | 491.7 | 501.9 | -2.03 | 487.8 | +0.79 |
| select | typ_0p90V_125C | fresh | min: first[0] rise to chosen[0] rise | 198.9 | 199.3 | -0.20 | 199.3 | -0.20 |
| adder | typ_1p20V_25C | fresh | max: a[0] fall to carry_out rise | 1299.9 | 1218.7 | +6.66 | 1193.2 | +8.94 |
| adder | typ_1p20V_25C | fresh | min: carry_in rise to sum[0] fall | 94.8 | 94.9 | -0.15 | 94.9 | -0.15 |
| comparator | typ_1p20V_25C | fresh | max: b[3] rise to greater rise | 477.6 | 465.4 | +2.60 | 455.3 | +4.89 |
| comparator | typ_1p20V_25C | fresh | min: a[0] rise to picked[0] rise | 118.2 | 118.4 | -0.20 | 118.4 | -0.20 |
| select | typ_1p20V_25C | fresh | max: choose rise to chosen[0] fall | 284.1 | 289.3 | -1.78 | 281.5 | +0.93 |
| select | typ_1p20V_25C | fresh | min: first[0] rise to chosen[0] rise | 118.2 | 118.4 | -0.20 | 118.4 | -0.20 |
| adder | typ_0p90V_m40C | committed | max: a[0] fall to carry_out rise | 2690.4 | 2537.7 | +6.01 | 2480.4 | +8.46 |
| adder | typ_0p90V_m40C | committed | min: carry_in rise to sum[0] fall | 186.2 | 186.4 | -0.10 | 186.4 | -0.10 |
| comparator | typ_0p90V_m40C | committed | max: b[2] rise to greater rise | 950.1 | 943.6 | +0.69 | 927.5 | +2.43 |
| comparator | typ_0p90V_m40C | committed | min: a[0] rise to picked[0] rise | 235.1 | 235.5 | -0.19 | 235.5 | -0.19 |
| select | typ_0p90V_m40C | committed | max: choose rise to chosen[0] fall | 568.7 | 586.4 | -3.03 | 571.2 | -0.45 |
| select | typ_0p90V_m40C | committed | min: first[0] rise to chosen[0] rise | 235.1 | 235.5 | -0.19 | 235.5 | -0.19 |
| adder | typ_0p90V_125C | committed | max: a[0] fall to carry_out rise | 2388.0 | 2243.8 | +6.43 | 2193.9 | +8.85 |
| adder | typ_0p90V_125C | committed | min: carry_in rise to sum[0] fall | 160.4 | 160.5 | -0.07 | 160.5 | -0.07 |
| comparator | typ_0p90V_125C | committed | max: b[2] rise to greater rise | 837.0 | 823.4 | +1.65 | 810.7 | +3.24 |
| comparator | typ_0p90V_125C | committed | min: a[0] rise to picked[0] rise | 198.9 | 199.3 | -0.20 | 199.3 | -0.20 |
| select | typ_0p90V_125C | committed | max: choose rise to chosen[0] fall | 491.7 | 501.9 | -2.03 | 487.8 | +0.79 |
| select | typ_0p90V_125C | committed | min: first[0] rise to chosen[0] rise | 198.9 | 199.3 | -0.20 | 199.3 | -0.20 |
| adder | typ_1p20V_m40C | committed | max: a[0] fall to carry_out rise | 1264.7 | 1185.1 | +6.72 | 1160.1 | +9.02 |
| adder | typ_1p20V_m40C | committed | min: carry_in rise to sum[0] fall | 97.3 | 97.4 | -0.12 | 97.4 | -0.12 |
| comparator | typ_1p20V_m40C | committed | max: b[3] rise to greater rise | 468.0 | 456.9 | +2.43 | 446.8 | +4.75 |
| comparator | typ_1p20V_m40C | committed | min: a[0] rise to picked[0] rise | 119.2 | 119.4 | -0.24 | 119.4 | -0.24 |
| select | typ_1p20V_m40C | committed | max: choose rise to chosen[0] fall | 281.8 | 287.4 | -1.95 | 279.9 | +0.69 |
| select | typ_1p20V_m40C | committed | min: first[0] rise to chosen[0] rise | 119.2 | 119.4 | -0.24 | 119.4 | -0.24 |
| adder | typ_1p20V_125C | committed | max: a[0] fall to carry_out rise | 1345.5 | 1262.1 | +6.60 | 1236.8 | +8.79 |
| adder | typ_1p20V_125C | committed | min: carry_in rise to sum[0] fall | 94.8 | 94.9 | -0.10 | 94.9 | -0.10 |
| comparator | typ_1p20V_125C | committed | max: b[3] rise to greater rise | 489.3 | 475.9 | +2.82 | 465.8 | +5.03 |
| comparator | typ_1p20V_125C | committed | min: a[0] rise to picked[0] rise | 118.6 | 118.9 | -0.28 | 118.9 | -0.28 |
| select | typ_1p20V_125C | committed | max: choose rise to chosen[0] fall | 286.5 | 291.1 | -1.57 | 283.2 | +1.15 |
| select | typ_1p20V_125C | committed | min: first[0] rise to chosen[0] rise | 118.6 | 118.9 | -0.28 | 118.9 | -0.28 |
| adder | slow_1p08V_m40C | committed | max: a[0] fall to carry_out rise | 1975.6 | 1842.4 | +7.23 | 1801.4 | +9.67 |
| adder | slow_1p08V_m40C | committed | min: carry_in rise to sum[0] fall | 140.1 | 140.2 | -0.05 | 140.2 | -0.05 |
| comparator | slow_1p08V_m40C | committed | max: b[2] rise to greater rise | 729.3 | 715.2 | +1.97 | 703.5 | +3.67 |
| comparator | slow_1p08V_m40C | committed | min: a[0] rise to picked[0] rise | 175.7 | 175.9 | -0.14 | 175.9 | -0.14 |
| select | slow_1p08V_m40C | committed | max: choose rise to chosen[0] fall | 431.5 | 443.2 | -2.63 | 431.4 | +0.02 |
| select | slow_1p08V_m40C | committed | min: first[0] rise to chosen[0] rise | 175.7 | 175.9 | -0.14 | 175.9 | -0.14 |
| adder | fast_1p32V_125C | committed | max: a[0] fall to carry_out rise | 975.6 | 916.6 | +6.43 | 899.9 | +8.40 |
| adder | fast_1p32V_125C | committed | min: carry_in rise to sum[0] fall | 70.3 | 70.5 | -0.28 | 70.5 | -0.28 |
| comparator | fast_1p32V_125C | committed | max: b[3] rise to greater rise | 352.5 | 341.9 | +3.11 | 334.6 | +5.35 |
| comparator | fast_1p32V_125C | committed | min: a[0] rise to picked[0] rise | 90.5 | 90.7 | -0.32 | 90.7 | -0.32 |
| select | fast_1p32V_125C | committed | max: choose rise to chosen[0] fall | 206.3 | 208.1 | -0.87 | 202.8 | +1.75 |
| select | fast_1p32V_125C | committed | min: first[0] rise to chosen[0] rise | 90.5 | 90.7 | -0.32 | 90.7 | -0.32 |

## Known lines

These lines from the tools pass the flow's log check:

- `ABC: Warning: The network is combinational (run "fraig" or "fraig_sweep").`: abc's script looks for latches to sweep, and every design here is combinational.
