# Short benches at the crossings of the ranges

The sign-off corners slow_cold and fast_hot pair slow devices with the cold end and the low
supplies, and fast devices with the hot end and the high supplies. The crossings pair them the
other way, set the passives against the devices, and split VDD from VDDH. Each bench ran once
at each crossing without mismatch, by
`signoff sim doc/records/crossings.toml BENCH --corner CROSSING --samples 0`. This record is
not a sign-off, and CI does not run it.

The record was written by `make crossings` from the run started 2026-12-24 23:22 UTC. The
48 runs took 1949 CPU seconds in all, one run at a time.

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
| CPU (s) | | 3.687 | 4.285 | 4.324 | 4.242 | 3.427 | 4.546 | 3.777 | 3.128 |

Sign-off rows on these figures:

- `hold_snm` (snm.hold_snm_mv): at least 90 mV, 3sigma of 30 samples, at {vdd = 1.62, temp = [0, 70]}, corners ["tt", "slow_cold", "fast_hot", "sf_cold", "fs_hot"]

### 2.2 stability

The stability bench printed the figures below (schematic of nbias, midref, holder, bitcell).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | tt_vdd_high | tt_vddh_high | sf_cold_vddh_high | fs_hot_vdd_high |
|---|---|---|---|---|---|---|---|---|---|
| Run | | ok | ok | ok | ok | ok | ok | ok | ok |
| cells_held |  | 16 | 16 | 16 | 16 | 16 | 16 | 16 | 16 |
| iq_active_ua |  | 15.684 | 8.9007 | 6.3836 | 18.917 | 15.754 | 8.1343 | 6.755 | 17.62 |
| iq_sleep_pa |  | 3.8386 | 476.36 | 3.2192 | 611.64 | 30.373 | 26.924 | 27.497 | 73.521 |
| fu |  | 0.3434..6.1113e+05 | 34.059..4.8779e+05 | 0.34725..4.5758e+05 | 35.968..5.9826e+05 | 2.5224..6.6399e+05 | 2.2105..4.3813e+05 | 2.6776..4.211e+05 | 2.0988..6.2815e+05 |
| phase |  | -100.54..-98.623 | -102.84..-100.19 | -103.16..-101.73 | -100.44..-99.004 | -101.98..-100.77 | -101.41..-99.45 | -103.31..-100.12 | -101.3..-89.272 |
| pm_sleep_deg |  | 81.377 | 79.813 | 78.055 | 80.859 | 79.227 | 78.586 | 76.687 | 90.728 |
| fu_sleep_hz |  | 0.3434 | 34.059 | 0.34725 | 35.968 | 2.5224 | 2.2105 | 2.6776 | 2.0988 |
| dc_gain_sleep |  | 14.014 | 50.19 | 32.805 | 53.925 | 41.927 | 52.062 | 47.755 | 20.973 |
| pm_active_deg_tib00 |  | 80.459 | 79.335 | 78.271 | 80.996 | 78.774 | 80.55 | 79.879 | 79.992 |
| fu_active_hz_tib00 |  | 2.6647e+05 | 1.8173e+05 | 1.6712e+05 | 2.6306e+05 | 2.9058e+05 | 1.6277e+05 | 1.5343e+05 | 2.7677e+05 |
| pm_active_deg_tib01 |  | 79.753 | 78.079 | 77.499 | 79.994 | 78.144 | 79.548 | 79.11 | 78.98 |
| fu_active_hz_tib01 |  | 4.1877e+05 | 3.083e+05 | 2.8521e+05 | 4.1311e+05 | 4.566e+05 | 2.7592e+05 | 2.6216e+05 | 4.3543e+05 |
| pm_active_deg_tib10 |  | 79.509 | 77.486 | 77.056 | 79.664 | 78.016 | 78.994 | 78.669 | 78.704 |
| fu_active_hz_tib10 |  | 5.2735e+05 | 4.0681e+05 | 3.7987e+05 | 5.1824e+05 | 5.7361e+05 | 3.6493e+05 | 3.4829e+05 | 5.4612e+05 |
| pm_active_deg_tib11 |  | 79.458 | 77.164 | 76.844 | 79.56 | 78.056 | 78.668 | 78.363 | 78.707 |
| fu_active_hz_tib11 |  | 6.1114e+05 | 4.8779e+05 | 4.5758e+05 | 5.9826e+05 | 6.6399e+05 | 4.3813e+05 | 4.211e+05 | 6.2815e+05 |
| pm_min_deg | at least 45 deg | 79.458 | 77.164 | 76.844 | 79.56 | 78.016 | 78.586 | 76.687 | 78.704 |
| peak |  | 0.0030991..0.0071247 | 0.0042627..0.0078068 | 0.00341..0.0063435 | 0.0042036..0.008646 | 0.0037271..0.0077909 | 0.0037886..0.0068361 | 0.0034248..0.0061676 | 0.0018584..0.0088325 |
| trough |  | -0.00036494..-0.00010419 | -0.00011812..-0.00011108 | -0.00015178..-9.8074e-05 | -0.00011947..-0.00011302 | -0.00013362..-0.00011376 | -0.00010985..-9.883e-05 | -0.00010867..-9.387e-05 | -0.00012539..-8.8748e-05 |
| overshoot_sleep_pct | at most 10 % | 11.776 missed | 2.771 | 4.451 | 2.6886 | 3.5852 | 2.8996 | 3.1729 | 4.7754 |
| step_sleep_mv |  | 3.0991 | 4.2626 | 3.41 | 4.2036 | 3.7271 | 3.7886 | 3.4248 | 1.8584 |
| settled_sleep_mv |  | 0.35888 | 0.11876 | 0.13379 | 0.11303 | 0.13362 | 0.1188 | 0.10872 | 0.092497 |
| overshoot_active_pct | at most 10 % | 1.4623 | 1.4229 | 1.5461 | 1.3818 | 1.4602 | 1.4457 | 1.522 | 1.4196 |
| step_active_mv |  | 7.1247 | 7.8068 | 6.3435 | 8.646 | 7.7909 | 6.8361 | 6.1676 | 8.8325 |
| settled_active_mv |  | 0.10419 | 0.11386 | 0.10023 | 0.11947 | 0.11377 | 0.10135 | 0.093872 | 0.12539 |
| CPU (s) | | 25.289 | 10.199 | 30.622 | 10.068 | 32.241 | 18.623 | 39.918 | 11.076 |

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
| mid_sleep_mv | -75 to 75 mV | 7.4592 | -4.5096 | 0.91594 | -1.4746 | -0.54651 | -3.0656 | 2.4771 | -13.597 |
| mid_active_mv | -75 to 75 mV | -7.5694 | -7.1851 | -5.4238 | -9.6395 | -10.841 | -4.3884 | -2.6103 | -12.872 |
| ref_sleep_mv |  | -0.00068856 | -0.00025391 | -0.020907 | -6.8991e-05 | -9.9394e-05 | -0.010876 | -0.02574 | -0.00013221 |
| iq_sleep_pa |  | 3.8386 | 476.36 | 3.2192 | 611.64 | 30.373 | 26.924 | 27.497 | 73.521 |
| iq_active_ua |  | 15.684 | 8.9007 | 6.3836 | 18.917 | 15.754 | 8.1343 | 6.755 | 17.62 |
| CPU (s) | | 3.985 | 2.322 | 5.007 | 2.023 | 3.668 | 2.41 | 5.067 | 2.069 |

