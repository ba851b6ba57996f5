# Derating against re-characterisation

We measure the two ways in which tools reach a corner that has no library of its own against our own full re-characterisation at that corner. Neither practice is bounded here, and the study gates nothing.

- k derating. Each `_k` library (typ_1p20V_25C_k, slow_1p08V_125C_k and fast_1p32V_m40C_k) is derated by OpenSTA's rule, d0 (1 + k_volt dV)(1 + k_temp dT), with the k factors of its widest rung, to every other locked corner of its process. It is compared with the committed library of that corner.
- Interpolation in supply. The tables of typ_1p20V_25C and typ_1p50V_25C are interpolated linearly in supply at 1.35 V (weight 0.5 on the upper supply) and compared with typ_1p35V_25C, which is characterised as a study corner and locked by no signoff row.

Each cell is compared at the kit's 7 by 7 index points of its own delay table (the kit's transitions and the cell's own loads), for every timing group and for cell_rise, cell_fall, rise_transition and fall_transition. These points are grid points of every library of ours. All 72128 points compared lie on the grid of every library involved, so no table was interpolated. The error of a point is |p - t| / |t| in %, with p the derated or interpolated value and t the re-characterised one. A point is within when |p - t| is at most 5% of t or 2 ps, whichever is larger.

Beside the tables, the direction of temperature is judged per arc of the crossover study, and the worst path of every design is timed by OpenSTA on the `_k` library under `set_pvt` and on the committed library.

## k derating

9 pairs were compared. The worst error is 2758% (fast_1p32V_m40C_k to fast_1p65V_m40C), and the least share within the bound of any cell and table is 0.0%.

| pair | dV (V) | dT (C) |
|---|---|---|
| typ_1p20V_25C_k to typ_1p50V_25C | +0.3 | 0 |
| typ_1p20V_25C_k to typ_0p90V_m40C | -0.3 | -65 |
| typ_1p20V_25C_k to typ_0p90V_125C | -0.3 | +100 |
| typ_1p20V_25C_k to typ_1p20V_m40C | 0 | -65 |
| typ_1p20V_25C_k to typ_1p20V_125C | 0 | +100 |
| slow_1p08V_125C_k to slow_1p35V_125C | +0.27 | 0 |
| slow_1p08V_125C_k to slow_1p08V_m40C | 0 | -165 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | +0.33 | 0 |
| fast_1p32V_m40C_k to fast_1p32V_125C | 0 | +165 |

| pair | points | worst (%) | worst at | least within (%) |
|---|---|---|---|---|
| typ_1p20V_25C_k to typ_1p50V_25C | 7448 | 208 | sg13g2_o21ai_1 A2 cell_fall at 2.5074 ns, 0.001 pF | 0.0 (inv_1 cell_rise) |
| typ_1p20V_25C_k to typ_0p90V_m40C | 7448 | 67.8 | sg13g2_nand2_2 A cell_rise at 2.5074 ns, 0.001 pF | 0.0 (nand2_2 cell_fall) |
| typ_1p20V_25C_k to typ_0p90V_125C | 7448 | 34.9 | sg13g2_o21ai_1 A2 cell_fall at 2.5074 ns, 0.001 pF | 0.0 (mux2_1 cell_rise) |
| typ_1p20V_25C_k to typ_1p20V_m40C | 7448 | 19.2 | sg13g2_o21ai_1 B1 when A1&A2 cell_fall at 0.0186 ns, 0.3 pF | 9.5 (o21ai_1 cell_fall) |
| typ_1p20V_25C_k to typ_1p20V_125C | 7448 | 135 | sg13g2_nand2_2 A cell_rise at 2.5074 ns, 0.001 pF | 0.7 (o21ai_1 cell_fall) |
| slow_1p08V_125C_k to slow_1p35V_125C | 7448 | 55.9 | sg13g2_o21ai_1 B1 when A1&A2 cell_fall at 0.6408 ns, 0.0648 pF | 0.0 (inv_1 cell_rise) |
| slow_1p08V_125C_k to slow_1p08V_m40C | 7448 | 64.1 | sg13g2_nand2_2 B cell_rise at 0.0186 ns, 0.6 pF | 1.0 (nand2_2 cell_rise) |
| fast_1p32V_m40C_k to fast_1p65V_m40C | 6272 | 2758 | sg13g2_nand2_2 A cell_rise at 1.263 ns, 0.001 pF | 0.0 (nand2_2 cell_rise) |
| fast_1p32V_m40C_k to fast_1p32V_125C | 6272 | 2001 | sg13g2_nand2_2 A cell_rise at 1.263 ns, 0.001 pF | 0.0 (inv_1 cell_rise) |

