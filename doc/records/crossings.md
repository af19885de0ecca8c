# Short benches at the crossings of the ranges

The sign-off corners slow_cold and fast_hot pair slow devices with the cold end and the low
supplies, and fast devices with the hot end and the high supplies. The crossings pair them the
other way, set the passives against the devices, and split VDD from VDDH. Each bench ran once
at each crossing without mismatch, by
`signoff sim doc/records/crossings.toml BENCH --corner CROSSING --samples 0`. This record is
not a sign-off, and CI does not run it.

The record was written by `make crossings` from the run started 2026-12-25 00:52 UTC. The
48 runs took 1136 CPU seconds in all, one run at a time.

## 1 Crossings

The crossing corners are listed below, with the reasons in `doc/records/crossings.toml`.

| Crossing | Process | VDD (V) | VDDH (V) | Temperature (C) | Resistors and capacitors |
|---|---|---|---|---|---|
| ss_cold_high | ss | 1.98 | 3.6 | 0 | high |
| ff_hot_low | ff | 1.62 | 3.0 | 70 | low |
| ss_cold_rclow | ss | 1.62 | 3.0 | 0 | low |
| ff_hot_rchigh | ff | 1.98 | 3.6 | 70 | high |
| tt_vdd_high | tt | 1.98 | 3.0 | 27 | typical |
| tt_vddh_high | tt | 1.62 | 3.6 | 27 | typical |
| sf_cold_vddh_high | sf | 1.62 | 3.6 | 0 | typical |
| fs_hot_vdd_high | fs | 1.98 | 3.0 | 70 | typical |

## 2 Results

Each table gives every figure that a bench printed at each crossing, with the limit of the
sign-off row on that figure. A figure outside its limit is marked missed, and a figure with a
limit that a run did not print is marked not printed. Each row holds at its own corners and
conditions, listed under each table, and at a crossing the one nominal figure is held to the
same limit.

### 2.1 snm

The snm bench printed the figures below (schematic of bitcell).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | tt_vdd_high | tt_vddh_high | sf_cold_vddh_high | fs_hot_vdd_high |
|---|---|---|---|---|---|---|---|---|---|
| Run | | ok | ok | ok | ok | ok | ok | ok | ok |
| hold_snm_upper_mv |  | 404.03 | 252.53 | 312.75 | 350.17 | 380.29 | 284.6 | 295.29 | 290.46 |
| hold_snm_lower_mv |  | 404.03 | 252.53 | 312.75 | 350.17 | 380.29 | 284.6 | 295.29 | 290.46 |
| hold_snm_mv | at least 90 mV | 404.03 | 252.53 | 312.75 | 350.17 | 380.29 | 284.6 | 295.29 | 290.46 |
| CPU (s) | | 4.437 | 4.248 | 4.715 | 4.012 | 4.218 | 3.982 | 4.04 | 3.215 |

Sign-off rows on these figures:

- `hold_snm` (snm.hold_snm_mv): at least 90 mV, 3sigma of 30 samples, at {vdd = 1.62, temp = [0, 70]}, corners ["tt", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]

### 2.2 stability

