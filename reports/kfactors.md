# k factors of the SG13G2 cells

OpenSTA derates every timing table of a cell by (1 + k_volt dV)(1 + k_temp dT) when the cell names a `scaling_factors` group and the operating conditions differ from the library's nominal supply and temperature (`set_operating_conditions`, `set_pvt`). We fit k_volt (per V) and k_temp (per C) for every cell and each of cell_rise, rise_transition, cell_fall and fall_transition, and write them into a separate library per process nominal (typ_1p20V_25C, slow_1p08V_125C and fast_1p32V_m40C), named iptherm_sg13g2_CORNER_k. Power, capacitance and leakage carry no k factors.

Every side state of every cell is run at the nominal and at the offsets of two ladders, temperature 5, 10, 20 and 40 C and supply 1.25, 2.5, 5 and 10% either side of nominal. At the nominals on the edge of the models' -40 to 125 C the temperature ladder runs towards the inside only. At each rung the k of a cell and table minimises the worst error over the kit's odd index points (1, 3, 5 and 7 of both axes), every timing group of the cell and the offsets of the rung. It is then judged at the kit's even index points, which the fit never saw. An error is |d0 (1 + k d) - d| over 5% of d or 2 ps, whichever is larger, so 1.00 is the bound.

A cell's sum at a pair of rungs is the largest, over its four tables, of the temperature error plus the supply error at the even index points. Both are summed because a derated value carries both. A cell whose sum exceeds 1 at the smallest pair leaves the `_k` library first, so that one cell cannot shrink the range of the others to nothing. The range is then the widest temperature rung, and at it the widest supply rung, at which every remaining cell sums to at most 1.

The gate sets every cell of a `_k` library, derated as OpenSTA derates it, against fresh direct ngspice runs at the diagonal corners of the range (two corners where the temperature ladder is one-sided). It compares them at the kit's even index points and at the centres between them, within 5% or 2 ps. A cell that misses leaves that library and stands in signoff/pending with its measured error.

## typ_1p20V_25C

The range is 5 C and 1.25%. It spans 1.185 to 1.215 V and 20 to 30 C, and the `_k` library holds operating_conditions at typ_1p185V_20C, typ_1p185V_30C, typ_1p215V_20C and typ_1p215V_30C beside the nominal one. sg13g2_o21ai_1 sets the temperature rung, because at 10 C with 1.25% its sum is 1.20 of the bound. sg13g2_o21ai_1 sets the supply rung, because at 2.5% with 5 C its sum is 1.51 of the bound.

Every cell holds at the smallest pair and passes the gate, so the `_k` library holds all of them.

### Factors

The k factors at the chosen rungs, k_volt per V and k_temp per C.

| cell | k_volt_cell_rise (1/V) | k_volt_rise_transition (1/V) | k_volt_cell_fall (1/V) | k_volt_fall_transition (1/V) | k_temp_cell_rise (1/C) | k_temp_rise_transition (1/C) | k_temp_cell_fall (1/C) | k_temp_fall_transition (1/C) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | -1.595 | -0.9195 | -1.931 | -0.9914 | -0.0003685 | 0.000393 | -0.001091 | 0.0005954 |
| sg13g2_nand2_2 | -2.558 | -0.9039 | -1.848 | -1.084 | -0.001833 | 0.0004613 | -0.0006908 | 0.000738 |
| sg13g2_o21ai_1 | -1.293 | -0.9107 | -2.938 | -0.8599 | -7.133e-05 | 0.0007844 | -0.002137 | 0.001109 |
| sg13g2_a22oi_1 | -1.793 | -0.7588 | -2.17 | -1.064 | -0.0007848 | 0.0007261 | -0.001135 | 0.0008639 |
| sg13g2_xnor2_1 | -1.783 | -0.9219 | -2.312 | -0.9516 | -0.0006561 | 0.0006514 | -0.001214 | 0.0007802 |
| sg13g2_mux2_1 | -1.954 | -1.126 | -1.692 | -1.283 | -0.0007209 | 0.0003804 | -0.0003814 | 0.0003094 |
| sg13g2_buf_8 | -1.795 | -1.152 | -1.632 | -1.266 | -0.0006402 | 0.0004079 | -0.0002704 | 0.0004902 |

