# Derating against re-characterisation

We measure the two ways in which tools reach a corner that has no library of its own against our own full re-characterisation at that corner. Neither practice is bounded here, and the study gates nothing.

- k derating. Each `_k` library (typ_1p20V_25C_k, slow_1p08V_125C_k and fast_1p32V_m40C_k) is derated by OpenSTA's rule, d0 (1 + k_volt dV)(1 + k_temp dT), with the k factors of its widest rung, to every other locked corner of its process. It is compared with the committed library of that corner.
- Interpolation in supply. The tables of typ_1p20V_25C and typ_1p50V_25C are interpolated linearly in supply at 1.35 V (weight 0.5 on the upper supply) and compared with typ_1p35V_25C, which is characterised as a study corner and locked by no signoff row.

Each cell is compared at the kit's 7 by 7 index points of its own delay table (the kit's transitions and the cell's own loads), for every timing group and for cell_rise, cell_fall, rise_transition and fall_transition. These points are grid points of every library of ours. All 71344 points compared lie on the grid of every library involved, so no table was interpolated. The error of a point is |p - t| / |t| in %, with p the derated or interpolated value and t the re-characterised one. A point is within when |p - t| is at most 5% of t or 2 ps, whichever is larger.

Beside the tables, the direction of temperature is judged per arc of the crossover study, and the worst path of every design is timed by OpenSTA on the `_k` library under `set_pvt` and on the committed library.

## k derating

9 pairs were compared. The worst error is 1461% (fast_1p32V_m40C_k to fast_1p65V_m40C), and the least share within the bound of any cell and table is 0.0%.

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
| typ_1p20V_25C_k to typ_0p90V_m40C | 7448 | 67.7 | sg13g2_nand2_2 A cell_rise at 2.5074 ns, 0.001 pF | 0.0 (nand2_2 cell_fall) |
| typ_1p20V_25C_k to typ_0p90V_125C | 7448 | 34.9 | sg13g2_o21ai_1 A2 cell_fall at 2.5074 ns, 0.001 pF | 0.0 (mux2_1 cell_rise) |
| typ_1p20V_25C_k to typ_1p20V_m40C | 7448 | 19.3 | sg13g2_o21ai_1 B1 when A1&A2 cell_fall at 0.0186 ns, 0.3 pF | 9.5 (o21ai_1 cell_fall) |
| typ_1p20V_25C_k to typ_1p20V_125C | 7448 | 134 | sg13g2_nand2_2 A cell_rise at 2.5074 ns, 0.001 pF | 0.7 (o21ai_1 cell_fall) |
| slow_1p08V_125C_k to slow_1p35V_125C | 7448 | 55.9 | sg13g2_o21ai_1 B1 when A1&A2 cell_fall at 0.6408 ns, 0.0648 pF | 0.0 (inv_1 cell_rise) |
| slow_1p08V_125C_k to slow_1p08V_m40C | 7448 | 62.7 | sg13g2_nand2_2 B cell_rise at 0.0186 ns, 0.6 pF | 1.0 (nand2_2 cell_rise) |
| fast_1p32V_m40C_k to fast_1p65V_m40C | 5880 | 1461 | sg13g2_xnor2_1 B when !A cell_fall at 2.5074 ns, 0.001 pF | 0.0 (a22oi_1 cell_fall) |
| fast_1p32V_m40C_k to fast_1p32V_125C | 5880 | 118 | sg13g2_a22oi_1 A1 when A2&!B1&!B2 cell_rise at 2.5074 ns, 0.001 pF | 0.0 (inv_1 cell_rise) |

The median column is the largest of the cell's four table medians. The within column is the share of all the cell's points, over its four tables, that lie within the bound.