Sign-off rows on these figures:

- `mid_sleep_holder_mismatch` (midop.mid_sleep_mv): -75 to 75 mV, 3sigma of 20 samples, corners ["tt", "slow_cold", "fs_hot"]
- `mid_active_holder_mismatch` (midop.mid_active_mv): -75 to 75 mV, 3sigma of 20 samples, corners ["tt", "slow_cold", "fs_hot"]

### 2.4 startup

The startup bench printed the figures below (schematic of nbias, midref, holder).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | tt_vdd_high | tt_vddh_high | sf_cold_vddh_high | fs_hot_vdd_high |
|---|---|---|---|---|---|---|---|---|---|
| Run | | ok | ok | ok | ok | ok | ok | ok | ok |
| ifinal |  | -3.8472e-12 | -4.8158e-10 | -3.6433e-12 | -6.0632e-10 | -3.076e-11 | -2.8675e-11 | -3.3594e-11 | -6.0548e-11 |
| iearly |  | -3.8556e-12 | -4.8158e-10 | -3.6542e-12 | -6.0632e-10 | -3.0761e-11 | -2.8675e-11 | -3.3594e-11 | -6.055e-11 |
| tset |  | 0.00089492 | 1.9335e-05 | 0.00096198 | 1.7742e-05 | 0.00013646 | 0.00014784 | 0.00010695 | 9.6966e-05 |
| i_bias_pa |  | 3.8472 | 481.58 | 3.6433 | 606.32 | 30.76 | 28.675 | 33.594 | 60.548 |
| drift_pct |  | 0.21883 | 0.00012459 | 0.29778 | 0.00018142 | 0.0035436 | 0.00041848 | 0.00023814 | 0.0032701 |
| t_start_us | at most 1000 us | 894.92 | 19.335 | 961.98 | 17.742 | 136.46 | 147.84 | 106.95 | 96.966 |
| CPU (s) | | 3.243 | 4.416 | 3.094 | 4.912 | 3.683 | 3.953 | 3.429 | 4.31 |