The stability bench printed the figures below (schematic of nbias, midref, holder, bitcell).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | tt_vdd_high | tt_vddh_high | sf_cold_vddh_high | fs_hot_vdd_high |
|---|---|---|---|---|---|---|---|---|---|
| Run | | ok | ok | ok | ok | ok | ok | ok | ok |
| cells_held |  | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| iq_active_ua |  | 30.143 | 16.857 | 12.19 | 35.722 | 30.384 | 15.371 | 12.709 | 33.88 |
| iq_sleep_pa |  | 3.6914 | 446.72 | 3.0718 | 579.28 | 28.637 | 25.254 | 27.018 | 84.659 |
| fu |  | 0.34046..8.4836e+05 | 33.907..7.2527e+05 | 0.34611..6.9443e+05 | 35.753..8.0567e+05 | 2.5108..9.058e+05 | 2.2077..6.5721e+05 | 2.6766..6.3389e+05 | 1.7188..8.4971e+05 |
| phase |  | -99.053..-93.778 | -100.83..-94.644 | -102.59..-95.289 | -99.563..-93.68 | -101.5..-94.252 | -102.28..-93.723 | -103.54..-94.097 | -94.385..-87.372 |
| pm_sleep_deg |  | 80.947 | 79.166 | 77.41 | 80.437 | 78.503 | 77.723 | 76.46 | 92.628 |
| fu_sleep_hz |  | 0.34046 | 33.907 | 0.34611 | 35.753 | 2.5108 | 2.2077 | 2.6766 | 1.7188 |
| dc_gain_sleep |  | 14.339 | 53.165 | 34.22 | 56.363 | 44.203 | 55.43 | 48.503 | 20.793 |
| pm_active_deg_tib00 |  | 86.112 | 85.356 | 84.711 | 86.32 | 85.035 | 86.277 | 85.903 | 85.738 |
| fu_active_hz_tib00 |  | 4.2779e+05 | 3.1525e+05 | 2.9131e+05 | 4.1984e+05 | 4.6821e+05 | 2.7976e+05 | 2.628e+05 | 4.4765e+05 |
| pm_active_deg_tib01 |  | 85.994 | 84.854 | 84.462 | 86.055 | 85.159 | 85.751 | 85.52 | 85.615 |
| fu_active_hz_tib01 |  | 6.2329e+05 | 4.9851e+05 | 4.6742e+05 | 6.0729e+05 | 6.7833e+05 | 4.4502e+05 | 4.2373e+05 | 6.4503e+05 |
| pm_active_deg_tib10 |  | 86.081 | 84.785 | 84.481 | 86.136 | 85.451 | 85.579 | 85.387 | 85.817 |
| fu_active_hz_tib10 |  | 7.5288e+05 | 6.2712e+05 | 5.9542e+05 | 7.231e+05 | 8.1011e+05 | 5.636e+05 | 5.4194e+05 | 7.6565e+05 |
| pm_active_deg_tib11 |  | 86.222 | 84.828 | 84.584 | 86.293 | 85.748 | 85.528 | 85.365 | 86.082 |
| fu_active_hz_tib11 |  | 8.4836e+05 | 7.2527e+05 | 6.9443e+05 | 8.0567e+05 | 9.058e+05 | 6.5721e+05 | 6.3389e+05 | 8.4971e+05 |
| pm_min_deg | at least 45 deg | 80.947 | 79.166 | 77.41 | 80.437 | 78.503 | 77.723 | 76.46 | 85.615 |
| peak |  | 0.0030733..0.0077136 | 0.0042276..0.0081095 | 0.0033694..0.0065441 | 0.0041671..0.0094107 | 0.0036855..0.0084189 | 0.0037409..0.0070888 | 0.0034153..0.0063488 | 0.0024671..0.0096254 |
| tnear |  | 8.8329e-07..1.738 | 1.1201e-06..0.017033 | 1.1978e-06..1.7052 | 9.0692e-07..0.016187 | 8.1682e-07..0.23386 | 1.2514e-06..0.26613 | 1.3176e-06..0.22041 | 8.5538e-07..0.30282 |
| trough |  | -1.407e-05..-4.6592e-06 | -8.238e-06..-6.1002e-07 | -1.3319e-05..-5.4229e-06 | -7.2407e-06..-4.4265e-08 | -5.0492e-06..-4.9864e-06 | -1.0982e-05..-6.8315e-06 | -3.0233e-05..-6.0177e-06 | -6.1388e-06..-2.4529e-07 |
| overshoot_sleep_pct | at most 10 % | 0.4578 | 0.014429 | 0.3953 | 0.0010623 | 0.137 | 0.29357 | 0.88523 | 0.0099425 |
| step_sleep_mv |  | 3.0733 | 4.2276 | 3.3694 | 4.1671 | 3.6855 | 3.7409 | 3.4153 | 2.4671 |
| settled_sleep_mv |  | 0.36202 | 0.11271 | 0.12737 | 0.10882 | 0.12686 | 0.11379 | 0.10221 | 0.12545 |
| overshoot_active_pct | at most 10 % | 0.060402 | 0.10158 | 0.082867 | 0.076941 | 0.059228 | 0.096371 | 0.094784 | 0.063777 |
| step_active_mv |  | 7.7136 | 8.1095 | 6.5441 | 9.4107 | 8.4189 | 7.0888 | 6.3488 | 9.6254 |
| settled_active_mv |  | 0.083468 | 0.085167 | 0.07169 | 0.099584 | 0.10141 | 0.070612 | 0.06419 | 0.1146 |
| CPU (s) | | 25.312 | 19.529 | 49.941 | 24.467 | 38.77 | 27.955 | 31.23 | 13.382 |

Sign-off rows on these figures:

- `holder_phase_margin` (stability.pm_min_deg): at least 45 deg, every corner
- `holder_stability_sleep` (stability.overshoot_sleep_pct): at most 10 %, every corner
- `holder_stability_active` (stability.overshoot_active_pct): at most 10 %, every corner

### 2.3 midop

The midop bench printed the figures below (schematic of nbias, midref, holder, bitcell).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | tt_vdd_high | tt_vddh_high | sf_cold_vddh_high | fs_hot_vdd_high |
|---|---|---|---|---|---|---|---|---|---|
| Run | | ok | ok | ok | ok | ok | ok | ok | ok |
| cells_held |  | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| mid_sleep_mv | -75 to 75 mV | 9.816 | 1.2873 | 4.0064 | 3.025 | 3.7418 | 1.755 | 3.613 | 2.4585 |
| mid_active_mv | -75 to 75 mV | -13.637 | -11.062 | -7.3398 | -17.945 | -18.099 | -7.7057 | -5.2377 | -21.994 |
| ref_sleep_mv |  | -9.213e-05 | -0.00026076 | -0.0057155 | -0.00011954 | -0.00011492 | -0.010655 | -0.028922 | -0.00011455 |
| iq_sleep_pa |  | 3.6914 | 446.72 | 3.0718 | 579.28 | 28.637 | 25.254 | 27.018 | 84.659 |
| iq_active_ua |  | 30.143 | 16.857 | 12.19 | 35.722 | 30.384 | 15.371 | 12.709 | 33.88 |
| CPU (s) | | 3.187 | 2.062 | 4.714 | 2.058 | 3.719 | 2.029 | 4.387 | 1.944 |

Sign-off rows on these figures:

- `mid_sleep_holder_mismatch` (midop.mid_sleep_mv): -75 to 75 mV, 3sigma of 20 samples, corners ["tt", "slow_cold", "fs_hot"]
- `mid_active_holder_mismatch` (midop.mid_active_mv): -75 to 75 mV, 3sigma of 20 samples, corners ["tt", "slow_cold", "fs_hot"]

### 2.4 startup

The startup bench printed the figures below (schematic of nbias, midref, holder).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | tt_vdd_high | tt_vddh_high | sf_cold_vddh_high | fs_hot_vdd_high |
|---|---|---|---|---|---|---|---|---|---|
| Run | | ok | ok | ok | ok | ok | ok | ok | ok |
| ifinal |  | -3.847e-12 | -4.8158e-10 | -3.6433e-12 | -6.0632e-10 | -3.0759e-11 | -2.8675e-11 | -3.3594e-11 | -6.0548e-11 |
| iearly |  | -3.8554e-12 | -4.8158e-10 | -3.6541e-12 | -6.0632e-10 | -3.076e-11 | -2.8675e-11 | -3.3594e-11 | -6.055e-11 |
| tset |  | 0.00089478 | 1.9609e-05 | 0.00096206 | 1.765e-05 | 0.0001365 | 0.00014784 | 0.00010695 | 9.7004e-05 |
| i_bias_pa |  | 3.847 | 481.58 | 3.6433 | 606.32 | 30.759 | 28.675 | 33.594 | 60.548 |
| drift_pct |  | 0.21742 | 0.00014535 | 0.29742 | 0.00018142 | 0.0035111 | 0.00045335 | 0.00011907 | 0.0032701 |
| t_start_us | at most 1000 us | 894.78 | 19.609 | 962.06 | 17.65 | 136.5 | 147.84 | 106.95 | 97.004 |
| CPU (s) | | 4.419 | 4.112 | 3.03 | 4.018 | 3.147 | 3.165 | 2.657 | 7.166 |

Sign-off rows on these figures:

- `bias_startup` (startup.t_start_us): at most 1000 us, every corner

### 2.5 leakage