| pair | cell | cell_rise worst (%) | cell_fall worst (%) | rise_transition worst (%) | fall_transition worst (%) | median (%) | within (%) |
|---|---|---|---|---|---|---|---|
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_inv_1 | 33.2 | 45.9 | 20.2 | 25.2 | 42.5 | 19.4 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_nand2_2 | 70.2 | 40.4 | 21.2 | 29.5 | 68 | 22.4 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_o21ai_1 | 34.2 | 208 | 21 | 24.6 | 83.2 | 20.6 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_a22oi_1 | 48.3 | 53.4 | 21.4 | 27.2 | 49.2 | 18.5 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_xnor2_1 | 48.2 | 57.9 | 20.7 | 26.9 | 54.9 | 36.4 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_mux2_1 | 42.4 | 39.7 | 19.8 | 24.2 | 39.9 | 1.5 |
| typ_1p20V_25C_k to typ_1p50V_25C | sg13g2_buf_8 | 36.1 | 30.5 | 24.7 | 28.7 | 33.1 | 1.0 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_inv_1 | 65.6 | 54.5 | 32.1 | 42.2 | 37.8 | 17.9 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_nand2_2 | 67.7 | 55.4 | 32.7 | 45.9 | 45.2 | 7.4 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_o21ai_1 | 50.2 | 57.6 | 44 | 43.5 | 42.3 | 10.7 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_a22oi_1 | 59.4 | 51.5 | 38.9 | 46.6 | 45.3 | 11.2 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_xnor2_1 | 50.9 | 53.3 | 38 | 47.6 | 47.2 | 6.2 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_mux2_1 | 42.7 | 42.7 | 37.1 | 37.3 | 36.5 | 2.0 |
| typ_1p20V_25C_k to typ_0p90V_m40C | sg13g2_buf_8 | 42.8 | 46 | 35.2 | 38.5 | 37.9 | 2.0 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_inv_1 | 18.2 | 27.5 | 22.8 | 30.6 | 25.2 | 29.6 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_nand2_2 | 17.7 | 30.8 | 22.6 | 33.1 | 31.9 | 21.9 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_o21ai_1 | 22.5 | 34.9 | 26.3 | 33.1 | 31 | 20.8 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_a22oi_1 | 19.5 | 30 | 25.1 | 33.1 | 31.1 | 18.6 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_xnor2_1 | 25.8 | 28.7 | 28.9 | 34.3 | 33.9 | 9.6 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_mux2_1 | 24.5 | 24.6 | 28.5 | 27.9 | 27.2 | 2.4 |
| typ_1p20V_25C_k to typ_0p90V_125C | sg13g2_buf_8 | 18.3 | 24.8 | 26.2 | 26.9 | 26.4 | 7.7 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_inv_1 | 7.99 | 13.5 | 3.98 | 4.07 | 6.02 | 75.5 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_nand2_2 | 18 | 11 | 4.72 | 5.02 | 13 | 67.9 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_o21ai_1 | 7.5 | 19.3 | 7.09 | 5.44 | 14.7 | 68.5 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_a22oi_1 | 10.2 | 12 | 4.41 | 5.24 | 7.1 | 66.8 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_xnor2_1 | 9.69 | 12.6 | 4.44 | 5.14 | 7.37 | 67.5 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_mux2_1 | 10.1 | 7.89 | 5.62 | 5.01 | 5.57 | 82.5 |
| typ_1p20V_25C_k to typ_1p20V_m40C | sg13g2_buf_8 | 9.68 | 5.64 | 5.47 | 3.71 | 5.17 | 85.7 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_inv_1 | 24.3 | 18.9 | 4.26 | 6.22 | 11.5 | 55.6 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_nand2_2 | 134 | 15.1 | 4.88 | 8.22 | 17.2 | 57.1 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_o21ai_1 | 19 | 33.9 | 6.05 | 8.64 | 25.5 | 66.2 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_a22oi_1 | 23 | 19.4 | 6.36 | 8.27 | 14.3 | 58.6 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_xnor2_1 | 14.5 | 19.9 | 5.42 | 8.44 | 15 | 59.4 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_mux2_1 | 12.1 | 11.5 | 9.21 | 10.2 | 7.6 | 45.5 |
| typ_1p20V_25C_k to typ_1p20V_125C | sg13g2_buf_8 | 9.89 | 13.3 | 7.48 | 7.71 | 6.23 | 49.5 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_inv_1 | 40.4 | 45.5 | 21.7 | 25.1 | 41 | 24.0 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_nand2_2 | 54.7 | 41.5 | 23.5 | 30.3 | 50.8 | 28.3 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_o21ai_1 | 31.3 | 55.9 | 25.2 | 27.2 | 51 | 19.5 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_a22oi_1 | 46.6 | 46.8 | 24 | 29.3 | 41.1 | 18.0 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_xnor2_1 | 39.3 | 50.7 | 22.2 | 30.2 | 45.8 | 39.2 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_mux2_1 | 39.7 | 37.5 | 24.2 | 26.5 | 36.9 | 0.3 |
| slow_1p08V_125C_k to slow_1p35V_125C | sg13g2_buf_8 | 36.1 | 32.6 | 27.3 | 28 | 30.9 | 1.0 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_inv_1 | 46.6 | 37.1 | 16.8 | 15.7 | 38.1 | 38.8 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_nand2_2 | 62.7 | 36.4 | 15.5 | 20.4 | 53.3 | 27.0 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_o21ai_1 | 34.9 | 39.3 | 16.3 | 21.2 | 26.9 | 28.2 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_a22oi_1 | 48.9 | 34.3 | 17.2 | 18.1 | 41 | 13.1 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_xnor2_1 | 36.1 | 35.4 | 14.7 | 10.6 | 27.1 | 25.5 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_mux2_1 | 24.2 | 25.9 | 15.2 | 18.5 | 16.6 | 53.7 |
| slow_1p08V_125C_k to slow_1p08V_m40C | sg13g2_buf_8 | 24.3 | 26.4 | 17.8 | 16 | 15.7 | 52.6 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_inv_1 | 40.4 | 44.8 | 23.4 | 24.9 | 41.7 | 21.9 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_a22oi_1 | 48.4 | 568 | 19.9 | 28.8 | 64.3 | 20.2 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_xnor2_1 | 43.3 | 1461 | 24.7 | 29.5 | 72.9 | 35.5 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_mux2_1 | 40.1 | 34.2 | 30.7 | 26.6 | 38 | 1.5 |
| fast_1p32V_m40C_k to fast_1p65V_m40C | sg13g2_buf_8 | 31.3 | 24.6 | 19.7 | 21.2 | 27.7 | 1.5 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_inv_1 | 66.3 | 47.4 | 12.4 | 14.7 | 47.5 | 33.2 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_a22oi_1 | 118 | 51 | 12.6 | 16.7 | 44.9 | 26.7 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_xnor2_1 | 16.6 | 52.2 | 14 | 17.8 | 47 | 31.8 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_mux2_1 | 24 | 21.9 | 20.8 | 19.4 | 18.3 | 4.0 |
| fast_1p32V_m40C_k to fast_1p32V_125C | sg13g2_buf_8 | 20.5 | 14 | 7.46 | 13.8 | 14.8 | 40.3 |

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
| sg13g2_inv_1 | A | none | 1.2 | fall | 5.7 | -24.8 | 1.0777 |
| sg13g2_inv_1 | A | none | 1.2 | mean | 5.22 | -17.2 | 1.0836 |
| sg13g2_inv_1 | A | none | 1.5 | rise | 8.93 | -5.04 | 1.0903 |
| sg13g2_inv_1 | A | none | 1.5 | fall | 9.52 | -10.4 | 1.0777 |
| sg13g2_inv_1 | A | none | 1.5 | mean | 9.22 | -7.74 | 1.0836 |
| sg13g2_nand2_2 | A | B1 | 1.2 | rise | 4.79 | -48.2 | 1.0890 |
| sg13g2_nand2_2 | A | B1 | 1.2 | fall | 13.6 | -24.8 | 1.0693 |
| sg13g2_nand2_2 | A | B1 | 1.2 | mean | 9.2 | -36.5 | 1.0748 |
| sg13g2_nand2_2 | A | B1 | 1.5 | rise | 8.92 | -11.2 | 1.0890 |
| sg13g2_nand2_2 | A | B1 | 1.5 | fall | 20.6 | -11 | 1.0693 |
| sg13g2_nand2_2 | A | B1 | 1.5 | mean | 14.8 | -11.1 | 1.0748 |
| sg13g2_nand2_2 | B | A1 | 1.2 | rise | 5.1 | -49.3 | 1.0847 |
| sg13g2_nand2_2 | B | A1 | 1.2 | fall | 12.8 | -25.2 | 1.0764 |
| sg13g2_nand2_2 | B | A1 | 1.2 | mean | 8.93 | -37.2 | 1.0788 |
| sg13g2_nand2_2 | B | A1 | 1.5 | rise | 9.23 | -11.5 | 1.0847 |
| sg13g2_nand2_2 | B | A1 | 1.5 | fall | 20.1 | -11.2 | 1.0764 |
| sg13g2_nand2_2 | B | A1 | 1.5 | mean | 14.7 | -11.3 | 1.0788 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.2 | rise | 25.1 | -4.26 | 1.0158 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.2 | fall | 27.4 | -82.3 | 0.9638 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.2 | mean | 26.2 | -43.3 | 0.9912 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.5 | rise | 32.5 | -2.61 | 1.0158 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.5 | fall | 29.1 | -9.77 | 0.9638 |
| sg13g2_o21ai_1 | A1 | A20_B11 | 1.5 | mean | 30.8 | -6.19 | 0.9912 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.2 | rise | 25.3 | -4.14 | 1.0141 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.2 | fall | 25.7 | -79.3 | 0.9685 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.2 | mean | 25.5 | -41.7 | 0.9933 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.5 | rise | 32.4 | -2.53 | 1.0141 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.5 | fall | 27.6 | -9.41 | 0.9685 |
| sg13g2_o21ai_1 | A2 | A10_B11 | 1.5 | mean | 30 | -5.97 | 0.9933 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.2 | rise | 12.9 | -2.22 | 0.9929 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.2 | fall | 27.8 | -80 | 0.9597 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.2 | mean | 20.3 | -41.1 | 0.9708 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.5 | rise | 15.9 | -1.36 | 0.9929 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.5 | fall | 29.2 | -9.5 | 0.9597 |
| sg13g2_o21ai_1 | B1 | A11_A20 | 1.5 | mean | 22.6 | -5.43 | 0.9708 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.2 | rise | 10.9 | -41 | 1.0998 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.2 | fall | 17.9 | -43.9 | 1.0495 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.2 | mean | 14.4 | -42.4 | 1.0730 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.5 | rise | 21.3 | -18.9 | 1.0998 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.5 | fall | 24.9 | -15.3 | 1.0495 |
| sg13g2_a22oi_1 | A1 | A21_B10_B21 | 1.5 | mean | 23.1 | -17.1 | 1.0730 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.2 | rise | 11.5 | -42.1 | 1.0969 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.2 | fall | 17.2 | -44.8 | 1.0556 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.2 | mean | 14.4 | -43.5 | 1.0750 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.5 | rise | 22 | -19.5 | 1.0969 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.5 | fall | 24.6 | -15.6 | 1.0556 |
| sg13g2_a22oi_1 | A2 | A11_B10_B21 | 1.5 | mean | 23.3 | -17.6 | 1.0750 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.2 | rise | 11.9 | -39.9 | 1.0913 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.2 | fall | 14.8 | -42.2 | 1.0657 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.2 | mean | 13.4 | -41 | 1.0783 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.5 | rise | 21.9 | -18.4 | 1.0913 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.5 | fall | 22.3 | -14.7 | 1.0657 |
| sg13g2_a22oi_1 | B1 | A11_A20_B21 | 1.5 | mean | 22.1 | -16.6 | 1.0783 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.2 | rise | 11.4 | -38.7 | 1.0939 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.2 | fall | 15.6 | -41.3 | 1.0590 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.2 | mean | 13.5 | -40 | 1.0759 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.5 | rise | 21.2 | -17.9 | 1.0939 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.5 | fall | 22.6 | -14.4 | 1.0590 |
| sg13g2_a22oi_1 | B2 | A11_A20_B11 | 1.5 | mean | 21.9 | -16.2 | 1.0759 |
| sg13g2_xnor2_1 | A | B0 | 1.2 | rise | 10 | -33.1 | 1.1032 |
| sg13g2_xnor2_1 | A | B0 | 1.2 | fall | 14 | -47 | 1.0729 |
| sg13g2_xnor2_1 | A | B0 | 1.2 | mean | 12 | -40 | 1.0875 |
| sg13g2_xnor2_1 | A | B0 | 1.5 | rise | 20.3 | -15.4 | 1.1032 |
| sg13g2_xnor2_1 | A | B0 | 1.5 | fall | 21.6 | -14.4 | 1.0729 |
| sg13g2_xnor2_1 | A | B0 | 1.5 | mean | 21 | -14.9 | 1.0875 |
| sg13g2_xnor2_1 | B | A0 | 1.2 | rise | 11.2 | -32.2 | 1.0945 |
| sg13g2_xnor2_1 | B | A0 | 1.2 | fall | 13.2 | -45.6 | 1.0761 |
| sg13g2_xnor2_1 | B | A0 | 1.2 | mean | 12.2 | -38.9 | 1.0851 |
| sg13g2_xnor2_1 | B | A0 | 1.5 | rise | 20.8 | -15 | 1.0945 |
| sg13g2_xnor2_1 | B | A0 | 1.5 | fall | 20.7 | -14 | 1.0761 |
| sg13g2_xnor2_1 | B | A0 | 1.5 | mean | 20.8 | -14.5 | 1.0851 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.2 | rise | 11.2 | -25.9 | 1.0628 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.2 | fall | 9.1 | -14.8 | 1.1048 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.2 | mean | 10.1 | -20.4 | 1.0854 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.5 | rise | 17.5 | -10.7 | 1.0628 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.5 | fall | 18.6 | -7.28 | 1.1048 |
| sg13g2_mux2_1 | A0 | A10_S0 | 1.5 | mean | 18.1 | -9 | 1.0854 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.2 | rise | 11.2 | -25.9 | 1.0622 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.2 | fall | 9.09 | -14.8 | 1.1048 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.2 | mean | 10.1 | -20.3 | 1.0852 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.5 | rise | 17.5 | -10.7 | 1.0622 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.5 | fall | 18.6 | -7.28 | 1.1048 |
| sg13g2_mux2_1 | A1 | A00_S1 | 1.5 | mean | 18 | -9 | 1.0852 |
| sg13g2_mux2_1 | S | A01_A10 | 1.2 | rise | 11.7 | -30.4 | 1.0775 |
| sg13g2_mux2_1 | S | A01_A10 | 1.2 | fall | 11.4 | -16.9 | 1.0899 |
| sg13g2_mux2_1 | S | A01_A10 | 1.2 | mean | 11.6 | -23.7 | 1.0844 |
| sg13g2_mux2_1 | S | A01_A10 | 1.5 | rise | 20.7 | -12.6 | 1.0775 |
| sg13g2_mux2_1 | S | A01_A10 | 1.5 | fall | 21.8 | -8.32 | 1.0899 |
| sg13g2_mux2_1 | S | A01_A10 | 1.5 | mean | 21.3 | -10.5 | 1.0844 |
| sg13g2_buf_8 | A | none | 1.2 | rise | 6.58 | -20.2 | 1.0895 |
| sg13g2_buf_8 | A | none | 1.2 | fall | 7.5 | -8.08 | 1.0868 |
| sg13g2_buf_8 | A | none | 1.2 | mean | 7.04 | -14.1 | 1.0882 |
| sg13g2_buf_8 | A | none | 1.5 | rise | 13 | -9.33 | 1.0895 |
| sg13g2_buf_8 | A | none | 1.5 | fall | 14.2 | -4.12 | 1.0868 |
| sg13g2_buf_8 | A | none | 1.5 | mean | 13.6 | -6.72 | 1.0882 |

