# k factors of the SG13G2 cells

OpenSTA derates every timing table of a cell by (1 + k_volt dV)(1 + k_temp dT) when the cell names a `scaling_factors` group and the operating conditions differ from the library's nominal supply and temperature (`set_operating_conditions`, `set_pvt`). We fit k_volt (per V) and k_temp (per C) for every cell and each of cell_rise, rise_transition, cell_fall and fall_transition, and write them into a separate library per process nominal (typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C), named iptherm_sg13g2_CORNER_k. Power, capacitance and leakage carry no k factors.

Every side state of every cell is run at the nominal and at the offsets of two ladders, temperature 1.25, 2.5, 5, 10, 20 and 40 C and supply 0.3125, 0.625, 1.25, 2.5, 5 and 10% either side of nominal. At the nominals on the edge of the models' -40 to 125 C the temperature ladder runs towards the inside only. At each rung the k of a cell and table minimises the worst error over the kit's odd index points (1, 3, 5 and 7 of both axes), every timing group of the cell and the offsets of the rung. It is then judged at the kit's even index points, which the fit never saw. An error is |d0 (1 + k d) - d| over 5% of d or 2 ps, whichever is larger, so 1.00 is the bound.

A derated value also carries the nominal table's own error between its grid points. The runs at nominal therefore take the gate's points as well, and give each table's worst error there against the nominal library. A cell's sum at a pair of rungs is the largest, over its four tables, of that error plus the temperature error plus the supply error at the even index points. A cell whose sum exceeds 1 at the smallest pair leaves the `_k` library first, so that one cell cannot shrink the range of the others to nothing. The range is then the widest temperature rung, and at it the widest supply rung, at which every remaining cell sums to at most 1.

The gate sets every cell of a `_k` library, derated as OpenSTA derates it, against fresh direct ngspice runs at the diagonal corners of the range (two corners where the temperature ladder is one-sided). It compares them at the kit's even index points and at the centres of the library's own grid cells in the first and the last interval of each axis and in the interval above each even index point, in every combination, within 5% or 2 ps. A cell that misses leaves that library and stands in signoff/pending with its measured error. A library that has lost cells must still map the designs of the timing flow in Yosys, or it is not written and stands in signoff/pending itself.

## typ_1p20V_25C

The range is 2.5 C and 0.3125%. It spans 1.19625 to 1.20375 V and 22.5 to 27.5 C, and the `_k` library holds operating_conditions at typ_1p19625V_22p5C, typ_1p19625V_27p5C, typ_1p20375V_22p5C and typ_1p20375V_27p5C beside the nominal one. sg13g2_nand2_2 sets the temperature rung, because at 5 C with 0.3125% its sum is 1.07 of the bound. sg13g2_nand2_2 sets the supply rung, because at 0.625% with 2.5 C its sum is 1.08 of the bound.

Every cell holds at the smallest pair and passes the gate, so the `_k` library holds all of them.

### Factors

The k factors at the chosen rungs, k_volt per V and k_temp per C.

| cell | k_volt_cell_rise (1/V) | k_volt_rise_transition (1/V) | k_volt_cell_fall (1/V) | k_volt_fall_transition (1/V) | k_temp_cell_rise (1/C) | k_temp_rise_transition (1/C) | k_temp_cell_fall (1/C) | k_temp_fall_transition (1/C) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | -1.571 | -0.9099 | -1.934 | -0.9805 | -0.0003687 | 0.0003925 | -0.001085 | 0.0005973 |
| sg13g2_nand2_2 | -2.558 | -0.8946 | -1.841 | -1.07 | -0.0018 | 0.0004583 | -0.0006859 | 0.0007379 |
| sg13g2_o21ai_1 | -1.296 | -0.9014 | -2.936 | -0.8517 | -7.385e-05 | 0.0007834 | -0.002132 | 0.001108 |
| sg13g2_a22oi_1 | -1.791 | -0.7481 | -2.182 | -1.053 | -0.0007893 | 0.0007321 | -0.001137 | 0.0008639 |
| sg13g2_xnor2_1 | -1.779 | -0.9135 | -2.32 | -0.9423 | -0.0006556 | 0.000655 | -0.001216 | 0.0007836 |
| sg13g2_mux2_1 | -1.952 | -1.117 | -1.701 | -1.273 | -0.0007214 | 0.0003844 | -0.0003799 | 0.000305 |
| sg13g2_buf_8 | -1.793 | -1.13 | -1.624 | -1.244 | -0.000639 | 0.0003952 | -0.0002697 | 0.0004667 |