The leakage bench printed the figures below (schematic of nbias, midref, holder, bitcell).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | tt_vdd_high | tt_vddh_high | sf_cold_vddh_high | fs_hot_vdd_high |
|---|---|---|---|---|---|---|---|---|---|
| Run | | ok | ok | ok | ok | ok | ok | ok | ok |
| istack |  | -4.6792e-11 | -6.4068e-08 | -1.0396e-11 | -6.9717e-08 | -5.2176e-10 | -3.7067e-10 | -7.6073e-11 | -2.2392e-07 |
| iplain |  | -5.8986e-12 | -1.7149e-07 | -2.5047e-12 | -1.9212e-07 | -9.797e-10 | -8.6156e-10 | -6.1931e-11 | -6.0229e-07 |
| vmid_end |  | 0.99972 | 0.81122 | 0.81402 | 0.99291 | 0.99372 | 0.81175 | 0.81363 | 0.99147 |
| i_stack_na |  | 0.046792 | 64.068 | 0.010396 | 69.717 | 0.52176 | 0.37067 | 0.076073 | 223.92 |
| i_plain_na |  | 0.0058986 | 171.5 | 0.0025047 | 192.12 | 0.9797 | 0.86156 | 0.061931 | 602.29 |
| cells_held |  | 512 | 512 | 512 | 512 | 512 | 512 | 512 | 512 |
| ratio | at most 0.5 | 7.9328 missed | 0.37359 | 4.1508 missed | 0.36288 | 0.53257 missed | 0.43023 | 1.2283 missed | 0.37177 |
| CPU (s) | | 134.014 | 57.185 | 177.638 | 72.8 | 140.552 | 85.63 | 54.868 | 54.607 |

Sign-off rows on these figures:

- `leakage_ratio` (leakage.ratio): at most 0.5, at {temp = [27, 70]}, corners ["tt"]

### 2.6 column

The column bench printed the figures below (configured netlists, column extracted by Magic).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | tt_vdd_high | tt_vddh_high | sf_cold_vddh_high | fs_hot_vdd_high |
|---|---|---|---|---|---|---|---|---|---|
| Run | | ok | ok | ok | ok | ok | ok | ok | ok |
| va_bl0 |  | 3.6298 | 3.0208 | 3.0086 | 3.6364 | 3.0136 | 3.644 | 3.6378 | 3.0215 |
| vb_bl0 |  | 3.4102 | 2.8138 | 2.7957 | 3.4138 | 2.7948 | 3.425 | 3.4179 | 2.8078 |
| q_bl0 |  | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 |
| va_blb0 |  | 3.6227 | 3.0012 | 3.0003 | 3.6291 | 3.0059 | 3.6331 | 3.6183 | 3.0157 |
| vb_blb0 |  | 3.4058 | 2.7747 | 2.7829 | 3.4014 | 2.7854 | 3.4091 | 3.3928 | 2.8016 |
| q_blb0 |  | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 |
| va_bl1 |  | 1.8375 | 1.5178 | 1.5131 | 1.847 | 1.5323 | 1.8364 | 1.817 | 1.5436 |
| vb_bl1 |  | 1.6148 | 1.3008 | 1.2998 | 1.624 | 1.3132 | 1.6174 | 1.6013 | 1.3295 |
| q_bl1 |  | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 |
| va_blb1 |  | 1.8291 | 1.5146 | 1.504 | 1.8382 | 1.5217 | 1.8267 | 1.8162 | 1.5348 |
| vb_blb1 |  | 1.6091 | 1.3021 | 1.2859 | 1.6096 | 1.3008 | 1.6024 | 1.5932 | 1.3179 |
| q_blb1 |  | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 | 2e-15 |
| c_bl0_ff |  | 9.1078 | 9.6634 | 9.3928 | 8.9834 | 9.1396 | 9.1298 | 9.0972 | 9.3551 |
| c_blb0_ff |  | 9.2213 | 8.828 | 9.2006 | 8.7811 | 9.0724 | 8.9274 | 8.8658 | 9.3388 |
| c_bl1_ff |  | 8.9828 | 9.2185 | 9.3762 | 8.9671 | 9.1307 | 9.1355 | 9.2725 | 9.3422 |
| c_blb1_ff |  | 9.0916 | 9.4134 | 9.1699 | 8.75 | 9.0535 | 8.9168 | 8.9672 | 9.2243 |
| c_bitline_ff | at most 159 fF | 9.2213 | 9.6634 | 9.3928 | 8.9834 | 9.1396 | 9.1355 | 9.2725 | 9.3551 |
| CPU (s) | | 4.853 | 4.907 | 5.09 | 5.613 | 3.948 | 5.227 | 4.782 | 5.211 |

Sign-off rows on these figures:

- `bitline_load` (column.c_bitline_ff): at most 159 fF, every corner

## 3 Failed runs and missed limits

The following runs failed or missed a limit.

- leakage.ratio = 7.9328 at ss_cold_high, limit at most 0.5
- leakage.ratio = 4.1508 at ss_cold_rclow, limit at most 0.5
- leakage.ratio = 0.53257 at tt_vdd_high, limit at most 0.5
- leakage.ratio = 1.2283 at sf_cold_vddh_high, limit at most 0.5