![Direction of temperature, derated against re-characterised](derating/directions.png)

## Paths

Each design of designs/ (adder, comparator and select) is mapped by Yosys on the `_k` library of the target's process, and OpenSTA reports its worst max path twice: on the `_k` library under `set_pvt` at the target's supply and temperature, and on the committed library of the target. The error is (derated - committed) / committed.

The worst error is -43.82% (comparator at typ_1p50V_25C). The two sessions end the worst path at different pins in 6 of 23 pairs. These pairs are not compared, because the k library of their process left out cells and Yosys cannot map the design onto the rest: adder at fast_1p65V_m40C (iptherm_sg13g2_fast_1p32V_m40C_k.lib holds no sg13g2_nand2_2, sg13g2_o21ai_1, and Yosys cannot map the design onto the cells it holds: adder.yosys.log: ERROR: ABC failed with status 6; adder.yosys.log: yosys exited with status 1); comparator at fast_1p65V_m40C (iptherm_sg13g2_fast_1p32V_m40C_k.lib holds no sg13g2_nand2_2, sg13g2_o21ai_1, and Yosys cannot map the design onto the cells it holds: comparator.yosys.log: ERROR: ABC failed with status 6; comparator.yosys.log: yosys exited with status 1); adder at fast_1p32V_125C (iptherm_sg13g2_fast_1p32V_m40C_k.lib holds no sg13g2_nand2_2, sg13g2_o21ai_1, and Yosys cannot map the design onto the cells it holds: adder.yosys.log: ERROR: ABC failed with status 6; adder.yosys.log: yosys exited with status 1); comparator at fast_1p32V_125C (iptherm_sg13g2_fast_1p32V_m40C_k.lib holds no sg13g2_nand2_2, sg13g2_o21ai_1, and Yosys cannot map the design onto the cells it holds: comparator.yosys.log: ERROR: ABC failed with status 6; comparator.yosys.log: yosys exited with status 1).

