# Statistical Liberty

Written by scripts/benchmark_statistical.py at commit 1791215 on vm (8 cores), from the per-arc Monte Carlo runs under build/statistical_bench (`ixtrap statistical` of each profile, 200 samples per cell, population 12). The variability parameters are assumed, not measured on this kit. Processor time is the user and system time of every ngspice run, timing passes and delvto decks included.

## CI profile (ci.toml)

Thresholds from a threshold sweep at tt made by the run (other jobs shared the machine); 110.8 minutes of wall time for the decks that this run ran.

### Cost

| supply (V) | condition | cell | samples | decks | time per deck (s) | core-minutes |
|---|---|---|---|---|---|---|
| 0.456 | fresh | sg13g2_nand2_1 | 200 | 202 | 1.11 | 3.7 |
| 0.456 | fresh | sg13g2_a21oi_1 | 200 | 203 | 1.99 | 6.7 |
| 0.456 | fresh | sg13g2_mux2_1 | 200 | 202 | 12.42 | 41.8 |
| 0.456 | fresh | sg13g2_xor2_1 | 200 | 202 | 4.07 | 13.7 |
| 0.456 | fresh | sg13g2_buf_8 | 200 | 202 | 0.82 | 2.8 |
| 0.456 | fresh | sg13g2_inv_1 | 200 | 202 | 0.39 | 1.3 |
| 0.456 | fresh | sg13g2_dfrbp_1 | 200 | 211 | 52.83 | 185.8 |
| 0.456 | nominal_10y | sg13g2_nand2_1 | 200 | 203 | 1.21 | 4.1 |
| 0.456 | nominal_10y | sg13g2_a21oi_1 | 200 | 210 | 1.88 | 6.6 |
| 0.456 | nominal_10y | sg13g2_mux2_1 | 200 | 205 | 8.27 | 28.3 |
| 0.456 | nominal_10y | sg13g2_xor2_1 | 200 | 212 | 3.00 | 10.6 |
| 0.456 | nominal_10y | sg13g2_buf_8 | 200 | 204 | 0.68 | 2.3 |
| 0.456 | nominal_10y | sg13g2_inv_1 | 200 | 203 | 0.40 | 1.3 |
| 0.456 | nominal_10y | sg13g2_dfrbp_1 | 200 | 214 | 29.58 | 105.5 |

| supply (V) | condition | decks | core-minutes |
|---|---|---|---|
| 0.456 | fresh | 1424 | 255.8 |
| 0.456 | nominal_10y | 1451 | 158.7 |

### Interpolation check

| supply (V) | condition | cell | checked tables | missed | worst mean error (%) | worst std error (%) | worst skewness error | worst share | at |
|---|---|---|---|---|---|---|---|---|---|
| 0.456 | fresh | sg13g2_nand2_1 | 16 | 13 | 0.62 | 37.2 | 0.129 | 3.72 | A negative_unate delay rise (9,9) |
| 0.456 | fresh | sg13g2_a21oi_1 | 24 | 18 | 1.34 | 29.4 | 0.104 | 2.94 | A1 negative_unate delay rise (8,8) |
| 0.456 | fresh | sg13g2_mux2_1 | 32 | 18 | 1.27 | 30.9 | 0.189 | 3.09 | A1 positive_unate transition rise (7,8) |
| 0.456 | fresh | sg13g2_xor2_1 | 32 | 22 | 1.87 | 29.3 | 0.179 | 2.93 | B negative_unate when A delay rise (8,8) |
| 0.456 | fresh | sg13g2_buf_8 | 8 | 5 | 0.24 | 32.7 | 0.246 | 3.27 | A positive_unate transition rise (2,2) |
| 0.456 | fresh | sg13g2_inv_1 | 8 | 7 | 0.76 | 37.0 | 0.100 | 3.70 | A negative_unate delay rise (9,10) |
| 0.456 | fresh | sg13g2_dfrbp_1 | 20 | 11 | 1.55 | 28.1 | 0.341 | 2.81 | CLK to Q delay fall (3,3) |
| 0.456 | nominal_10y | sg13g2_nand2_1 | 16 | 13 | 16.69 | 25.5 | 0.046 | 3.34 | A negative_unate transition rise (2,2) |
| 0.456 | nominal_10y | sg13g2_a21oi_1 | 24 | 19 | 16.70 | 22.6 | 0.177 | 3.34 | A1 negative_unate transition fall (8,8) |
| 0.456 | nominal_10y | sg13g2_mux2_1 | 32 | 24 | 14.45 | 31.3 | 0.240 | 3.13 | A1 positive_unate delay rise (7,8) |
| 0.456 | nominal_10y | sg13g2_xor2_1 | 32 | 25 | 16.65 | 27.0 | 0.081 | 3.33 | B negative_unate when A transition fall (8,8) |
| 0.456 | nominal_10y | sg13g2_buf_8 | 8 | 7 | 16.22 | 43.9 | 0.115 | 4.39 | A positive_unate delay fall (9,7) |
| 0.456 | nominal_10y | sg13g2_inv_1 | 8 | 7 | 17.77 | 25.5 | 0.059 | 3.55 | A negative_unate transition rise (2,3) |
| 0.456 | nominal_10y | sg13g2_dfrbp_1 | 20 | 13 | 12.79 | 32.1 | 0.332 | 3.21 | CLK to Q delay fall (3,3) |