### Error at every rung

Each entry is a cell's worst error at the even index points over its four tables, as a share of the bound, with the temperature rungs first and then the supply rungs. The rungs of the range are marked, and the last column is the cell's sum there.

| cell | 5 C (range) | 10 C | 20 C | 40 C | 1.25% (range) | 2.5% | 5% | 10% | sum at range |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.17 | 0.34 | 0.70 | 1.45 | 0.28 | 0.58 | 1.24 | 2.79 | 0.45 |
| sg13g2_nand2_2 | 0.24 | 0.49 | 1.06 | 2.48 | 0.49 | 1.00 | 2.07 | 4.40 | 0.73 |
| sg13g2_o21ai_1 | 0.31 | 0.62 | 1.25 | 2.52 | 0.58 | 1.20 | 2.55 | 5.81 | 0.89 |
| sg13g2_a22oi_1 | 0.17 | 0.35 | 0.71 | 1.44 | 0.31 | 0.63 | 1.31 | 2.83 | 0.48 |
| sg13g2_xnor2_1 | 0.18 | 0.36 | 0.72 | 1.47 | 0.28 | 0.59 | 1.27 | 2.90 | 0.46 |
| sg13g2_mux2_1 | 0.12 | 0.25 | 0.51 | 1.07 | 0.18 | 0.39 | 0.88 | 2.17 | 0.30 |
| sg13g2_buf_8 | 0.11 | 0.23 | 0.48 | 1.01 | 0.15 | 0.33 | 0.74 | 1.85 | 0.26 |

![Worst error against rung, typ_1p20V_25C](kfactors/typ_1p20V_25C.png)

### Gate

The gate compared 10944 derated values of lib/iptherm_sg13g2_typ_1p20V_25C_k.lib with direct runs at the 4 corners of the range. Its worst item is sg13g2_o21ai_1 B1 (when A1&A2) cell_fall at 1.215 V, 30 C, 1.8852 ns and 0.24 pF. There the derated value is 1447 ps against 1516 ps direct, 0.91 of the bound.

## slow_1p08V_125C

The range is 10 C and 1.25%. It spans 1.0665 to 1.0935 V and 115 to 125 C, and the `_k` library holds operating_conditions at slow_1p0665V_115C and slow_1p0935V_115C beside the nominal one. sg13g2_nand2_2 sets the temperature rung, because at 20 C with 1.25% its sum is 1.56 of the bound. sg13g2_nand2_2 sets the supply rung, because at 2.5% with 10 C its sum is 1.35 of the bound. The temperature ladder was run below 125 C only, because the models hold from -40 to 125 C.

Every cell holds at the smallest pair and passes the gate, so the `_k` library holds all of them.

### Factors

The k factors at the chosen rungs, k_volt per V and k_temp per C.

| cell | k_volt_cell_rise (1/V) | k_volt_rise_transition (1/V) | k_volt_cell_fall (1/V) | k_volt_fall_transition (1/V) | k_temp_cell_rise (1/C) | k_temp_rise_transition (1/C) | k_temp_cell_fall (1/C) | k_temp_fall_transition (1/C) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | -2.006 | -1.131 | -2.152 | -1.204 | -0.002459 | 0.0001147 | -0.0009042 | 0.0005507 |
| sg13g2_nand2_2 | -2.416 | -1.055 | -2.118 | -1.285 | -0.003394 | 0.0003047 | -0.0009638 | 0.0008462 |
| sg13g2_o21ai_1 | -1.636 | -0.8448 | -2.468 | -1.131 | -0.001512 | 0.0006167 | -0.001276 | 0.001176 |
| sg13g2_a22oi_1 | -2.209 | -0.9517 | -2.256 | -1.31 | -0.002692 | 0.0007696 | -0.0009468 | 0.0008958 |
| sg13g2_xnor2_1 | -2.017 | -1.097 | -2.402 | -1.241 | -0.001865 | 0.0005378 | -0.001169 | 0.0009493 |
| sg13g2_mux2_1 | -2.142 | -1.418 | -2.015 | -1.566 | -0.001156 | 0.0006018 | -0.00119 | 0.0003314 |
| sg13g2_buf_8 | -1.968 | -1.373 | -1.876 | -1.429 | -0.001085 | 0.0002986 | -0.001198 | 0.0001741 |

