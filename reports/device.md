# Temperature study of the SG13G2 LV MOSFETs

We study how temperature moves the threshold voltage, the effective mobility and the zero temperature coefficient (ZTC) point of sg13_lv_nmos and sg13_lv_pmos, and fit the laws of "Performance variations in digital CMOS circuit technologies due to temperature" to the results. Every device is W = 5 um wide and is placed at 9 lengths (0.13, 0.18, 0.25, 0.35, 0.5, 1, 2, 5 and 10 um). It is biased at |Vds| = 50 mV and 1.2 V with Vbs = 0, while the gate is swept from 0 to 1.5 V in 5 mV steps. The laws are fitted at -40, 0, 25, 50, 75, 100 and 125 C and checked at -20, 60 and 110 C, which never enter a fit. The threshold is the linear extrapolation at the maximum of gm at 50 mV, and the constant-current threshold (100 nA times W/L) is extracted beside it. The effective mobility is taken at |Vgs| = |Vt| + 0.3 V, with Cox from the AC gate capacitance of a 10 x 10 um device in strong inversion (|Vgs| = 1.2 V, 1 MHz), and T0 = 298.15 K. Every temperature of the study lies within the models' -40 to 125 C, so none is extrapolated. The models are those of mos_tt, mos_ss and mos_ff, and this note was made by the run make device-report at commit b9a1bbb on 2026-12-22.

## Threshold and mobility laws

The NMOS threshold follows equation 2 of the paper, Vt(T) = Vt(T0) + KT (T/T0 - 1), and the PMOS threshold follows equation 3, which has the opposite sign. We fit KT per length, and we also fit KT = KT1 + KT1L/L jointly over the lengths in the law with a Vt(T0) of each length. The mobility follows the power-law term of equation 1, mu(T) = U0 (T/T0)^Ute, fitted per length in log-log.

The threshold check is the worst difference at the check temperatures between the extraction and the joint law. The mobility check is the worst difference against the power law of the same length. The worst of each over the lengths in its law is the figure of nmos_vt_check, pmos_vt_check, nmos_mobility_check and pmos_mobility_check.

| process | type | KT1 (V) | KT1L (V um) | lengths in threshold law | worst Vt check (mV) | lengths in mobility law | worst mobility check (%) |
|---|---|---|---|---|---|---|---|
| tt | NMOS | -0.2261 | 0.001418 | 9 of 9 | 1.786 | 9 of 9 | 1.877 |
| tt | PMOS | -0.1767 | -0.003338 | 9 of 9 | 2.95 | 9 of 9 | 0.3508 |
| ss | NMOS | -0.2269 | 0.003008 | 9 of 9 | 1.919 | 9 of 9 | 1.838 |
| ss | PMOS | -0.1768 | -0.002487 | 9 of 9 | 2.968 | 9 of 9 | 0.3172 |
| ff | NMOS | -0.2254 | 0.001296 | 9 of 9 | 1.921 | 9 of 9 | 1.883 |
| ff | PMOS | -0.177 | -0.003444 | 9 of 9 | 2.943 | 9 of 9 | 0.3847 |

### mos_tt

