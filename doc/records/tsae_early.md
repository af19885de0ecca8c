# Reads at the earliest sense strobe

Written by `make tsae-early` from the run started 2026-12-25 15:48 UTC. The access bench ran with
TSAE at 00 and 20 seeded mismatch samples at each corner of `doc/records/tsae_early.toml`, by
`signoff sim doc/records/tsae_early.toml access --corner CORNER --samples 20 -j 2` (schematic
leaves, extracted column). Each section gives signoff's own lines, then each sample's figures
as its ngspice log printed them. This record is not a sign-off, and CI does not run it.

## tt

```
access tt mismatch: vdd_at=1.8, vstk_at=3.3, vmid_at=1.65, s1=1.8, s3=9.1019e-07..1.6701e-06(sigma 1.92e-07), s5=1.8, s7=1.8..1.8(sigma 2.15e-06), s9=9.0953e-07..1.6694e-06(sigma 1.92e-07), s11=1.8..1.8(sigma 4.44e-07), s13=1.8, s15=9.1018e-07..1.6701e-06(sigma 1.92e-07), w3=2.5117e-07..2.5121e-07(sigma 1.06e-11), q3=2.53e-07..2.531e-07(sigma 2.39e-11), w5=3.5117e-07..3.5121e-07(sigma 1.06e-11), q5=3.5288e-07..3.53e-07(sigma 3.38e-11), w9=5.5091e-07..5.5094e-07(sigma 8.57e-12), q9=5.5188e-07..5.5192e-07(sigma 1.06e-11), w11=6.5092e-07..6.5094e-07(sigma 8.64e-12), q11=6.5179e-07..6.5183e-07(sigma 9.75e-12), q_up=9.7833e-13..9.8924e-13(sigma 3.83e-15), q_lo=3.5694e-13..3.635e-13(sigma 1.72e-15), qu_col=3.0654e-14..3.1239e-14(sigma 1.73e-16), qu_cell=3.0775e-13..3.1001e-13(sigma 5.4e-16), qu_pre=-3.2086e-13..-3.1803e-13(sigma 9.01e-16), qu_sa=3.4248e-13..3.4597e-13(sigma 9e-16), qu_wd=-6.1194e-16..-3.0298e-16(sigma 7.98e-17), qu_row=-6.75e-16..1.2439e-15(sigma 5.61e-16), qu_lsae=2.5199e-13..2.5942e-13(sigma 2.16e-15), qu_lpre=2.1004e-13..2.1777e-13(sigma 1.49e-15), qu_lwle=1.4543e-13..1.528e-13(sigma 1.69e-15) and 145 more
row read_mismatch_tsae_early, met on the schematic: 0 bits (at most 0) at tt sample 1; 20 values from 0 to 0
Not a sign-off. Schematic of ctl, lsu, sky130_fd_sc_hd__and2_4, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__inv_1 and 11 more; runs in build/tsae_early/tt/spec

sample 1: errors = 0 t_access_ns = 1.8941 split_sae_hi_mv = 1659.5 split_sae_lo_mv = 1662.95 
sample 2: errors = 0 t_access_ns = 1.8502 split_sae_hi_mv = 1656.79 split_sae_lo_mv = 1680.92 
sample 3: errors = 0 t_access_ns = 1.824 split_sae_hi_mv = 1659.14 split_sae_lo_mv = 1671.31 
sample 4: errors = 0 t_access_ns = 1.8449 split_sae_hi_mv = 1658.47 split_sae_lo_mv = 1661.7 
sample 5: errors = 0 t_access_ns = 1.8369 split_sae_hi_mv = 1656.95 split_sae_lo_mv = 1662.46 
sample 6: errors = 0 t_access_ns = 1.8521 split_sae_hi_mv = 1656.54 split_sae_lo_mv = 1672.31 
sample 7: errors = 0 t_access_ns = 1.8556 split_sae_hi_mv = 1656.64 split_sae_lo_mv = 1679.19 
sample 8: errors = 0 t_access_ns = 1.7977 split_sae_hi_mv = 1657.37 split_sae_lo_mv = 1671.17 
sample 9: errors = 0 t_access_ns = 1.8655 split_sae_hi_mv = 1658.04 split_sae_lo_mv = 1664.02 
sample 10: errors = 0 t_access_ns = 1.8381 split_sae_hi_mv = 1655.83 split_sae_lo_mv = 1670.06 
sample 11: errors = 0 t_access_ns = 1.9044 split_sae_hi_mv = 1658.76 split_sae_lo_mv = 1667.43 
sample 12: errors = 0 t_access_ns = 1.8964 split_sae_hi_mv = 1659.49 split_sae_lo_mv = 1661.25 
sample 13: errors = 0 t_access_ns = 1.847 split_sae_hi_mv = 1657.45 split_sae_lo_mv = 1671.19 
sample 14: errors = 0 t_access_ns = 1.8239 split_sae_hi_mv = 1658.11 split_sae_lo_mv = 1662.77 
sample 15: errors = 0 t_access_ns = 1.8424 split_sae_hi_mv = 1658.46 split_sae_lo_mv = 1671.59 
sample 16: errors = 0 t_access_ns = 1.8293 split_sae_hi_mv = 1659.81 split_sae_lo_mv = 1679.75 
sample 17: errors = 0 t_access_ns = 1.8784 split_sae_hi_mv = 1656.42 split_sae_lo_mv = 1684.23 
sample 18: errors = 0 t_access_ns = 1.8526 split_sae_hi_mv = 1658.42 split_sae_lo_mv = 1671.3 
sample 19: errors = 0 t_access_ns = 1.8326 split_sae_hi_mv = 1658.31 split_sae_lo_mv = 1658.33 
sample 20: errors = 0 t_access_ns = 1.87 split_sae_hi_mv = 1658.71 split_sae_lo_mv = 1676.58 
```