Sign-off rows on these figures:

- `bias_startup` (startup.t_start_us): at most 1000 us, every corner

### 2.5 leakage

The leakage bench printed the figures below (schematic of nbias, midref, holder, bitcell).

| Figure | Limit | ss_cold_high | ff_hot_low | ss_cold_rclow | ff_hot_rchigh | tt_vdd_high | tt_vddh_high | sf_cold_vddh_high | fs_hot_vdd_high |
|---|---|---|---|---|---|---|---|---|---|
| Run | | ok | ok | ok | ok | ok | ok | ok | ok |
| istack |  | -4.2934e-11 | -6.4128e-08 | -8.5871e-08 | -6.9752e-08 | -5.2753e-10 | -3.7114e-10 | -1.8277e-07 | -2.247e-07 |
| iplain |  | -3.91e-12 | -1.715e-07 | -5.8355e-12 | -1.9212e-07 | -9.7753e-10 | -8.6443e-10 | -6.499e-11 | -6.0229e-07 |
| vmid_end |  | 0.99745 | 0.80572 | 0.81 | 0.98858 | 0.98618 | 0.80694 | 0.81016 | 0.97873 |
| i_stack_na |  | 0.042934 | 64.128 | 85.871 | 69.752 | 0.52753 | 0.37114 | 182.78 | 224.7 |
| i_plain_na |  | 0.00391 | 171.5 | 0.0058355 | 192.12 | 0.97753 | 0.86443 | 0.06499 | 602.29 |
| cells_held |  | 512 | 512 | 256 | 512 | 256 | 512 | 256 | 512 |
| ratio | at most 0.5 | 10.981 missed | 0.37392 | not printed | 0.36306 | not printed | 0.42934 | not printed | 0.37307 |
| CPU (s) | | 55.523 | 81.453 | 165.261 | 67.982 | 732.43 | 81.357 | 406.876 | 52.232 |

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
| CPU (s) | | 5.109 | 4.938 | 5.328 | 5.223 | 4.963 | 4.664 | 4.146 | 4.338 |

Sign-off rows on these figures:

- `bitline_load` (column.c_bitline_ff): at most 159 fF, every corner

## 3 Failed runs and missed limits

The following runs failed or missed a limit.

- stability.overshoot_sleep_pct = 11.776 at ss_cold_high, limit at most 10 %
- leakage.ratio = 10.981 at ss_cold_high, limit at most 0.5
- leakage.ratio was not printed at ss_cold_rclow, limit at most 0.5
- leakage.ratio was not printed at tt_vdd_high, limit at most 0.5
- leakage.ratio was not printed at sf_cold_vddh_high, limit at most 0.5