| type | L (um) | KT (V) | Vt(T0) (V) | Vt cc at 25 C (V) | U0 (cm2/Vs) | Ute | Vt check (mV) | mobility check (%) |
|---|---|---|---|---|---|---|---|---|
| NMOS | 0.13 | -0.2088 | 0.5174 | 0.4272 | 249.8 | -0.824 | 1.786 | 1.877 |
| NMOS | 0.18 | -0.2209 | 0.4408 | 0.3608 | 270.6 | -1.154 | 0.9039 | 1.847 |
| NMOS | 0.25 | -0.2255 | 0.3839 | 0.3098 | 288.7 | -1.408 | 1.522 | 1.72 |
| NMOS | 0.35 | -0.2263 | 0.342 | 0.2726 | 302.4 | -1.595 | 1.417 | 1.557 |
| NMOS | 0.5 | -0.2256 | 0.3117 | 0.2447 | 312.5 | -1.731 | 1.075 | 1.393 |
| NMOS | 1 | -0.224 | 0.2742 | 0.2092 | 324.5 | -1.886 | 1.202 | 1.169 |
| NMOS | 2 | -0.2233 | 0.2507 | 0.1864 | 330.5 | -1.96 | 1.337 | 1.05 |
| NMOS | 5 | -0.2232 | 0.2291 | 0.1649 | 334.2 | -2.004 | 1.409 | 0.9795 |
| NMOS | 10 | -0.2235 | 0.216 | 0.1519 | 335.5 | -2.02 | 1.409 | 0.9525 |
| PMOS | 0.13 | -0.2078 | -0.4602 | -0.4486 | 79.35 | -0.5887 | 2.587 | 0.2626 |
| PMOS | 0.18 | -0.1926 | -0.4355 | -0.4292 | 73.82 | -0.6895 | 2.733 | 0.2912 |
| PMOS | 0.25 | -0.1861 | -0.4123 | -0.411 | 73.8 | -0.7838 | 2.902 | 0.3134 |
| PMOS | 0.35 | -0.183 | -0.3941 | -0.3964 | 75.22 | -0.8643 | 2.95 | 0.3299 |
| PMOS | 0.5 | -0.1815 | -0.38 | -0.3848 | 76.9 | -0.9305 | 2.94 | 0.3384 |
| PMOS | 1 | -0.1803 | -0.3637 | -0.3707 | 79.25 | -1.012 | 2.902 | 0.3479 |
| PMOS | 2 | -0.1798 | -0.3563 | -0.3639 | 80.33 | -1.051 | 2.873 | 0.3499 |
| PMOS | 5 | -0.1795 | -0.3524 | -0.3601 | 80.69 | -1.073 | 2.855 | 0.3501 |
| PMOS | 10 | -0.1795 | -0.3514 | -0.3591 | 80.52 | -1.08 | 2.849 | 0.3508 |

### mos_ss

| type | L (um) | KT (V) | Vt(T0) (V) | Vt cc at 25 C (V) | U0 (cm2/Vs) | Ute | Vt check (mV) | mobility check (%) |
|---|---|---|---|---|---|---|---|---|
| NMOS | 0.13 | -0.197 | 0.5703 | 0.4846 | 263.1 | -0.8453 | 1.919 | 1.838 |
| NMOS | 0.18 | -0.2131 | 0.4949 | 0.4176 | 280.7 | -1.166 | 1.013 | 1.831 |
| NMOS | 0.25 | -0.2203 | 0.4372 | 0.3648 | 296.8 | -1.415 | 1.643 | 1.713 |
| NMOS | 0.35 | -0.2229 | 0.3935 | 0.3254 | 308.9 | -1.599 | 1.505 | 1.552 |
| NMOS | 0.5 | -0.2234 | 0.3611 | 0.295 | 317.8 | -1.733 | 1.112 | 1.39 |
| NMOS | 1 | -0.2231 | 0.3192 | 0.2548 | 328.1 | -1.884 | 1.206 | 1.171 |
| NMOS | 2 | -0.2231 | 0.2913 | 0.2273 | 333.2 | -1.957 | 1.336 | 1.054 |
| NMOS | 5 | -0.2236 | 0.264 | 0.2 | 336.5 | -2 | 1.382 | 0.9779 |
| NMOS | 10 | -0.2242 | 0.2469 | 0.1827 | 337.7 | -2.015 | 1.387 | 0.9537 |
| PMOS | 0.13 | -0.2007 | -0.5242 | -0.5229 | 75.61 | -0.6291 | 2.541 | 0.25 |
| PMOS | 0.18 | -0.1881 | -0.4851 | -0.4848 | 72.08 | -0.7339 | 2.814 | 0.2756 |
| PMOS | 0.25 | -0.1833 | -0.4586 | -0.4605 | 73.18 | -0.8318 | 2.946 | 0.2962 |
| PMOS | 0.35 | -0.1812 | -0.4402 | -0.4439 | 75.34 | -0.9155 | 2.968 | 0.3073 |
| PMOS | 0.5 | -0.1802 | -0.4269 | -0.4317 | 77.58 | -0.9846 | 2.957 | 0.3153 |
| PMOS | 1 | -0.1796 | -0.4122 | -0.4178 | 80.62 | -1.07 | 2.91 | 0.3172 |
| PMOS | 2 | -0.1793 | -0.4056 | -0.4112 | 82.08 | -1.112 | 2.879 | 0.3148 |
| PMOS | 5 | -0.1791 | -0.4024 | -0.4076 | 82.69 | -1.135 | 2.86 | 0.3116 |
| PMOS | 10 | -0.1791 | -0.4015 | -0.4066 | 82.62 | -1.142 | 2.855 | 0.311 |

### mos_ff