### Standard errors of the moments (bootstrap, 1,000 resamples)

| supply (V) | condition | cell | greatest std (% of nominal) | SE of the mean (% of nominal) | SE of the std (% of nominal) | SE of the skewness | least skewness | greatest skewness |
|---|---|---|---|---|---|---|---|---|
| 0.456 | fresh | sg13g2_nand2_1 | 21.0 | 1.46 | 1.26 | 0.352 | -1.48 | 1.34 |
| 0.456 | fresh | sg13g2_a21oi_1 | 26.5 | 1.81 | 1.74 | 1.091 | -1.23 | 2.92 |
| 0.456 | fresh | sg13g2_mux2_1 | 25.6 | 1.82 | 1.38 | 0.389 | -1.29 | 1.89 |
| 0.456 | fresh | sg13g2_xor2_1 | 26.8 | 1.92 | 1.49 | 0.438 | -0.55 | 1.83 |
| 0.456 | fresh | sg13g2_buf_8 | 12.2 | 0.83 | 0.67 | 0.265 | -0.67 | 1.04 |
| 0.456 | fresh | sg13g2_inv_1 | 25.8 | 1.77 | 1.66 | 1.930 | -1.26 | 1.56 |
| 0.456 | fresh | sg13g2_dfrbp_1 | 30.5 | 2.11 | 1.80 | 0.248 | -0.21 | 1.20 |
| 0.456 | nominal_10y | sg13g2_nand2_1 | 108.4 | 7.56 | 7.52 | 0.332 | -0.46 | 1.27 |
| 0.456 | nominal_10y | sg13g2_a21oi_1 | 129.4 | 8.98 | 8.19 | 0.468 | -0.36 | 2.63 |
| 0.456 | nominal_10y | sg13g2_mux2_1 | 117.0 | 8.22 | 9.21 | 0.858 | -0.45 | 2.19 |
| 0.456 | nominal_10y | sg13g2_xor2_1 | 124.9 | 8.92 | 7.29 | 0.695 | -0.43 | 1.71 |
| 0.456 | nominal_10y | sg13g2_buf_8 | 59.3 | 4.04 | 3.22 | 0.286 | -0.30 | 0.69 |
| 0.456 | nominal_10y | sg13g2_inv_1 | 116.0 | 7.90 | 8.00 | 0.388 | -0.68 | 3.30 |
| 0.456 | nominal_10y | sg13g2_dfrbp_1 | 142.9 | 10.06 | 10.53 | 0.248 | -0.27 | 1.34 |

### Second simulation: the same draws through cells built with delvto