The median column is the largest of the cell's four table medians. The within column is the share of all the cell's points, over its four tables, that lie within the bound.

| pair | cell | cell_rise worst (%) | cell_fall worst (%) | rise_transition worst (%) | fall_transition worst (%) | median (%) | within (%) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_inv_1 | 32.3 | 46 | 19.8 | 24.9 | 42.6 | 19.4 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_nand2_2 | 70.2 | 40.1 | 20.9 | 29 | 68 | 23.2 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_o21ai_1 | 34.3 | 208 | 20.7 | 24.4 | 83.1 | 20.3 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_a22oi_1 | 48.2 | 53.9 | 21.1 | 26.9 | 49.7 | 19.1 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_xnor2_1 | 48.1 | 58.2 | 20.5 | 26.6 | 55.2 | 27.9 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_mux2_1 | 42.3 | 40 | 19.4 | 23.9 | 39.8 | 1.5 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_buf_8 | 36 | 30.1 | 24 | 27.9 | 33.1 | 1.0 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_inv_1 | 65.8 | 54.5 | 32.3 | 42.4 | 37.9 | 18.4 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_nand2_2 | 67.8 | 55.5 | 32.8 | 46.1 | 45.4 | 6.9 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_o21ai_1 | 50.2 | 57.6 | 43.6 | 43.6 | 42.4 | 10.9 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_a22oi_1 | 59.4 | 51.4 | 39.1 | 46.7 | 45.4 | 11.1 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_xnor2_1 | 50.9 | 53.3 | 38.1 | 47.7 | 47.3 | 6.1 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_mux2_1 | 42.7 | 42.7 | 37.2 | 37.4 | 36.6 | 2.0 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_buf_8 | 42.8 | 46.1 | 35.5 | 38.7 | 38.1 | 2.0 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_inv_1 | 18.6 | 27.4 | 23 | 30.8 | 25.4 | 30.1 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_nand2_2 | 17.3 | 30.8 | 22.8 | 33.3 | 32.1 | 22.7 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_o21ai_1 | 22.5 | 34.9 | 26 | 33.3 | 31.1 | 21.0 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_a22oi_1 | 19.6 | 29.9 | 25.3 | 33.2 | 31.3 | 18.7 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_xnor2_1 | 25.8 | 28.6 | 29 | 34.4 | 34 | 9.7 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_mux2_1 | 24.5 | 24.5 | 28.6 | 28.1 | 27.4 | 2.7 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_buf_8 | 18.3 | 24.9 | 26.7 | 27.4 | 26.9 | 7.7 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_inv_1 | 7.99 | 13.6 | 3.99 | 4.08 | 6.06 | 75.5 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_nand2_2 | 17.8 | 11 | 4.74 | 5.02 | 12.8 | 68.1 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_o21ai_1 | 7.51 | 19.2 | 7.1 | 5.43 | 14.7 | 68.5 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_a22oi_1 | 10.2 | 12 | 4.45 | 5.24 | 7.13 | 66.5 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_xnor2_1 | 9.69 | 12.5 | 4.46 | 5.16 | 7.38 | 67.5 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_mux2_1 | 10.1 | 7.9 | 5.59 | 5.04 | 5.58 | 82.5 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_buf_8 | 9.67 | 5.64 | 5.56 | 3.56 | 5.16 | 85.7 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_inv_1 | 24.3 | 18.8 | 4.26 | 6.21 | 11.5 | 55.1 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_nand2_2 | 135 | 15.1 | 4.91 | 8.23 | 16.9 | 57.9 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_o21ai_1 | 19 | 33.9 | 6.06 | 8.64 | 25.5 | 66.0 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_a22oi_1 | 23 | 19.5 | 6.31 | 8.27 | 14.3 | 58.6 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_xnor2_1 | 14.5 | 19.9 | 5.46 | 8.41 | 15 | 59.4 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_mux2_1 | 12.1 | 11.5 | 9.17 | 10.2 | 7.64 | 45.6 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_buf_8 | 9.88 | 13.3 | 7.59 | 7.92 | 6.22 | 49.5 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_inv_1 | 40.1 | 45.5 | 21.5 | 24.9 | 41 | 24.5 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_nand2_2 | 54.5 | 41.5 | 23.3 | 30 | 50.6 | 28.8 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_o21ai_1 | 31.1 | 55.9 | 25.2 | 27 | 51.1 | 19.4 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_a22oi_1 | 46.1 | 46.8 | 23.8 | 29 | 41.1 | 18.4 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_xnor2_1 | 39.1 | 50.6 | 22 | 30 | 45.8 | 39.4 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_mux2_1 | 39.7 | 37.5 | 23.8 | 26.3 | 36.9 | 0.3 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_buf_8 | 36 | 32.3 | 27.1 | 27.4 | 30.8 | 1.0 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_inv_1 | 47 | 37.5 | 16.8 | 15.8 | 38.5 | 39.8 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_nand2_2 | 64.1 | 36.5 | 15.5 | 20.7 | 54.6 | 27.3 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_o21ai_1 | 35.5 | 39.4 | 16.2 | 21.4 | 27.5 | 28.2 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_a22oi_1 | 48.5 | 34.5 | 17.4 | 18.4 | 40.7 | 13.3 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_xnor2_1 | 35.9 | 35.7 | 14.5 | 10.7 | 26.9 | 25.4 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_mux2_1 | 24.2 | 25.8 | 15.5 | 19.2 | 16.6 | 52.3 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_buf_8 | 24.6 | 26.5 | 17.5 | 16.2 | 15.8 | 52.6 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_inv_1 | 40 | 45.4 | 23.5 | 24.8 | 42.3 | 21.9 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_nand2_2 | 2758 | 37.1 | 24.7 | 26.5 | 178 | 16.6 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_a22oi_1 | 48.9 | 562 | 19.7 | 28.7 | 64.7 | 20.4 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_xnor2_1 | 43.5 | 1419 | 24.5 | 29.5 | 73.7 | 35.5 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_mux2_1 | 40.1 | 34.1 | 30.1 | 27.3 | 38 | 1.5 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_buf_8 | 31.2 | 24.6 | 19.7 | 21.3 | 27.6 | 1.5 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_inv_1 | 68.4 | 47.7 | 12.4 | 14.9 | 49.3 | 32.7 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_nand2_2 | 2001 | 36.9 | 16.1 | 14.7 | 36.6 | 29.1 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_a22oi_1 | 120 | 51.2 | 12.6 | 16.9 | 45.1 | 26.4 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_xnor2_1 | 17 | 52 | 14 | 18.1 | 46.9 | 31.8 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_mux2_1 | 24 | 21.9 | 20.3 | 19.4 | 18.3 | 4.1 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_buf_8 | 20.6 | 14.2 | 7.41 | 14.1 | 14.9 | 39.3 |