| type | L (um) | KT (V) | Vt(T0) (V) | Vt cc at 25 C (V) | U0 (cm2/Vs) | Ute | Vt check (mV) | mobility check (%) |
|---|---|---|---|---|---|---|---|---|
| NMOS | 0.13 | -0.2087 | 0.4539 | 0.3706 | 232.3 | -0.8117 | 1.921 | 1.883 |
| NMOS | 0.18 | -0.2209 | 0.381 | 0.306 | 256.1 | -1.142 | 1.006 | 1.854 |
| NMOS | 0.25 | -0.2255 | 0.328 | 0.2576 | 276.8 | -1.397 | 1.637 | 1.731 |
| NMOS | 0.35 | -0.2262 | 0.2896 | 0.2228 | 292.9 | -1.585 | 1.519 | 1.571 |
| NMOS | 0.5 | -0.2254 | 0.2626 | 0.1974 | 305 | -1.724 | 1.169 | 1.406 |
| NMOS | 1 | -0.2236 | 0.2306 | 0.1665 | 319.8 | -1.884 | 1.244 | 1.178 |
| NMOS | 2 | -0.2226 | 0.2118 | 0.1479 | 327.4 | -1.961 | 1.371 | 1.054 |
| NMOS | 5 | -0.2223 | 0.1956 | 0.1315 | 332.1 | -2.007 | 1.445 | 0.9815 |
| NMOS | 10 | -0.2226 | 0.1862 | 0.1221 | 333.7 | -2.023 | 1.469 | 0.9643 |
| PMOS | 0.13 | -0.2093 | -0.4117 | -0.3807 | 89.64 | -0.5465 | 2.61 | 0.28 |
| PMOS | 0.18 | -0.1935 | -0.3924 | -0.3743 | 79.33 | -0.649 | 2.697 | 0.3108 |
| PMOS | 0.25 | -0.1866 | -0.3687 | -0.3604 | 77.05 | -0.7439 | 2.885 | 0.3342 |
| PMOS | 0.35 | -0.1834 | -0.3488 | -0.3472 | 77.1 | -0.8241 | 2.943 | 0.3516 |
| PMOS | 0.5 | -0.1818 | -0.3332 | -0.3358 | 77.85 | -0.8894 | 2.938 | 0.3612 |
| PMOS | 1 | -0.1806 | -0.3149 | -0.3217 | 79.12 | -0.9682 | 2.905 | 0.3751 |
| PMOS | 2 | -0.1802 | -0.3064 | -0.3146 | 79.65 | -1.006 | 2.875 | 0.3796 |
| PMOS | 5 | -0.18 | -0.302 | -0.3108 | 79.66 | -1.027 | 2.853 | 0.3809 |
| PMOS | 10 | -0.1801 | -0.3007 | -0.3098 | 79.36 | -1.034 | 2.849 | 0.3847 |

The plots show mos_tt. Filled points are fit temperatures and open points are check temperatures, and the threshold lines are the joint law.

![Vt(T), NMOS](device/vt_nmos.png)
![Vt(T), PMOS](device/vt_pmos.png)

![Mobility(T), NMOS](device/mobility_nmos.png)
![Mobility(T), PMOS](device/mobility_pmos.png)

## ZTC point

The ZTC gate voltage is where the 25 C and 125 C drain currents at |Vds| = 1.2 V cross. It is found on splines of the swept curves and must be their only crossing where both currents exceed 1 nA.

| L (um) | NMOS tt (V) | NMOS ss (V) | NMOS ff (V) | PMOS tt (V) | PMOS ss (V) | PMOS ff (V) |
|---|---|---|---|---|---|---|
| 0.13 | 0.9105 | 0.9264 | 0.8624 | 1.036 | 1.018 | 1.052 |
| 0.18 | 0.7591 | 0.8056 | 0.7008 | 0.9527 | 0.9658 | 0.9398 |
| 0.25 | 0.6421 | 0.692 | 0.588 | 0.8738 | 0.8898 | 0.8536 |
| 0.35 | 0.5682 | 0.6172 | 0.5178 | 0.8191 | 0.8395 | 0.7933 |
| 0.5 | 0.5183 | 0.5658 | 0.4709 | 0.7809 | 0.8049 | 0.7513 |
| 1 | 0.4651 | 0.5091 | 0.4221 | 0.7415 | 0.7695 | 0.7083 |
| 2 | 0.4378 | 0.4781 | 0.3991 | 0.7259 | 0.7555 | 0.6912 |
| 5 | 0.4171 | 0.4523 | 0.3832 | 0.7194 | 0.7497 | 0.6842 |
| 10 | 0.4061 | 0.4374 | 0.3757 | 0.7183 | 0.7488 | 0.683 |