### Error at every rung

Each entry is a cell's worst error at the even index points over its four tables, as a share of the bound, with the temperature rungs first and then the supply rungs. The column after them is the worst error of the nominal tables at the gate's points, against the runs at nominal. The rungs of the range are marked, and the last column is the cell's sum there.

| cell | 1.25 C | 2.5 C (range) | 5 C | 10 C | 20 C | 40 C | 0.3125% (range) | 0.625% | 1.25% | 2.5% | 5% | 10% | between grid points | sum at range |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.04 | 0.08 | 0.17 | 0.34 | 0.70 | 1.45 | 0.07 | 0.14 | 0.28 | 0.58 | 1.24 | 2.79 | 0.67 | 0.77 |
| sg13g2_nand2_2 | 0.06 | 0.12 | 0.24 | 0.49 | 1.06 | 2.48 | 0.12 | 0.24 | 0.49 | 1.00 | 2.07 | 4.40 | 0.74 | 0.95 |
| sg13g2_o21ai_1 | 0.08 | 0.15 | 0.31 | 0.62 | 1.25 | 2.52 | 0.14 | 0.29 | 0.58 | 1.20 | 2.55 | 5.81 | 0.74 | 0.81 |
| sg13g2_a22oi_1 | 0.04 | 0.09 | 0.17 | 0.35 | 0.71 | 1.44 | 0.08 | 0.15 | 0.31 | 0.63 | 1.31 | 2.83 | 0.76 | 0.83 |
| sg13g2_xnor2_1 | 0.04 | 0.09 | 0.18 | 0.36 | 0.72 | 1.47 | 0.07 | 0.14 | 0.28 | 0.59 | 1.27 | 2.90 | 0.45 | 0.61 |
| sg13g2_mux2_1 | 0.03 | 0.06 | 0.12 | 0.25 | 0.51 | 1.07 | 0.04 | 0.08 | 0.18 | 0.39 | 0.88 | 2.17 | 0.49 | 0.54 |
| sg13g2_buf_8 | 0.03 | 0.06 | 0.11 | 0.23 | 0.48 | 1.01 | 0.03 | 0.08 | 0.15 | 0.33 | 0.74 | 1.85 | 0.39 | 0.48 |

![Worst error against rung, typ_1p20V_25C](kfactors/typ_1p20V_25C.png)

### Gate

The gate compared 17504 derated values of lib/iptherm_sg13g2_typ_1p20V_25C_k.lib with direct runs at the 4 corners of the range. Its worst item is sg13g2_nand2_2 A (the group without a when) cell_rise at 1.20375 V, 27.5 C, 0.0381 ns and 0.0038625 pF. There the derated value is 28.89 ps against 30.5 ps direct, 0.81 of the bound.

## slow_1p08V_125C

The range is 2.5 C and 0.625%. It spans 1.07325 to 1.08675 V and 122.5 to 125 C, and the `_k` library holds operating_conditions at slow_1p07325V_122p5C and slow_1p08675V_122p5C beside the nominal one. sg13g2_nand2_2 sets the temperature rung, because at 5 C with 0.3125% its sum is 1.06 of the bound. sg13g2_nand2_2 sets the supply rung, because at 1.25% with 2.5 C its sum is 1.17 of the bound. The temperature ladder was run below 125 C only, because the models hold from -40 to 125 C.

Every cell holds at the smallest pair and passes the gate, so the `_k` library holds all of them.

### Factors

The k factors at the chosen rungs, k_volt per V and k_temp per C.

| cell | k_volt_cell_rise (1/V) | k_volt_rise_transition (1/V) | k_volt_cell_fall (1/V) | k_volt_fall_transition (1/V) | k_temp_cell_rise (1/C) | k_temp_rise_transition (1/C) | k_temp_cell_fall (1/C) | k_temp_fall_transition (1/C) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | -1.996 | -1.124 | -2.152 | -1.196 | -0.002485 | 0.0001107 | -0.0008667 | 0.0005543 |
| sg13g2_nand2_2 | -2.41 | -1.048 | -2.117 | -1.274 | -0.003476 | 0.0003039 | -0.0009479 | 0.0008678 |
| sg13g2_o21ai_1 | -1.629 | -0.8463 | -2.47 | -1.123 | -0.001543 | 0.0006249 | -0.001258 | 0.001191 |
| sg13g2_a22oi_1 | -2.196 | -0.9452 | -2.255 | -1.299 | -0.002671 | 0.0007841 | -0.0009206 | 0.0009104 |
| sg13g2_xnor2_1 | -2.012 | -1.089 | -2.4 | -1.233 | -0.001853 | 0.0005447 | -0.001133 | 0.0009555 |
| sg13g2_mux2_1 | -2.142 | -1.408 | -2.015 | -1.559 | -0.001157 | 0.0005866 | -0.001184 | 0.000298 |
| sg13g2_buf_8 | -1.965 | -1.368 | -1.868 | -1.41 | -0.001063 | 0.0003144 | -0.001203 | 0.0001675 |