The plot gives each cell's worst error over its four tables against the target corner, one panel per process.

![k derating error against target corner](derating/errors.png)

## Interpolation in supply

The worst error is 17.5%, and the least share within the bound of any cell and table is 74.5%.

| pair | points | worst (%) | worst at | least within (%) |
|---|---|---|---|---|
| typ_1p20V_25C and typ_1p50V_25C to typ_1p35V_25C | 7448 | 17.5 | sg13g2_nand2_2 A cell_rise at 2.5074 ns, 0.001 pF | 74.5 (xnor2_1 cell_fall) |

| pair | cell | cell_rise worst (%) | cell_fall worst (%) | rise_transition worst (%) | fall_transition worst (%) | median (%) | within (%) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C and typ_1p50V_25C to typ_1p35V_25C | sg13g2_inv_1 | 9.46 | 7.53 | 3.78 | 4.53 | 3.37 | 93.9 |
| typ_1p20V_25C and typ_1p50V_25C to typ_1p35V_25C | sg13g2_nand2_2 | 17.5 | 7.95 | 3.76 | 6.77 | 4.82 | 91.1 |
| typ_1p20V_25C and typ_1p50V_25C to typ_1p35V_25C | sg13g2_o21ai_1 | 5.94 | 17.4 | 5.07 | 6.03 | 3.91 | 98.0 |
| typ_1p20V_25C and typ_1p50V_25C to typ_1p35V_25C | sg13g2_a22oi_1 | 9.48 | 7.65 | 3.97 | 5.32 | 4.56 | 93.4 |
| typ_1p20V_25C and typ_1p50V_25C to typ_1p35V_25C | sg13g2_xnor2_1 | 7.36 | 8.04 | 3.88 | 5.21 | 4.84 | 89.8 |
| typ_1p20V_25C and typ_1p50V_25C to typ_1p35V_25C | sg13g2_mux2_1 | 6.83 | 6.14 | 4.11 | 6.18 | 4.15 | 97.2 |
| typ_1p20V_25C and typ_1p50V_25C to typ_1p35V_25C | sg13g2_buf_8 | 5.65 | 6.36 | 3.66 | 4.31 | 4.14 | 94.9 |