| supply (V) | condition | cell | point | worst figure | series source | delvto | share of 20 % |
|---|---|---|---|---|---|---|---|
| 0.456 | fresh | sg13g2_nand2_1 | A to Y (B=1) at 5,5 | delay rise skewness | 0.1513 | 0.1527 | 0.047 |
| 0.456 | fresh | sg13g2_a21oi_1 | A1 to Y (A2=1, B1=0) at 5,5 | delay rise skewness | 0.03808 | 0.03912 | 0.133 |
| 0.456 | fresh | sg13g2_mux2_1 | A0 to X (A1=0, S=0) at 4,5 | transition rise skewness | 0.2775 | 0.2805 | 0.053 |
| 0.456 | fresh | sg13g2_xor2_1 | A to X (B=0) at 4,3 | transition rise skewness | -0.06106 | -0.05929 | 0.149 |
| 0.456 | fresh | sg13g2_buf_8 | A to X at 5,4 | delay fall skewness | 0.1729 | 0.1719 | 0.030 |
| 0.456 | fresh | sg13g2_inv_1 | A to Y at 5,6 | delay rise mean_shift | 2.256e-11 | 2.295e-11 | 0.084 |
| 0.456 | fresh | sg13g2_dfrbp_1 | CLK to Q at 2,2 | transition rise std | 3.833e-10 | 3.852e-10 | 0.024 |
| 0.456 | nominal_10y | sg13g2_nand2_1 | A to Y (B=1) at 5,5 | delay rise skewness | 0.4209 | 0.4273 | 0.075 |
| 0.456 | nominal_10y | sg13g2_a21oi_1 | A1 to Y (A2=1, B1=0) at 5,5 | delay rise std | 3.322e-09 | 3.368e-09 | 0.069 |
| 0.456 | nominal_10y | sg13g2_mux2_1 | A0 to X (A1=0, S=0) at 4,5 | transition rise std | 1.86e-09 | 1.88e-09 | 0.053 |
| 0.456 | nominal_10y | sg13g2_xor2_1 | A to X (B=0) at 4,3 | transition rise skewness | -0.02216 | -0.01979 | 0.598 |
| 0.456 | nominal_10y | sg13g2_buf_8 | A to X at 5,4 | delay fall skewness | 0.301 | 0.2953 | 0.096 |
| 0.456 | nominal_10y | sg13g2_inv_1 | A to Y at 5,6 | delay rise skewness | 0.4502 | 0.4557 | 0.060 |
| 0.456 | nominal_10y | sg13g2_dfrbp_1 | CLK to Q at 2,2 | transition rise std | 1.849e-09 | 1.871e-09 | 0.057 |

### OpenSTA's POCV arrivals (skew_normal, quantile 3)

| supply (V) | condition | path | edge | late (ns) | 99.865 % point (ns) | late error (%) | early (ns) | 0.135 % point (ns) | early error (%) | file |
|---|---|---|---|---|---|---|---|---|---|---|
| 0.456 | fresh | chain | fall | 78.091 | 86.737 | -9.97 | 61.923 | 62.313 | -0.63 | provisional |
| 0.456 | fresh | chain | rise | 79.089 | 86.554 | -8.63 | 54.952 | 58.548 | -6.14 | provisional |
| 0.456 | fresh | nand2 | fall | 32.66 | 32.25 | +1.27 | 19.294 | 19.615 | -1.64 | provisional |
| 0.456 | fresh | nand2 | rise | 30.46 | 32.183 | -5.35 | 16.889 | 18.092 | -6.65 | provisional |

### Files

| supply_V | condition | file | provisional | left_out |
|---|---|---|---|---|
| 0.456 | fresh | provisional/ixtrap_sg13g2_tt_0p456V_25C_lvf_fresh.lib | True | sg13g2_nand2_1: interpolation check 3.72 of its bound at A negative_unate delay rise, point 9,9; sg13g2_a21oi_1: interpolation check 2.94 of its bound at A1 negative_unate delay rise, point 8,8; sg13g2_mux2_1: interpolation check 3.09 of its bound at A1 positive_unate transition rise, point 7,8; sg13g2_xor2_1: interpolation check 2.93 of its bound at B negative_unate when A delay rise, point 8,8; sg13g2_buf_8: interpolation check 3.27 of its bound at A positive_unate transition rise, point 2,2; sg13g2_inv_1: interpolation check 3.7 of its bound at A negative_unate delay rise, point 9,10; sg13g2_dfrbp_1: interpolation check 2.81 of its bound at CLK to Q delay fall, point 3,3 |

## Full study, fresh (example_fresh.toml)

Thresholds from build/devices/tt/vth.csv; 55.4 minutes of wall time for the decks that this run ran. The full study's fresh Liberty file at 0.456 V holds the CI profile's tables, and a sample's fresh shifts do not depend on the other conditions drawn with it, so its 0.456 V rows are those of the CI profile's run. No path was timed, because build/montecarlo_fresh/quantiles/quantiles.csv does not exist: the quantile step wrote no path quantiles for this profile.

### Cost