### Error at every rung

Each entry is a cell's worst error at the even index points over its four tables, as a share of the bound, with the temperature rungs first and then the supply rungs. The column after them is the worst error of the nominal tables at the gate's points, against the runs at nominal. The rungs of the range are marked, and the last column is the cell's sum there.

| cell | 1.25 C | 2.5 C (range) | 5 C | 10 C | 20 C | 40 C | 0.3125% | 0.625% (range) | 1.25% | 2.5% | 5% | 10% | between grid points | sum at range |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.05 | 0.11 | 0.22 | 0.43 | 0.86 | 1.71 | 0.06 | 0.13 | 0.26 | 0.53 | 1.15 | 2.66 | 0.81 | 0.92 |
| sg13g2_nand2_2 | 0.08 | 0.16 | 0.31 | 0.62 | 1.21 | 2.30 | 0.09 | 0.17 | 0.35 | 0.73 | 1.54 | 3.37 | 0.86 | 0.99 |
| sg13g2_o21ai_1 | 0.05 | 0.11 | 0.22 | 0.43 | 0.88 | 1.81 | 0.08 | 0.17 | 0.35 | 0.71 | 1.50 | 3.27 | 0.49 | 0.77 |
| sg13g2_a22oi_1 | 0.06 | 0.11 | 0.23 | 0.45 | 0.92 | 1.88 | 0.06 | 0.13 | 0.27 | 0.58 | 1.28 | 2.97 | 0.49 | 0.73 |
| sg13g2_xnor2_1 | 0.04 | 0.09 | 0.17 | 0.35 | 0.72 | 1.52 | 0.07 | 0.13 | 0.27 | 0.55 | 1.13 | 2.58 | 0.29 | 0.48 |
| sg13g2_mux2_1 | 0.04 | 0.08 | 0.16 | 0.31 | 0.63 | 1.27 | 0.03 | 0.06 | 0.13 | 0.29 | 0.68 | 1.71 | 0.42 | 0.52 |
| sg13g2_buf_8 | 0.04 | 0.08 | 0.17 | 0.33 | 0.66 | 1.31 | 0.04 | 0.07 | 0.15 | 0.31 | 0.69 | 1.65 | 0.18 | 0.29 |

![Worst error against rung, slow_1p08V_125C](kfactors/slow_1p08V_125C.png)

### Gate

The gate compared 8688 derated values of lib/iptherm_sg13g2_slow_1p08V_125C_k.lib with direct runs at the 2 corners of the range. Its worst item is sg13g2_nand2_2 A (the group without a when) rise_transition at 1.08675 V, 122.5 C, 0.0381 ns and 0.0038625 pF. There the derated value is 25.7 ps against 23.96 ps direct, 0.87 of the bound.

## fast_1p32V_m40C

The range is 1.25 C and 0.3125%. It spans 1.315875 to 1.324125 V and -40 to -38.75 C, and the `_k` library holds operating_conditions at fast_1p315875V_m38p75C and fast_1p324125V_m38p75C beside the nominal one. sg13g2_nand2_2 sets the temperature rung, because at 2.5 C with 0.3125% its sum is 1.04 of the bound. sg13g2_nand2_2 sets the supply rung, because at 0.625% with 1.25 C its sum is 1.31 of the bound. The temperature ladder was run above -40 C only, because the models hold from -40 to 125 C.

These cells are left out, so the `_k` library keeps 6 of the 7 cells:

- sg13g2_o21ai_1, whose sum at the smallest pair is 1.25 (signoff/pending iptherm-k:liberty:sg13g2_o21ai_1/fast_1p32V_m40C/present)

### Factors

The k factors at the chosen rungs, k_volt per V and k_temp per C.