## tt_vdd_high_vddh_low

```
access tt_vdd_high_vddh_low mismatch: vdd_at=1.98, vstk_at=3, vmid_at=1.5, s1=1.98, s3=1.2714e-06..2.2519e-06(sigma 2.49e-07), s5=1.98, s7=1.98, s9=1.2714e-06..2.2513e-06(sigma 2.49e-07), s11=1.98, s13=1.98..1.98(sigma 2.24e-07), s15=1.272e-06..2.2509e-06(sigma 2.49e-07), w3=2.511e-07..2.5113e-07(sigma 9.25e-12), q3=2.5301e-07..2.5316e-07(sigma 4.21e-11), w5=3.511e-07..3.5113e-07(sigma 8.96e-12), q5=3.5288e-07..3.5306e-07(sigma 4.82e-11), w9=5.5081e-07..5.5083e-07(sigma 5.81e-12), q9=5.5162e-07..5.5165e-07(sigma 6.9e-12), w11=6.5081e-07..6.5083e-07(sigma 5.83e-12), q11=6.5154e-07..6.5158e-07(sigma 9.38e-12), q_up=8.7666e-13..8.9161e-13(sigma 3.71e-15), q_lo=3.2562e-13..3.3341e-13(sigma 1.93e-15), qu_col=2.8111e-14..2.8702e-14(sigma 1.53e-16), qu_cell=2.8648e-13..2.8939e-13(sigma 7.31e-16), qu_pre=-2.9632e-13..-2.9497e-13(sigma 3.34e-16), qu_sa=3.0756e-13..3.1017e-13(sigma 6.71e-16), qu_wd=3.8249e-16..8.1952e-16(sigma 1.29e-16), qu_row=-5.4833e-15..-3.0123e-15(sigma 5.06e-16), qu_lsae=2.2718e-13..2.3481e-13(sigma 2.11e-15), qu_lpre=1.9132e-13..1.9714e-13(sigma 1.3e-15), qu_lwle=1.318e-13..1.3744e-13(sigma 1.84e-15) and 145 more
row read_mismatch_tsae_early, met on the schematic: 0 bits (at most 0) at tt_vdd_high_vddh_low sample 1; 20 values from 0 to 0
Not a sign-off. Schematic of ctl, lsu, sky130_fd_sc_hd__and2_4, sky130_fd_sc_hd__and2_1, sky130_fd_sc_hd__inv_1 and 11 more; runs in build/tsae_early/tt_vdd_high_vddh_low/spec

sample 1: errors = 0 t_access_ns = 2.0044 split_sae_hi_mv = 1514.97 split_sae_lo_mv = 1497.2 
sample 2: errors = 0 t_access_ns = 1.955 split_sae_hi_mv = 1504.78 split_sae_lo_mv = 1498.84 
sample 3: errors = 0 t_access_ns = 1.903 split_sae_hi_mv = 1516.01 split_sae_lo_mv = 1509.16 
sample 4: errors = 0 t_access_ns = 1.9295 split_sae_hi_mv = 1515.06 split_sae_lo_mv = 1485.92 
sample 5: errors = 0 t_access_ns = 1.9288 split_sae_hi_mv = 1510.51 split_sae_lo_mv = 1499.57 
sample 6: errors = 0 t_access_ns = 1.9518 split_sae_hi_mv = 1504.73 split_sae_lo_mv = 1500.92 
sample 7: errors = 0 t_access_ns = 1.9913 split_sae_hi_mv = 1512.31 split_sae_lo_mv = 1516.34 
sample 8: errors = 0 t_access_ns = 1.9122 split_sae_hi_mv = 1507.98 split_sae_lo_mv = 1505.68 
sample 9: errors = 0 t_access_ns = 1.9735 split_sae_hi_mv = 1514.32 split_sae_lo_mv = 1500.29 
sample 10: errors = 0 t_access_ns = 1.9432 split_sae_hi_mv = 1512.72 split_sae_lo_mv = 1505.97 
sample 11: errors = 0 t_access_ns = 2.0498 split_sae_hi_mv = 1512.57 split_sae_lo_mv = 1501.7 
sample 12: errors = 0 t_access_ns = 2.0276 split_sae_hi_mv = 1505.2 split_sae_lo_mv = 1498.85 
sample 13: errors = 0 t_access_ns = 1.9387 split_sae_hi_mv = 1513.83 split_sae_lo_mv = 1516.3 
sample 14: errors = 0 t_access_ns = 1.9151 split_sae_hi_mv = 1514.44 split_sae_lo_mv = 1487.01 
sample 15: errors = 0 t_access_ns = 1.9168 split_sae_hi_mv = 1513.7 split_sae_lo_mv = 1480.03 
sample 16: errors = 0 t_access_ns = 1.9624 split_sae_hi_mv = 1513.28 split_sae_lo_mv = 1509.99 
sample 17: errors = 0 t_access_ns = 2.0336 split_sae_hi_mv = 1511.94 split_sae_lo_mv = 1508.79 
sample 18: errors = 0 t_access_ns = 1.9433 split_sae_hi_mv = 1509.93 split_sae_lo_mv = 1463.24 
sample 19: errors = 0 t_access_ns = 1.9291 split_sae_hi_mv = 1507.75 split_sae_lo_mv = 1393.44 
sample 20: errors = 0 t_access_ns = 1.9763 split_sae_hi_mv = 1515.01 split_sae_lo_mv = 1510.41 
```