| supply (V) | condition | cell | samples | decks | time per deck (s) | core-minutes |
|---|---|---|---|---|---|---|
| 0.456 | fresh | sg13g2_nand2_1 | 200 | 202 | 1.11 | 3.7 |
| 0.456 | fresh | sg13g2_a21oi_1 | 200 | 203 | 1.99 | 6.7 |
| 0.456 | fresh | sg13g2_mux2_1 | 200 | 202 | 12.42 | 41.8 |
| 0.456 | fresh | sg13g2_xor2_1 | 200 | 202 | 4.07 | 13.7 |
| 0.456 | fresh | sg13g2_buf_8 | 200 | 202 | 0.82 | 2.8 |
| 0.456 | fresh | sg13g2_inv_1 | 200 | 202 | 0.39 | 1.3 |
| 0.456 | fresh | sg13g2_dfrbp_1 | 200 | 211 | 52.83 | 185.8 |
| 0.684 | fresh | sg13g2_nand2_1 | 200 | 202 | 0.91 | 3.1 |
| 0.684 | fresh | sg13g2_a21oi_1 | 200 | 202 | 1.92 | 6.5 |
| 0.684 | fresh | sg13g2_mux2_1 | 200 | 202 | 9.87 | 33.2 |
| 0.684 | fresh | sg13g2_xor2_1 | 200 | 202 | 4.07 | 13.7 |
| 0.684 | fresh | sg13g2_buf_8 | 200 | 202 | 0.91 | 3.1 |
| 0.684 | fresh | sg13g2_inv_1 | 200 | 202 | 0.43 | 1.4 |
| 0.684 | fresh | sg13g2_dfrbp_1 | 200 | 203 | 48.75 | 164.9 |

| supply (V) | condition | decks | core-minutes |
|---|---|---|---|
| 0.456 | fresh | 1424 | 255.8 |
| 0.684 | fresh | 1415 | 225.9 |

### Interpolation check

| supply (V) | condition | cell | checked tables | missed | worst mean error (%) | worst std error (%) | worst skewness error | worst share | at |
|---|---|---|---|---|---|---|---|---|---|
| 0.456 | fresh | sg13g2_nand2_1 | 16 | 13 | 0.62 | 37.2 | 0.129 | 3.72 | A negative_unate delay rise (9,9) |
| 0.456 | fresh | sg13g2_a21oi_1 | 24 | 18 | 1.34 | 29.4 | 0.104 | 2.94 | A1 negative_unate delay rise (8,8) |
| 0.456 | fresh | sg13g2_mux2_1 | 32 | 18 | 1.27 | 30.9 | 0.189 | 3.09 | A1 positive_unate transition rise (7,8) |
| 0.456 | fresh | sg13g2_xor2_1 | 32 | 22 | 1.87 | 29.3 | 0.179 | 2.93 | B negative_unate when A delay rise (8,8) |
| 0.456 | fresh | sg13g2_buf_8 | 8 | 5 | 0.24 | 32.7 | 0.246 | 3.27 | A positive_unate transition rise (2,2) |
| 0.456 | fresh | sg13g2_inv_1 | 8 | 7 | 0.76 | 37.0 | 0.100 | 3.70 | A negative_unate delay rise (9,10) |
| 0.456 | fresh | sg13g2_dfrbp_1 | 20 | 11 | 1.55 | 28.1 | 0.341 | 2.81 | CLK to Q delay fall (3,3) |
| 0.684 | fresh | sg13g2_nand2_1 | 16 | 12 | 0.34 | 31.2 | 0.075 | 3.12 | A negative_unate transition rise (2,2) |
| 0.684 | fresh | sg13g2_a21oi_1 | 24 | 17 | 0.51 | 29.9 | 0.143 | 2.99 | B1 negative_unate transition fall (2,2) |
| 0.684 | fresh | sg13g2_mux2_1 | 32 | 19 | 1.13 | 30.1 | 0.182 | 3.01 | A1 positive_unate transition rise (5,5) |
| 0.684 | fresh | sg13g2_xor2_1 | 32 | 18 | 0.80 | 22.7 | 0.122 | 2.27 | A negative_unate when B transition rise (2,1) |
| 0.684 | fresh | sg13g2_buf_8 | 8 | 5 | 0.59 | 57.5 | 0.273 | 5.75 | A positive_unate transition rise (2,1) |
| 0.684 | fresh | sg13g2_inv_1 | 8 | 8 | 0.21 | 32.6 | 0.077 | 3.26 | A negative_unate transition rise (2,3) |
| 0.684 | fresh | sg13g2_dfrbp_1 | 22 | 9 | 1.93 | 17.2 | 0.278 | 1.72 | CLK to Q delay fall (3,3) |

### Standard errors of the moments (bootstrap, 1,000 resamples)