| target | design | derated (ps) | committed (ps) | error (%) | note |
|---|---|---|---|---|---|
| typ_1p50V_25C | adder | 570.1 | 883.7 | -35.49 | ends differ: derated a[0] to sum[7], committed a[0] to carry_out |
| typ_1p50V_25C | comparator | 186.6 | 332.1 | -43.82 | ends differ: derated b[2] to greater, committed b[3] to greater |
| typ_1p50V_25C | select | 132.3 | 196.9 | -32.79 |  |
| slow_1p35V_125C | adder | 860.9 | 1294.6 | -33.50 | ends differ: derated a[0] to sum[7], committed a[0] to carry_out |
| slow_1p35V_125C | comparator | 273.8 | 483.2 | -43.33 | ends differ: derated b[2] to greater, committed b[3] to greater |
| slow_1p35V_125C | select | 189.6 | 284.6 | -33.38 |  |
| fast_1p65V_m40C | select | 106.7 | 139.9 | -23.71 |  |
| typ_0p90V_m40C | adder | 2334.8 | 2690.9 | -13.23 |  |
| typ_0p90V_m40C | comparator | 847.7 | 950.1 | -10.77 | ends differ: derated b[3] to greater, committed b[2] to greater |
| typ_0p90V_m40C | select | 456.9 | 568.7 | -19.66 |  |
| typ_0p90V_125C | adder | 2067.3 | 2388.8 | -13.46 |  |
| typ_0p90V_125C | comparator | 745.0 | 837.0 | -10.99 | ends differ: derated b[3] to greater, committed b[2] to greater |
| typ_0p90V_125C | select | 424.3 | 491.7 | -13.71 |  |
| typ_1p20V_m40C | adder | 1334.8 | 1265.2 | +5.50 |  |
| typ_1p20V_m40C | comparator | 501.5 | 468.0 | +7.17 |  |
| typ_1p20V_m40C | select | 292.5 | 281.8 | +3.80 |  |
| typ_1p20V_125C | adder | 1244.2 | 1346.4 | -7.60 |  |
| typ_1p20V_125C | comparator | 439.7 | 489.3 | -10.12 |  |
| typ_1p20V_125C | select | 271.1 | 286.5 | -5.36 |  |
| slow_1p08V_m40C | adder | 2332.6 | 1976.1 | +18.04 |  |
| slow_1p08V_m40C | comparator | 944.9 | 729.3 | +29.56 |  |
| slow_1p08V_m40C | select | 503.7 | 431.5 | +16.74 |  |
| fast_1p32V_125C | select | 180.3 | 206.3 | -12.63 |  |

## Run

This note and its plots were generated by iptherm.derreport from the run make derating-report at commit ba8b9e0 on 2026-12-23. The study was made by the run iptherm derating at commit ba8b9e0 on 2026-12-23. It read 14 libraries, whose sha256 digests stand in derating/figures.json beside the figures. The study runs in the release run and not in CI.

`python -m iptherm.derreport --bench` prints the figures of that file as name = value for `signoff run`. It first recomputes the digest of every library listed there, and fails when one is missing or differs, because the figures would then belong to other libraries.