Fresh operating points at 25 C and 125 C are then run at each ZTC gate voltage. The worst difference between their drain currents over the lengths is the figure of nmos_ztc_current and pmos_ztc_current.

| process | NMOS worst difference (%) | PMOS worst difference (%) |
|---|---|---|
| tt | 0.02097 | 0.004741 |
| ss | 0.02082 | 0.005644 |
| ff | 0.02444 | 0.004099 |

![Id-Vg at 25 and 125 C, NMOS](device/idvg_nmos.png)
![Id-Vg at 25 and 125 C, PMOS](device/idvg_pmos.png)

![ZTC gate voltage against L](device/ztc_length.png)

## Hand checks

The fitted PMOS KT at L = 0.13 um (KT1 + KT1L/L) is set against the two-point value from the thresholds at -40 and 125 C alone. The difference is the figure of pmos_kt_hand, and the sign comparison is the figure of pmos_kt_hand_sign.

| process | fitted KT (V) | two-point KT (V) | difference (%) | same sign |
|---|---|---|---|---|
| tt | -0.2024 | -0.2074 | 2.422 | yes |
| ss | -0.1959 | -0.2002 | 2.147 | yes |
| ff | -0.2035 | -0.2089 | 2.583 | yes |

The mobility at L = 10 um and 25 C is extracted again with Cox taken from toxo and epsroxo of the model card, at the corner's toxo factor. Both values use the same current and threshold, so the difference is exactly Cox toxo over Cox AC, less one. It is the figure of nmos_mobility_hand and pmos_mobility_hand.

| process | type | Cox AC (fF/um2) | Cox toxo (fF/um2) | mobility, Cox AC (cm2/Vs) | mobility, Cox toxo (cm2/Vs) | difference (%) |
|---|---|---|---|---|---|---|
| tt | NMOS | 12.68 | 15.41 | 340.4 | 280 | 21.6 |
| tt | PMOS | 12.22 | 17.53 | 80.89 | 56.42 | 43.37 |
| ss | NMOS | 12.24 | 14.82 | 342.7 | 283 | 21.09 |
| ss | PMOS | 11.91 | 16.85 | 82.95 | 58.63 | 41.48 |
| ff | NMOS | 13.14 | 16.06 | 338.6 | 277.1 | 22.18 |
| ff | PMOS | 12.54 | 18.26 | 79.75 | 54.8 | 45.54 |

## Trends of the paper

Each direction below is computed from the extracted data. The drain-current rows compare the saturation curves 0.1 V below and above the ZTC gate voltage of each length. The threshold and mobility rows require a change in the same direction at every step of temperature.

| trend | paper | NMOS tt | NMOS ss | NMOS ff | PMOS tt | PMOS ss | PMOS ff |
|---|---|---|---|---|---|---|---|
| Drain current 0.1 V below the ZTC point, as T rises | rises | rises at 9 of 9 lengths | rises at 9 of 9 lengths | rises at 9 of 9 lengths | rises at 9 of 9 lengths | rises at 9 of 9 lengths | rises at 9 of 9 lengths |
| Drain current 0.1 V above the ZTC point, as T rises | falls | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths |
| ZTC gate voltage, as L grows | falls | falls, monotonic | falls, monotonic | falls, monotonic | falls, monotonic | falls, monotonic | falls, monotonic |
| Threshold magnitude, as T rises | falls | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths |
| Effective mobility, as T rises | falls | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths | falls at 9 of 9 lengths |

## Lengths left out

No length was left out of the threshold or mobility law at any process.

## Signoff rows

The signoff bench runs mos_tt only, so the rows judge the tt values above. The ss and ff values are given for comparison.

| rows | figure | bound |
|---|---|---|
| nmos_vt_check, pmos_vt_check | worst threshold check | 5 mV |
| nmos_mobility_check, pmos_mobility_check | worst mobility check | 5% |
| nmos_ztc_current, pmos_ztc_current | worst ZTC current difference | 1% |
| pmos_kt_hand | PMOS KT against the two-point value | 10% |
| pmos_kt_hand_sign | PMOS KT and the two-point value | same sign |
| nmos_mobility_hand, pmos_mobility_hand | mobility with Cox AC against Cox toxo | 30% |