| supply (V) | condition | cell | greatest std (% of nominal) | SE of the mean (% of nominal) | SE of the std (% of nominal) | SE of the skewness | least skewness | greatest skewness |
|---|---|---|---|---|---|---|---|---|
| 0.456 | fresh | sg13g2_nand2_1 | 21.0 | 1.46 | 1.26 | 0.352 | -1.48 | 1.34 |
| 0.456 | fresh | sg13g2_a21oi_1 | 26.5 | 1.81 | 1.74 | 1.091 | -1.23 | 2.92 |
| 0.456 | fresh | sg13g2_mux2_1 | 25.6 | 1.82 | 1.38 | 0.389 | -1.29 | 1.89 |
| 0.456 | fresh | sg13g2_xor2_1 | 26.8 | 1.92 | 1.49 | 0.438 | -0.55 | 1.83 |
| 0.456 | fresh | sg13g2_buf_8 | 12.2 | 0.83 | 0.67 | 0.265 | -0.67 | 1.04 |
| 0.456 | fresh | sg13g2_inv_1 | 25.8 | 1.77 | 1.66 | 1.930 | -1.26 | 1.56 |
| 0.456 | fresh | sg13g2_dfrbp_1 | 30.5 | 2.11 | 1.80 | 0.248 | -0.21 | 1.20 |
| 0.684 | fresh | sg13g2_nand2_1 | 10.8 | 0.74 | 0.60 | 0.480 | -1.85 | 0.72 |
| 0.684 | fresh | sg13g2_a21oi_1 | 11.2 | 0.77 | 0.63 | 0.244 | -1.09 | 0.88 |
| 0.684 | fresh | sg13g2_mux2_1 | 9.9 | 0.71 | 0.49 | 0.336 | -2.08 | 1.03 |
| 0.684 | fresh | sg13g2_xor2_1 | 10.2 | 0.73 | 0.49 | 0.281 | -0.47 | 1.01 |
| 0.684 | fresh | sg13g2_buf_8 | 4.5 | 0.31 | 0.25 | 1.681 | -0.52 | 4.59 |
| 0.684 | fresh | sg13g2_inv_1 | 12.1 | 0.83 | 0.68 | 0.293 | -1.67 | 0.72 |
| 0.684 | fresh | sg13g2_dfrbp_1 | 11.1 | 0.76 | 0.56 | 0.219 | -0.25 | 0.55 |

### Second simulation: the same draws through cells built with delvto

| supply (V) | condition | cell | point | worst figure | series source | delvto | share of 20 % |
|---|---|---|---|---|---|---|---|
| 0.456 | fresh | sg13g2_nand2_1 | A to Y (B=1) at 5,5 | delay rise skewness | 0.1513 | 0.1527 | 0.047 |
| 0.456 | fresh | sg13g2_a21oi_1 | A1 to Y (A2=1, B1=0) at 5,5 | delay rise skewness | 0.03808 | 0.03912 | 0.133 |
| 0.456 | fresh | sg13g2_mux2_1 | A0 to X (A1=0, S=0) at 4,5 | transition rise skewness | 0.2775 | 0.2805 | 0.053 |
| 0.456 | fresh | sg13g2_xor2_1 | A to X (B=0) at 4,3 | transition rise skewness | -0.06106 | -0.05929 | 0.149 |
| 0.456 | fresh | sg13g2_buf_8 | A to X at 5,4 | delay fall skewness | 0.1729 | 0.1719 | 0.030 |
| 0.456 | fresh | sg13g2_inv_1 | A to Y at 5,6 | delay rise mean_shift | 2.256e-11 | 2.295e-11 | 0.084 |
| 0.456 | fresh | sg13g2_dfrbp_1 | CLK to Q at 2,2 | transition rise std | 3.833e-10 | 3.852e-10 | 0.024 |
| 0.684 | fresh | sg13g2_nand2_1 | A to Y (B=1) at 5,5 | delay rise skewness | -0.03717 | -0.03646 | 0.097 |
| 0.684 | fresh | sg13g2_a21oi_1 | A1 to Y (A2=1, B1=0) at 5,4 | transition rise skewness | -0.09773 | -0.0969 | 0.043 |
| 0.684 | fresh | sg13g2_mux2_1 | A0 to X (A1=0, S=0) at 3,3 | delay fall skewness | -0.04317 | -0.04262 | 0.064 |
| 0.684 | fresh | sg13g2_xor2_1 | A to X (B=0) at 3,3 | transition fall mean_shift | -7.916e-15 | -3.473e-15 | 6.396 |
| 0.684 | fresh | sg13g2_buf_8 | A to X at 4,3 | delay rise mean_shift | 9.954e-14 | 8.415e-14 | 0.914 |
| 0.684 | fresh | sg13g2_inv_1 | A to Y at 5,6 | delay rise mean_shift | -7.721e-13 | -7.595e-13 | 0.083 |
| 0.684 | fresh | sg13g2_dfrbp_1 | CLK to Q at 2,2 | delay fall skewness | 0.1814 | 0.185 | 0.095 |