## Direction of temperature

Each arc of the crossover study is taken at its reference point at 0.9, 1.2 and 1.5 V. The re-characterised slope f = d(125 C) - d(-40 C) comes from the crossover sweep at tt, and the derated one from the `_k` library of typ_1p20V_25C derated to the same supply at -40 and 125 C. Both are taken for the rise delay, the fall delay and their mean. Derating gets the direction right where the two signs are equal. Note that the rule moves a delay with temperature in the sign of k_temp at every supply where 1 + k_volt dV is positive, so one k_temp cannot follow an arc through its crossover.

The grid below shows every arc, supply and slope, and the table lists the wrong ones beside the arc's crossover supply from the crossover study.

| supply (V) | entries | wrong |
|---|---|---|
| 0.9 | 48 | 0 |
| 1.2 | 48 | 48 |
| 1.5 | 48 | 48 |
| all | 144 | 96 |

| cell | pin | reference state | supply (V) | slope | re-characterised f (ps) | derated f (ps) | crossover (V) |
|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | A | none | 1.2 | rise | 4.73 | -9.67 | 1.0903 |
| sg13g2_inv_1 | A | none | 1.2 | fall | 5.7 | -24.7 | 1.0777 |
| sg13g2_inv_1 | A | none | 1.2 | mean | 5.22 | -17.2 | 1.0836 |
| sg13g2_inv_1 | A | none | 1.5 | rise | 8.93 | -5.11 | 1.0903 |
| sg13g2_inv_1 | A | none | 1.5 | fall | 9.52 | -10.4 | 1.0777 |
| sg13g2_inv_1 | A | none | 1.5 | mean | 9.22 | -7.73 | 1.0836 |
| sg13g2_nand2_2 | A | B1 | 1.2 | rise | 4.79 | -47.4 | 1.0890 |
| sg13g2_nand2_2 | A | B1 | 1.2 | fall | 13.6 | -24.6 | 1.0693 |
| sg13g2_nand2_2 | A | B1 | 1.2 | mean | 9.2 | -36 | 1.0748 |
| sg13g2_nand2_2 | A | B1 | 1.5 | rise | 8.92 | -11 | 1.0890 |
| sg13g2_nand2_2 | A | B1 | 1.5 | fall | 20.6 | -11 | 1.0693 |
| sg13g2_nand2_2 | A | B1 | 1.5 | mean | 14.8 | -11 | 1.0748 |
| sg13g2_nand2_2 | B | A1 | 1.2 | rise | 5.1 | -48.4 | 1.0847 |
| sg13g2_nand2_2 | B | A1 | 1.2 | fall | 12.8 | -25 | 1.0764 |
| sg13g2_nand2_2 | B | A1 | 1.2 | mean | 8.93 | -36.7 | 1.0788 |
| sg13g2_nand2_2 | B | A1 | 1.5 | rise | 9.23 | -11.3 | 1.0847 |
| sg13g2_nand2_2 | B | A1 | 1.5 | fall | 20.1 | -11.2 | 1.0764 |
| sg13g2_nand2_2 | B | A1 | 1.5 | mean | 14.7 | -11.2 | 1.0788 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.2 | rise | 25.1 | -4.41 | 1.0158 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.2 | fall | 27.4 | -82.1 | 0.9638 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.2 | mean | 26.2 | -43.3 | 0.9912 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.5 | rise | 32.5 | -2.7 | 1.0158 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.5 | fall | 29.1 | -9.8 | 0.9638 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.5 | mean | 30.8 | -6.25 | 0.9912 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.2 | rise | 25.3 | -4.29 | 1.0141 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.2 | fall | 25.7 | -79.1 | 0.9685 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.2 | mean | 25.5 | -41.7 | 0.9933 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.5 | rise | 32.4 | -2.62 | 1.0141 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.5 | fall | 27.6 | -9.44 | 0.9685 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.5 | mean | 30 | -6.03 | 0.9933 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.2 | rise | 12.9 | -2.3 | 0.9929 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.2 | fall | 27.8 | -79.8 | 0.9597 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.2 | mean | 20.3 | -41.1 | 0.9708 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.5 | rise | 15.9 | -1.41 | 0.9929 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.5 | fall | 29.2 | -9.53 | 0.9597 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.5 | mean | 22.6 | -5.47 | 0.9708 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.2 | rise | 10.9 | -41.2 | 1.0998 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.2 | fall | 17.9 | -44 | 1.0495 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.2 | mean | 14.4 | -42.6 | 1.0730 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.5 | rise | 21.3 | -19.1 | 1.0998 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.5 | fall | 24.9 | -15.2 | 1.0495 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.5 | mean | 23.1 | -17.1 | 1.0730 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.2 | rise | 11.5 | -42.4 | 1.0969 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.2 | fall | 17.2 | -44.9 | 1.0556 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.2 | mean | 14.4 | -43.6 | 1.0750 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.5 | rise | 22 | -19.6 | 1.0969 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.5 | fall | 24.6 | -15.5 | 1.0556 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.5 | mean | 23.3 | -17.6 | 1.0750 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.2 | rise | 11.9 | -40.1 | 1.0913 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.2 | fall | 14.8 | -42.3 | 1.0657 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.2 | mean | 13.4 | -41.2 | 1.0783 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.5 | rise | 21.9 | -18.6 | 1.0913 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.5 | fall | 22.3 | -14.6 | 1.0657 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.5 | mean | 22.1 | -16.6 | 1.0783 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.2 | rise | 11.4 | -39 | 1.0939 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.2 | fall | 15.6 | -41.4 | 1.0590 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.2 | mean | 13.5 | -40.2 | 1.0759 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.5 | rise | 21.2 | -18 | 1.0939 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.5 | fall | 22.6 | -14.3 | 1.0590 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.5 | mean | 21.9 | -16.2 | 1.0759 |
| sg13g2_xnor2_1 | A | B0 | 1.2 | rise | 10 | -33 | 1.1032 |
| sg13g2_xnor2_1 | A | B0 | 1.2 | fall | 14 | -47.1 | 1.0729 |
| sg13g2_xnor2_1 | A | B0 | 1.2 | mean | 12 | -40 | 1.0875 |
| sg13g2_xnor2_1 | A | B0 | 1.5 | rise | 20.3 | -15.4 | 1.1032 |
| sg13g2_xnor2_1 | A | B0 | 1.5 | fall | 21.6 | -14.3 | 1.0729 |
| sg13g2_xnor2_1 | A | B0 | 1.5 | mean | 21 | -14.9 | 1.0875 |
| sg13g2_xnor2_1 | B | A0 | 1.2 | rise | 11.2 | -32.2 | 1.0945 |
| sg13g2_xnor2_1 | B | A0 | 1.2 | fall | 13.2 | -45.7 | 1.0761 |
| sg13g2_xnor2_1 | B | A0 | 1.2 | mean | 12.2 | -38.9 | 1.0851 |
| sg13g2_xnor2_1 | B | A0 | 1.5 | rise | 20.8 | -15 | 1.0945 |
| sg13g2_xnor2_1 | B | A0 | 1.5 | fall | 20.7 | -13.9 | 1.0761 |
| sg13g2_xnor2_1 | B | A0 | 1.5 | mean | 20.8 | -14.5 | 1.0851 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.2 | rise | 11.2 | -25.9 | 1.0628 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.2 | fall | 9.1 | -14.7 | 1.1048 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.2 | mean | 10.1 | -20.3 | 1.0854 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.5 | rise | 17.5 | -10.7 | 1.0628 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.5 | fall | 18.6 | -7.22 | 1.1048 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.5 | mean | 18.1 | -8.98 | 1.0854 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.2 | rise | 11.2 | -25.9 | 1.0622 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.2 | fall | 9.09 | -14.7 | 1.1048 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.2 | mean | 10.1 | -20.3 | 1.0852 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.5 | rise | 17.5 | -10.7 | 1.0622 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.5 | fall | 18.6 | -7.22 | 1.1048 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.5 | mean | 18 | -8.98 | 1.0852 |
| sg13g2_mux2_1 | S | A01_A10 | 1.2 | rise | 11.7 | -30.4 | 1.0775 |
| sg13g2_mux2_1 | S | A01_A10 | 1.2 | fall | 11.4 | -16.8 | 1.0899 |
| sg13g2_mux2_1 | S | A01_A10 | 1.2 | mean | 11.6 | -23.6 | 1.0844 |
| sg13g2_mux2_1 | S | A01_A10 | 1.5 | rise | 20.7 | -12.6 | 1.0775 |
| sg13g2_mux2_1 | S | A01_A10 | 1.5 | fall | 21.8 | -8.24 | 1.0899 |
| sg13g2_mux2_1 | S | A01_A10 | 1.5 | mean | 21.3 | -10.4 | 1.0844 |
| sg13g2_buf_8 | A | none | 1.2 | rise | 6.58 | -20.2 | 1.0895 |
| sg13g2_buf_8 | A | none | 1.2 | fall | 7.5 | -8.06 | 1.0868 |
| sg13g2_buf_8 | A | none | 1.2 | mean | 7.04 | -14.1 | 1.0882 |
| sg13g2_buf_8 | A | none | 1.5 | rise | 13 | -9.32 | 1.0895 |
| sg13g2_buf_8 | A | none | 1.5 | fall | 14.2 | -4.13 | 1.0868 |
| sg13g2_buf_8 | A | none | 1.5 | mean | 13.6 | -6.73 | 1.0882 |