### Error at every rung

Each entry is a cell's worst error at the even index points over its four tables, as a share of the bound, with the temperature rungs first and then the supply rungs. The rungs of the range are marked, and the last column is the cell's sum there.

| cell | 5 C | 10 C (range) | 20 C | 40 C | 1.25% (range) | 2.5% | 5% | 10% | sum at range |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.22 | 0.43 | 0.86 | 1.71 | 0.26 | 0.53 | 1.15 | 2.66 | 0.67 |
| sg13g2_nand2_2 | 0.31 | 0.62 | 1.21 | 2.30 | 0.35 | 0.73 | 1.54 | 3.37 | 0.97 |
| sg13g2_o21ai_1 | 0.22 | 0.43 | 0.88 | 1.81 | 0.35 | 0.71 | 1.50 | 3.27 | 0.78 |
| sg13g2_a22oi_1 | 0.23 | 0.45 | 0.92 | 1.88 | 0.27 | 0.58 | 1.28 | 2.97 | 0.72 |
| sg13g2_xnor2_1 | 0.17 | 0.35 | 0.72 | 1.52 | 0.27 | 0.55 | 1.13 | 2.58 | 0.58 |
| sg13g2_mux2_1 | 0.16 | 0.31 | 0.63 | 1.27 | 0.13 | 0.29 | 0.68 | 1.71 | 0.45 |
| sg13g2_buf_8 | 0.17 | 0.33 | 0.66 | 1.31 | 0.15 | 0.31 | 0.69 | 1.65 | 0.41 |

![Worst error against rung, slow_1p08V_125C](kfactors/slow_1p08V_125C.png)

### Gate

The gate compared 5472 derated values of lib/iptherm_sg13g2_slow_1p08V_125C_k.lib with direct runs at the 2 corners of the range. Its worst item is sg13g2_nand2_2 B (the group without a when) cell_rise at 1.0665 V, 115 C, 0.3294 ns and 0.0468 pF. There the derated value is 290.7 ps against 278.4 ps direct, 0.89 of the bound.

## fast_1p32V_m40C

The range is 5 C and 1.25%. It spans 1.3035 to 1.3365 V and -40 to -35 C, and the `_k` library holds operating_conditions at fast_1p3035V_m35C and fast_1p3365V_m35C beside the nominal one. sg13g2_xnor2_1 sets the temperature rung, because at 10 C with 1.25% its sum is 1.02 of the bound. sg13g2_xnor2_1 sets the supply rung, because at 2.5% with 5 C its sum is 1.18 of the bound. The temperature ladder was run above -40 C only, because the models hold from -40 to 125 C.

These cells are left out, so the `_k` library keeps 5 of the 7 cells:

- sg13g2_nand2_2, whose sum at the smallest pair is 1.54 (signoff/pending iptherm-k:liberty:sg13g2_nand2_2/fast_1p32V_m40C/present)
- sg13g2_o21ai_1, whose sum at the smallest pair is 2.73 (signoff/pending iptherm-k:liberty:sg13g2_o21ai_1/fast_1p32V_m40C/present)

### Factors

The k factors at the chosen rungs, k_volt per V and k_temp per C.