### OpenSTA's POCV arrivals (skew_normal, quantile 3)

No path was timed.

### Files

| supply_V | condition | file | provisional | left_out |
|---|---|---|---|---|
| 0.456 | fresh | provisional/ixtrap_sg13g2_tt_0p456V_25C_lvf_fresh.lib | True | sg13g2_nand2_1: interpolation check 3.72 of its bound at A negative_unate delay rise, point 9,9; sg13g2_a21oi_1: interpolation check 2.94 of its bound at A1 negative_unate delay rise, point 8,8; sg13g2_mux2_1: interpolation check 3.09 of its bound at A1 positive_unate transition rise, point 7,8; sg13g2_xor2_1: interpolation check 2.93 of its bound at B negative_unate when A delay rise, point 8,8; sg13g2_buf_8: interpolation check 3.27 of its bound at A positive_unate transition rise, point 2,2; sg13g2_inv_1: interpolation check 3.7 of its bound at A negative_unate delay rise, point 9,10; sg13g2_dfrbp_1: interpolation check 2.81 of its bound at CLK to Q delay fall, point 3,3 |
| 0.684 | fresh | provisional/ixtrap_sg13g2_tt_0p684V_25C_lvf_fresh.lib | True | sg13g2_nand2_1: interpolation check 3.12 of its bound at A negative_unate transition rise, point 2,2; sg13g2_a21oi_1: interpolation check 2.99 of its bound at B1 negative_unate transition fall, point 2,2; sg13g2_mux2_1: interpolation check 3.01 of its bound at A1 positive_unate transition rise, point 5,5; sg13g2_xor2_1: interpolation check 2.27 of its bound at A negative_unate when B transition rise, point 2,1; sg13g2_buf_8: interpolation check 5.75 of its bound at A positive_unate transition rise, point 2,1; sg13g2_inv_1: interpolation check 3.26 of its bound at A negative_unate transition rise, point 2,3; sg13g2_dfrbp_1: interpolation check 1.72 of its bound at CLK to Q delay fall, point 3,3 |

## Interpolation against every grid point

scripts/interpolation_study.py on the CI profile's grids (sg13g2_inv_1, sg13g2_nand2_1, sg13g2_dfrbp_1): every grid point simulated for the same samples, and the sub-grid's interpolation compared with them at every grid point off the sub-grid.