![Direction of temperature, derated against re-characterised](derating/directions.png)

## Paths

Each design of designs/ (adder, comparator and select) is mapped by Yosys on the `_k` library of the target's process, and OpenSTA reports its worst max path twice: on the `_k` library under `set_pvt` at the target's supply and temperature, and on the committed library of the target. The error is (derated - committed) / committed.

The worst error is -73.02% (adder at fast_1p65V_m40C). The two sessions end the worst path at different pins in 8 of 27 pairs.

| target | design | derated (ps) | committed (ps) | error (%) | note |
|---|---|---|---|---|---|
| typ_1p50V_25C | adder | 570.2 | 883.7 | -35.47 | ends differ: derated a[0] to sum[7], committed a[0] to carry_out |
| typ_1p50V_25C | comparator | 187.4 | 332.1 | -43.59 | ends differ: derated b[2] to greater, committed b[3] to greater |
| typ_1p50V_25C | select | 132.1 | 196.9 | -32.92 |  |
| slow_1p35V_125C | adder | 863.0 | 1294.6 | -33.34 | ends differ: derated a[0] to sum[7], committed a[0] to carry_out |
| slow_1p35V_125C | comparator | 275.4 | 483.2 | -43.01 | ends differ: derated b[2] to greater, committed b[3] to greater |
| slow_1p35V_125C | select | 189.7 | 284.6 | -33.35 |  |
| fast_1p65V_m40C | adder | 127.6 | 472.9 | -73.02 | ends differ: derated a[1] to sum[2], committed a[0] to sum[7] |
| fast_1p65V_m40C | comparator | 161.2 | 216.3 | -25.49 | ends differ: derated a[0] to parity, committed b[2] to greater |
| fast_1p65V_m40C | select | 106.8 | 139.9 | -23.66 |  |
| typ_0p90V_m40C | adder | 2331.5 | 2690.9 | -13.36 |  |
| typ_0p90V_m40C | comparator | 846.3 | 950.1 | -10.92 | ends differ: derated b[3] to greater, committed b[2] to greater |
| typ_0p90V_m40C | select | 457.0 | 568.7 | -19.63 |  |
| typ_0p90V_125C | adder | 2066.0 | 2388.8 | -13.51 |  |
| typ_0p90V_125C | comparator | 743.6 | 837.0 | -11.16 | ends differ: derated b[3] to greater, committed b[2] to greater |
| typ_0p90V_125C | select | 424.4 | 491.7 | -13.69 |  |
| typ_1p20V_m40C | adder | 1334.7 | 1265.2 | +5.50 |  |
| typ_1p20V_m40C | comparator | 501.5 | 468.0 | +7.17 |  |
| typ_1p20V_m40C | select | 292.5 | 281.8 | +3.80 |  |
| typ_1p20V_125C | adder | 1244.2 | 1346.4 | -7.59 |  |
| typ_1p20V_125C | comparator | 439.8 | 489.3 | -10.11 |  |
| typ_1p20V_125C | select | 271.2 | 286.5 | -5.35 |  |
| slow_1p08V_m40C | adder | 2332.8 | 1976.1 | +18.05 |  |
| slow_1p08V_m40C | comparator | 942.6 | 729.3 | +29.26 |  |
| slow_1p08V_m40C | select | 502.8 | 431.5 | +16.53 |  |
| fast_1p32V_125C | adder | 702.9 | 736.9 | -4.61 |  |
| fast_1p32V_125C | comparator | 331.5 | 327.1 | +1.37 |  |
| fast_1p32V_125C | select | 180.2 | 206.3 | -12.67 |  |

## Run

This note and its plots were generated by iptherm.derreport from the run make derating-report at commit ff98965 on 2026-12-24. The study was made by the run iptherm derating at commit ff98965 with uncommitted changes on 2026-12-24. It read 14 libraries, whose sha256 digests stand in derating/figures.json beside the figures. The study runs in the release run and not in CI.

`python -m iptherm.derreport --bench` prints the figures of that file as name = value for `signoff run`. It first recomputes the digest of every library listed there, and fails when one is missing or differs, because the figures would then belong to other libraries.