| cell | k_volt_cell_rise (1/V) | k_volt_rise_transition (1/V) | k_volt_cell_fall (1/V) | k_volt_fall_transition (1/V) | k_temp_cell_rise (1/C) | k_temp_rise_transition (1/C) | k_temp_cell_fall (1/C) | k_temp_fall_transition (1/C) |
|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | -1.168 | -0.6446 | -1.706 | -0.6367 | 0.002825 | 0.0006904 | -0.00222 | 0.0006299 |
| sg13g2_a22oi_1 | -1.34 | -0.6251 | -2.252 | -0.7447 | 0.0009899 | 0.0008228 | -0.002513 | 0.0007469 |
| sg13g2_xnor2_1 | -1.161 | -0.7308 | -2.441 | -0.7312 | -0.0001082 | 0.0008372 | -0.002604 | 0.0007166 |
| sg13g2_mux2_1 | -1.682 | -1.168 | -1.255 | -1.055 | -0.0008581 | 2.742e-05 | -0.0004381 | 0.0003475 |
| sg13g2_buf_8 | -1.454 | -0.9081 | -1.238 | -0.9543 | -0.0006953 | 0.0007536 | 0.0002453 | 0.0006476 |

### Error at every rung

Each entry is a cell's worst error at the even index points over its four tables, as a share of the bound, with the temperature rungs first and then the supply rungs. The rungs of the range are marked, and the last column is the cell's sum there.

| cell | 5 C (range) | 10 C | 20 C | 40 C | 1.25% (range) | 2.5% | 5% | 10% | sum at range |
|---|---|---|---|---|---|---|---|---|---|
| sg13g2_inv_1 | 0.29 | 0.55 | 1.03 | 1.99 | 0.29 | 0.59 | 1.21 | 2.53 | 0.55 |
| sg13g2_nand2_2 | 0.21 | 0.37 | 0.67 | 1.28 | 1.32 | 2.72 | 5.78 | 13.17 | 1.54 |
| sg13g2_o21ai_1 | 1.00 | 1.96 | 3.82 | 7.18 | 1.73 | 3.46 | 6.86 | 13.53 | 2.73 |
| sg13g2_a22oi_1 | 0.28 | 0.57 | 1.14 | 2.29 | 0.44 | 0.90 | 1.89 | 4.33 | 0.72 |
| sg13g2_xnor2_1 | 0.29 | 0.59 | 1.22 | 2.47 | 0.43 | 0.89 | 1.90 | 4.39 | 0.72 |
| sg13g2_mux2_1 | 0.17 | 0.33 | 0.64 | 1.22 | 0.20 | 0.41 | 0.89 | 2.04 | 0.36 |
| sg13g2_buf_8 | 0.15 | 0.29 | 0.56 | 1.06 | 0.11 | 0.24 | 0.55 | 1.37 | 0.26 |

![Worst error against rung, fast_1p32V_m40C](kfactors/fast_1p32V_m40C.png)

### Gate

The gate compared 4320 derated values of lib/iptherm_sg13g2_fast_1p32V_m40C_k.lib with direct runs at the 2 corners of the range. Its worst item is sg13g2_inv_1 A (the group without a when) cell_fall at 1.3365 V, -35 C, 0.4851 ns and 0.0864 pF. There the derated value is 314.7 ps against 328.7 ps direct, 0.85 of the bound.

## Run

This note and its plots were generated by iptherm.kreport from the run make kfactor-report at commit 3eb13a2 on 2026-12-23. The records were made by these runs:

- typ_1p20V_25C: iptherm kfactor --corner typ_1p20V_25C --lib lib --build build/release --workers 8 --command make kfactors --commit b95e1d9 at commit b95e1d9 on 2026-12-23
- slow_1p08V_125C: iptherm kfactor --corner slow_1p08V_125C --lib lib --build build/release --workers 8 --command make kfactors --commit b95e1d9 at commit b95e1d9 with uncommitted changes on 2026-12-23
- fast_1p32V_m40C: iptherm kfactor --corner fast_1p32V_m40C --lib lib --build build/release --workers 8 --command make kfactors --commit b95e1d9 at commit b95e1d9 with uncommitted changes on 2026-12-23