| cell | condition | quantity | sub-grid | form | worst mean error off it (%) | worst std error off it (%) | std error at the check points (%) |
|---|---|---|---|---|---|---|---|
| sg13g2_dfrbp_1 | fresh | delay | 3x3 | difference, linear axes | 1.4 | 9 | 9 |
| sg13g2_dfrbp_1 | fresh | delay | 3x3 | ratio, log axes | 2.1 | 31 | 31 |
| sg13g2_dfrbp_1 | fresh | delay | 4x4 | difference, linear axes | 0.9 | 20 | nan |
| sg13g2_dfrbp_1 | fresh | delay | 4x4 | ratio, log axes | 1.0 | 23 | nan |
| sg13g2_dfrbp_1 | fresh | transition | 3x3 | difference, linear axes | 3.6 | 14 | 14 |
| sg13g2_dfrbp_1 | fresh | transition | 3x3 | ratio, log axes | 3.9 | 24 | 20 |
| sg13g2_dfrbp_1 | fresh | transition | 4x4 | difference, linear axes | 1.3 | 19 | nan |
| sg13g2_dfrbp_1 | fresh | transition | 4x4 | ratio, log axes | 1.5 | 15 | nan |
| sg13g2_dfrbp_1 | nominal_10y | delay | 3x3 | difference, linear axes | 4.0 | 11 | 11 |
| sg13g2_dfrbp_1 | nominal_10y | delay | 3x3 | ratio, log axes | 15.1 | 58 | 40 |
| sg13g2_dfrbp_1 | nominal_10y | delay | 4x4 | difference, linear axes | 2.8 | 4 | nan |
| sg13g2_dfrbp_1 | nominal_10y | delay | 4x4 | ratio, log axes | 5.5 | 15 | nan |
| sg13g2_dfrbp_1 | nominal_10y | transition | 3x3 | difference, linear axes | 9.3 | 14 | 14 |
| sg13g2_dfrbp_1 | nominal_10y | transition | 3x3 | ratio, log axes | 3.4 | 21 | 15 |
| sg13g2_dfrbp_1 | nominal_10y | transition | 4x4 | difference, linear axes | 5.3 | 16 | nan |
| sg13g2_dfrbp_1 | nominal_10y | transition | 4x4 | ratio, log axes | 1.9 | 12 | nan |
| sg13g2_inv_1 | fresh | delay | 3x3 | difference, linear axes | 3.2 | 55 | 25 |
| sg13g2_inv_1 | fresh | delay | 3x3 | ratio, log axes | 2.8 | 90 | 37 |
| sg13g2_inv_1 | fresh | delay | 4x4 | difference, linear axes | 2.9 | 36 | nan |
| sg13g2_inv_1 | fresh | delay | 4x4 | ratio, log axes | 2.5 | 62 | nan |
| sg13g2_inv_1 | fresh | delay | 5x5 | difference, linear axes | 2.7 | 26 | nan |
| sg13g2_inv_1 | fresh | delay | 5x5 | ratio, log axes | 2.1 | 40 | nan |
| sg13g2_inv_1 | fresh | delay | 6x6 | difference, linear axes | 2.8 | 20 | nan |
| sg13g2_inv_1 | fresh | delay | 6x6 | ratio, log axes | 2.4 | 29 | nan |
| sg13g2_inv_1 | fresh | transition | 3x3 | difference, linear axes | 1.1 | 4123 | 11 |
| sg13g2_inv_1 | fresh | transition | 3x3 | ratio, log axes | 2.3 | 4624 | 29 |
| sg13g2_inv_1 | fresh | transition | 4x4 | difference, linear axes | 1.0 | 3178 | nan |
| sg13g2_inv_1 | fresh | transition | 4x4 | ratio, log axes | 1.4 | 3575 | nan |
| sg13g2_inv_1 | fresh | transition | 5x5 | difference, linear axes | 0.8 | 1022 | nan |
| sg13g2_inv_1 | fresh | transition | 5x5 | ratio, log axes | 1.3 | 1303 | nan |
| sg13g2_inv_1 | fresh | transition | 6x6 | difference, linear axes | 0.7 | 1770 | nan |
| sg13g2_inv_1 | fresh | transition | 6x6 | ratio, log axes | 1.0 | 2245 | nan |
| sg13g2_inv_1 | nominal_10y | delay | 3x3 | difference, linear axes | 9.3 | 43 | 5 |
| sg13g2_inv_1 | nominal_10y | delay | 3x3 | ratio, log axes | 26.4 | 160 | 25 |
| sg13g2_inv_1 | nominal_10y | delay | 4x4 | difference, linear axes | 6.7 | 32 | nan |
| sg13g2_inv_1 | nominal_10y | delay | 4x4 | ratio, log axes | 18.8 | 92 | nan |
| sg13g2_inv_1 | nominal_10y | delay | 5x5 | difference, linear axes | 4.5 | 27 | nan |
| sg13g2_inv_1 | nominal_10y | delay | 5x5 | ratio, log axes | 10.7 | 57 | nan |
| sg13g2_inv_1 | nominal_10y | delay | 6x6 | difference, linear axes | 3.5 | 19 | nan |
| sg13g2_inv_1 | nominal_10y | delay | 6x6 | ratio, log axes | 8.0 | 35 | nan |
| sg13g2_inv_1 | nominal_10y | transition | 3x3 | difference, linear axes | 35.4 | 1479 | 4 |
| sg13g2_inv_1 | nominal_10y | transition | 3x3 | ratio, log axes | 79.9 | 4619 | 22 |
| sg13g2_inv_1 | nominal_10y | transition | 4x4 | difference, linear axes | 25.0 | 969 | nan |
| sg13g2_inv_1 | nominal_10y | transition | 4x4 | ratio, log axes | 55.4 | 2688 | nan |
| sg13g2_inv_1 | nominal_10y | transition | 5x5 | difference, linear axes | 19.4 | 460 | nan |
| sg13g2_inv_1 | nominal_10y | transition | 5x5 | ratio, log axes | 48.6 | 1104 | nan |
| sg13g2_inv_1 | nominal_10y | transition | 6x6 | difference, linear axes | 13.5 | 511 | nan |
| sg13g2_inv_1 | nominal_10y | transition | 6x6 | ratio, log axes | 29.2 | 960 | nan |
| sg13g2_nand2_1 | fresh | delay | 3x3 | difference, linear axes | 3.3 | 46 | 25 |
| sg13g2_nand2_1 | fresh | delay | 3x3 | ratio, log axes | 3.2 | 74 | 37 |
| sg13g2_nand2_1 | fresh | delay | 4x4 | difference, linear axes | 3.2 | 34 | nan |
| sg13g2_nand2_1 | fresh | delay | 4x4 | ratio, log axes | 3.1 | 48 | nan |
| sg13g2_nand2_1 | fresh | delay | 5x5 | difference, linear axes | 2.7 | 30 | nan |
| sg13g2_nand2_1 | fresh | delay | 5x5 | ratio, log axes | 2.6 | 42 | nan |
| sg13g2_nand2_1 | fresh | delay | 6x6 | difference, linear axes | 0.9 | 19 | nan |
| sg13g2_nand2_1 | fresh | delay | 6x6 | ratio, log axes | 0.8 | 24 | nan |
| sg13g2_nand2_1 | fresh | transition | 3x3 | difference, linear axes | 2.4 | 3319 | 13 |
| sg13g2_nand2_1 | fresh | transition | 3x3 | ratio, log axes | 3.0 | 3638 | 29 |
| sg13g2_nand2_1 | fresh | transition | 4x4 | difference, linear axes | 1.5 | 1800 | nan |
| sg13g2_nand2_1 | fresh | transition | 4x4 | ratio, log axes | 2.4 | 2151 | nan |
| sg13g2_nand2_1 | fresh | transition | 5x5 | difference, linear axes | 1.3 | 1803 | nan |
| sg13g2_nand2_1 | fresh | transition | 5x5 | ratio, log axes | 1.8 | 2240 | nan |
| sg13g2_nand2_1 | fresh | transition | 6x6 | difference, linear axes | 1.2 | 1373 | nan |
| sg13g2_nand2_1 | fresh | transition | 6x6 | ratio, log axes | 1.6 | 1673 | nan |
| sg13g2_nand2_1 | nominal_10y | delay | 3x3 | difference, linear axes | 9.2 | 47 | 6 |
| sg13g2_nand2_1 | nominal_10y | delay | 3x3 | ratio, log axes | 31.6 | 148 | 26 |
| sg13g2_nand2_1 | nominal_10y | delay | 4x4 | difference, linear axes | 6.3 | 34 | nan |
| sg13g2_nand2_1 | nominal_10y | delay | 4x4 | ratio, log axes | 16.4 | 82 | nan |
| sg13g2_nand2_1 | nominal_10y | delay | 5x5 | difference, linear axes | 4.5 | 27 | nan |
| sg13g2_nand2_1 | nominal_10y | delay | 5x5 | ratio, log axes | 12.8 | 57 | nan |
| sg13g2_nand2_1 | nominal_10y | delay | 6x6 | difference, linear axes | 4.5 | 18 | nan |
| sg13g2_nand2_1 | nominal_10y | delay | 6x6 | ratio, log axes | 7.4 | 31 | nan |
| sg13g2_nand2_1 | nominal_10y | transition | 3x3 | difference, linear axes | 32.0 | 1124 | 4 |
| sg13g2_nand2_1 | nominal_10y | transition | 3x3 | ratio, log axes | 78.0 | 3337 | 20 |
| sg13g2_nand2_1 | nominal_10y | transition | 4x4 | difference, linear axes | 21.9 | 1368 | nan |
| sg13g2_nand2_1 | nominal_10y | transition | 4x4 | ratio, log axes | 50.8 | 2941 | nan |
| sg13g2_nand2_1 | nominal_10y | transition | 5x5 | difference, linear axes | 18.1 | 919 | nan |
| sg13g2_nand2_1 | nominal_10y | transition | 5x5 | ratio, log axes | 39.5 | 1692 | nan |
| sg13g2_nand2_1 | nominal_10y | transition | 6x6 | difference, linear axes | 11.3 | 124 | nan |
| sg13g2_nand2_1 | nominal_10y | transition | 6x6 | ratio, log axes | 27.8 | 437 | nan |

## Sample file

reports/statistical_sample.lib holds sg13g2_nand2_1 from provisional/ixtrap_sg13g2_tt_0p456V_25C_lvf_fresh.lib, a provisional file that does not ship.

## Budget

The budget is 75 core-minutes per supply and condition: ci fresh at 0.456 V: 255.8; ci nominal_10y at 0.456 V: 158.7; full fresh at 0.456 V: 255.8; full fresh at 0.684 V: 225.9.