| cell | k_volt_cell_rise (1/V) | k_volt_rise_transition (1/V) | k_volt_cell_fall (1/V) | k_volt_fall_transition (1/V) | k_temp_cell_rise (1/C) | k_temp_rise_transition (1/C) | k_temp_cell_fall (1/C) | k_temp_fall_transition (1/C) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | -1.156 | -0.6462 | -1.72 | -0.6342 | 0.002933 | 0.0006932 | -0.002246 | 0.0006142 |
| sg13g2_nand2_2 | -4.799 | -0.6168 | -1.434 | -0.699 | 0.002143 | 0.0007501 | -0.001499 | 0.0006326 |
| sg13g2_a22oi_1 | -1.356 | -0.6194 | -2.26 | -0.742 | 0.001033 | 0.0008239 | -0.002528 | 0.0007292 |
| sg13g2_xnor2_1 | -1.167 | -0.7261 | -2.46 | -0.7322 | -9.061e-05 | 0.0008386 | -0.002593 | 0.000694 |
| sg13g2_mux2_1 | -1.682 | -1.151 | -1.254 | -1.073 | -0.0008615 | 6.218e-05 | -0.0004377 | 0.0003476 |
| sg13g2_buf_8 | -1.453 | -0.9064 | -1.239 | -0.9564 | -0.0007017 | 0.0007573 | 0.0002606 | 0.0006209 |

### Error at every rung

Each entry is a cell's worst error at the even index points over its four tables, as a share of the bound, with the temperature rungs first and then the supply rungs. The column after them is the worst error of the nominal tables at the gate's points, against the runs at nominal. The rungs of the range are marked, and the last column is the cell's sum there.

| cell | 1.25 C (range) | 2.5 C | 5 C | 10 C | 20 C | 40 C | 0.3125% (range) | 0.625% | 1.25% | 2.5% | 5% | 10% | between grid points | sum at range |
|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.07 | 0.15 | 0.29 | 0.55 | 1.03 | 1.99 | 0.07 | 0.14 | 0.29 | 0.59 | 1.21 | 2.53 | 0.68 | 0.78 |
| sg13g2_nand2_2 | 0.06 | 0.11 | 0.21 | 0.37 | 0.67 | 1.28 | 0.33 | 0.65 | 1.32 | 2.72 | 5.78 | 13.17 | 0.60 | 0.99 |
| sg13g2_o21ai_1 | 0.25 | 0.50 | 1.00 | 1.96 | 3.82 | 7.18 | 0.44 | 0.87 | 1.73 | 3.46 | 6.86 | 13.53 | 0.66 | 1.25 |
| sg13g2_a22oi_1 | 0.07 | 0.14 | 0.28 | 0.57 | 1.14 | 2.29 | 0.11 | 0.22 | 0.44 | 0.90 | 1.89 | 4.33 | 0.68 | 0.74 |
| sg13g2_xnor2_1 | 0.07 | 0.15 | 0.29 | 0.59 | 1.22 | 2.47 | 0.11 | 0.21 | 0.43 | 0.89 | 1.90 | 4.39 | 0.70 | 0.75 |
| sg13g2_mux2_1 | 0.04 | 0.08 | 0.17 | 0.33 | 0.64 | 1.22 | 0.05 | 0.09 | 0.20 | 0.41 | 0.89 | 2.04 | 0.38 | 0.45 |
| sg13g2_buf_8 | 0.04 | 0.07 | 0.15 | 0.29 | 0.56 | 1.06 | 0.03 | 0.06 | 0.11 | 0.24 | 0.55 | 1.37 | 0.39 | 0.46 |

![Worst error against rung, fast_1p32V_m40C](kfactors/fast_1p32V_m40C.png)

### Gate

The gate compared 7504 derated values of lib/iptherm_sg13g2_fast_1p32V_m40C_k.lib with direct runs at the 2 corners of the range. Its worst item is sg13g2_nand2_2 A (the group without a when) cell_rise at 1.324125 V, -38.75 C, 0.4851 ns and 0.00243125 pF. There the derated value is 40.6 ps against 42.22 ps direct, 0.77 of the bound.

## Run

This note and its plots were generated by iptherm.kreport from the run make kfactor-report at commit 00f2ffb on 2026-12-24. The records were made by these runs:

- typ_1p20V_25C: iptherm kfactor --corner typ_1p20V_25C --lib lib --build build/release --workers 8 --command make kfactors --commit 7ea808e at commit 7ea808e on 2026-12-24
- slow_1p08V_125C: iptherm kfactor --corner slow_1p08V_125C --lib lib --build build/release --workers 8 --command make kfactors --commit 7ea808e at commit 7ea808e with uncommitted changes on 2026-12-24
- fast_1p32V_m40C: iptherm kfactor --corner fast_1p32V_m40C --lib lib --build build/release --workers 8 --command make kfactors --commit 7ea808e at commit 7ea808e with uncommitted changes on 2026-12-24
