# Crossing corners

These figures come from `signoff run benches/crossings.toml --only spec` (`make crossings`), run outside CI on 2026-12-24 on the netlists configured. The crossing corners join the ends of the specification's ranges that the locked corners keep apart, and each row restates a locked limit. signoff's verdict was `SIGNOFF FAIL kusl_crossings (not signed off): 0 passed; failed: spec; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults`.

| corner | conditions |
|---|---|
| ss_cold_hv | ss, 1.32 V, -40 C, res wcs, cap wcs, hbt wcs |
| ff_hot_lv | ff, 1.08 V, 85 C, res bcs, cap bcs, hbt bcs |
| ss_cold_bcs | ss, 1.08 V, -40 C, res bcs, cap bcs, hbt bcs |
| ff_hot_wcs | ff, 1.32 V, 85 C, res wcs, cap wcs, hbt wcs |
| sf_cold | sf, 1.08 V, -40 C |
| fs_hot | fs, 1.08 V, 85 C |

## Rows

A value outside its limit is marked missed.

| row | limit | unit | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot | status |
|---|---|---|---|---|---|---|---|---|---|
| read_all | at least 32 | bits | 32 | 32 | 32 | 32 | 32 | 32 | met |
| read_delay | at most 2.5 | ns | 1.38 | 1.348 | 2.34 | 1.089 | 1.684 | 1.661 | met |
| sensing_margin | at least 50 | mV | 90.12 | 64.86 | 76.6 | 88.55 | 76.82 | 59.02 | met |
| screen_ap_weak | at least 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | met |
| screen_ap_good | at least 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | met |
| screen_p_weak | at least 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | met |
| screen_p_good | at least 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | met |
| converter_loop_gain | at most 0.9 |  | 0.776 | 0.7066 | 0.8229 | 0.05469 | 0.8122 | 0.7063 | met |
| reference_balance | at least -5, at most 5 | fF | -1.003 | -1.852 | -2.612 | -1.058 | -2.457 | -1.888 | met |
| screen_cases_from_flip | at least 17 | mV | 27.58 | **15.74 missed** | **11.86 missed** | 25.18 | 24.02 | 17.66 | missed |
| normal_cases_from_flip | at least 17 | mV | 29.19 | 18.76 | 28.11 | 27.04 | 21.17 | 18.82 | met |
| power_up_clear | at least 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | met |
| latch_small_inputs | at most 0 |  | 0 | 0 | 0 | 0 | 0 | 0 | met |

## Bench figures

Every figure that a bench printed as `name = number`, from its ngspice log and its post script. A figure printed more than once shows its range and count.

### flip

| figure | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| tclock | 1.101e-08 to 1.101e-08 (30x) | 1.101e-08 to 1.101e-08 (30x) | 1.101e-08 to 1.101e-08 (30x) | 1.101e-08 (30x) | 1.101e-08 to 1.101e-08 (30x) | 1.101e-08 to 1.101e-08 (30x) |
| tfire | 1.193e-08 to 1.226e-08 (30x) | 1.188e-08 to 1.216e-08 (30x) | 1.249e-08 to 1.278e-08 (30x) | 1.177e-08 to 1.213e-08 (30x) | 1.21e-08 to 1.234e-08 (30x) | 1.202e-08 to 1.234e-08 (30x) |
| vdec | 0.2213 to 0.3852 (30x) | 0.2243 to 0.3434 (30x) | 0.1562 to 0.2748 (30x) | 0.2812 to 0.4598 (30x) | 0.1997 to 0.319 (30x) | 0.1817 to 0.292 (30x) |
| vref | 0.2396 to 0.3696 (30x) | 0.2303 to 0.3252 (30x) | 0.1575 to 0.2511 (30x) | 0.3027 to 0.4432 (30x) | 0.2115 to 0.3064 (30x) | 0.1905 to 0.2769 (30x) |
| voutp | 0.0001976 to 1.309 (30x) | 0.0003776 to 1.068 (30x) | -0.001358 to 1.048 (30x) | 0.0001641 to 1.313 (30x) | -0.0002569 to 1.065 (30x) | 0.0001273 to 1.053 (30x) |
| voutn | 0.0001935 to 1.31 (30x) | 0.0003463 to 1.069 (30x) | -0.0004292 to 1.045 (30x) | 0.0001612 to 1.313 (30x) | -0.00083 to 1.066 (30x) | -0.0003588 to 1.053 (30x) |
| flip_normal_ohm | 6071 | 6142 | 6036 | 6101 | 6183 | 6095 |
| flip_normal_split_mv | 1.146 | 0.9123 | 0.6176 | 1.315 | 0.7281 | 0.8346 |
| normal5k_from_flip_mv | 42.16 | 31.26 | 36.12 | 41.81 | 38.08 | 28.05 |
| normal7k_from_flip_mv | 29.19 | 18.76 | 28.11 | 27.04 | 21.17 | 18.82 |
| normal_wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| normal_from_flip_mv | 29.19 | 18.76 | 28.11 | 27.04 | 21.17 | 18.82 |
| flip_ap_ohm | 8553 | 8225 | 8084 | 8600 | 8518 | 8389 |
| flip_ap_split_mv | 1.744 | 1.214 | 0.824 | 2.038 | 1.104 | 1.245 |
| ap7k_from_flip_mv | 38.82 | 22.04 | 27.03 | 37.95 | 32.04 | 23.48 |
| ap10k_from_flip_mv | 27.58 | 24.44 | 37.96 | 25.18 | 24.04 | 21.12 |
| ap_screen_wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| flip_p_ohm | 4510 | 4330 | 4248 | 4537 | 4471 | 4424 |
| flip_p_split_mv | 0.3283 | 0.494 | 0.4218 | 0.5232 | 0.2893 | 0.7581 |
| p4k_from_flip_mv | 33.05 | 15.74 | 11.86 | 36.78 | 24.02 | 17.66 |
| p5k_from_flip_mv | 28.8 | 28.65 | 33.46 | 28.53 | 24.29 | 21.83 |
| p_screen_wrong | 0 | 0 | 0 | 0 | 0 | 0 |
| screen_from_flip_mv | 27.58 | 15.74 | 11.86 | 25.18 | 24.02 | 17.66 |
| undecided_reads | 0 | 0 | 2 | 0 | 0 | 0 |

### frontend

| figure | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| tfire | 1.93e-09 to 2.258e-09 (8x) | 1.878e-09 to 2.148e-09 (8x) | 2.497e-09 to 2.775e-09 (8x) | 1.765e-09 to 2.112e-09 (8x) | 2.097e-09 to 2.337e-09 (8x) | 2.022e-09 to 2.328e-09 (8x) |
| vdec | 0.2179 to 0.3979 (8x) | 0.2232 to 0.3488 (8x) | 0.1536 to 0.2886 (8x) | 0.2816 to 0.4704 (8x) | 0.1972 to 0.3297 (8x) | 0.1792 to 0.2976 (8x) |
| vref | 0.2368 to 0.3663 (8x) | 0.23 to 0.3232 (8x) | 0.1557 to 0.2483 (8x) | 0.304 to 0.4421 (8x) | 0.2093 to 0.3037 (8x) | 0.1886 to 0.2737 (8x) |
| vdd_g | 1.239 to 1.241 (8x) | 1.007 to 1.008 (8x) | 1.02 to 1.022 (8x) | 1.225 to 1.226 (8x) | 1.018 to 1.019 (8x) | 1.004 to 1.005 (8x) |
| vmid | 0.939 to 1.034 (8x) | 0.7838 to 0.8449 (8x) | 0.8167 to 0.8732 (8x) | 0.8955 to 1.003 (8x) | 0.8053 to 0.8633 (8x) | 0.8066 to 0.8595 (8x) |
| vtl | 0.8905 to 1.004 (8x) | 0.7461 to 0.8197 (8x) | 0.771 to 0.8456 (8x) | 0.8545 to 0.9763 (8x) | 0.7686 to 0.8404 (8x) | 0.7606 to 0.8283 (8x) |
| vsupply | 1.32 (8x) | 1.08 (8x) | 1.08 (8x) | 1.32 (8x) | 1.08 (8x) | 1.08 (8x) |
| ap7k_normal_mv | 30.31 | 19.64 | 28.55 | 28.22 | 21.78 | 19.83 |
| ap7k_screen_mv | 38.2 | 20.98 | 26.96 | 35.85 | 31.72 | 22.94 |
| ap10k_normal_mv | 97.71 | 66.24 | 94.42 | 91.12 | 78.51 | 65.3 |
| margin_ap_mv | 97.71 | 66.24 | 94.42 | 91.12 | 78.51 | 65.3 |
| fire_ns | 0.9307 | 0.878 | 1.498 | 0.766 | 1.097 | 1.022 |
| ap10k_screen_mv | 29.2 | 25.63 | 38.74 | 27.07 | 25.04 | 22.48 |
| vtail_ds_mv | 205.8 | 162.7 | 148.2 | 222.6 | 155.6 | 145.3 |
| vtail_total_mv | 235.8 | 187.9 | 175.8 | 249.4 | 178.4 | 176.4 |
| header_drop_mv | 80.42 | 72.37 | 58.62 | 94.36 | 61.15 | 75.25 |
| p5k_normal_mv | 41.77 | 30.44 | 35.94 | 40.4 | 37.93 | 27.75 |
| p5k_screen_mv | 28.71 | 28.95 | 33.58 | 28.71 | 24.2 | 22.6 |
| p4k_normal_mv | 92.27 | 65.76 | 77.68 | 89.41 | 79.38 | 60.47 |
| margin_p_mv | 92.27 | 65.76 | 77.68 | 89.41 | 79.38 | 60.47 |
| p4k_screen_mv | 32.59 | 15.31 | 11.49 | 36.27 | 23.86 | 16.91 |
| vdec_max_mv | 397.9 | 348.8 | 288.6 | 470.4 | 329.7 | 297.6 |
| tfire2 | 1.192e-08 | 1.188e-08 | 1.249e-08 | 1.177e-08 | 1.209e-08 | 1.202e-08 |
| vdec2 | 0.2482 | 0.2378 | 0.1567 | 0.3193 | 0.2071 | 0.1936 |
| vref2 | 0.3394 | 0.3034 | 0.2341 | 0.4091 | 0.2857 | 0.2531 |
| margin_p_second_mv | 91.23 | 65.59 | 77.4 | 89.73 | 78.62 | 59.53 |
| balance_op_diff_mv | 1.951 | 16.69 | 23.34 | 0.001836 | 13.2 | 9.23 |
| read_state_ua | 39.32 to 39.44 (2x) | 38.98 to 39.24 (2x) | 37.41 to 37.98 (2x) | 0.04018 to 39.97 (2x) | 38.57 to 38.89 (2x) | 37.82 to 38.38 (2x) |
| inj_dec_vdec | 1.325e+04 | 1.297e+04 | 1.685e+04 | 9127 | 1.617e+04 | 1.306e+04 |
| inj_dec_vref | -3759 | -2689 | -5555 | -0.3843 | -5094 | -3177 |
| inj_dec_vtail | 4657 | 4660 | 4514 | 4441 | 4941 | 4529 |
| inj_dec_idec | 1.381 | 1.245 | 1.453 | 0.9973 | 1.441 | 1.241 |
| inj_dec_iref | -0.3947 | -0.2765 | -0.5295 | -4.211e-05 | -0.479 | -0.3137 |
| inj_ref_vdec | -3761 | -2719 | -5740 | -0.3843 | -5143 | -3217 |
| inj_ref_vref | 1.313e+04 | 1.194e+04 | 1.474e+04 | 9100 | 1.506e+04 | 1.247e+04 |
| inj_ref_vtail | 4719 | 4909 | 5218 | 4429 | 5374 | 4659 |
| inj_ref_idec | -0.3922 | -0.2609 | -0.4944 | -4.2e-05 | -0.458 | -0.3056 |
| inj_ref_iref | 1.379 | 1.228 | 1.406 | 0.9973 | 1.416 | 1.231 |
| rpath_dec_ohm | 762.1 | 1215 | 1351 | 901.7 | 1261 | 1255 |
| rpath_ref_ohm | 960.2 | 1383 | 1534 | 1095 | 1457 | 1440 |
| rpath_diff_ohm | 198.1 | 167.4 | 182.7 | 193.6 | 196.4 | 184.4 |
| rtree_ohm | 692.2 | 1106 | 1246 | 813.3 | 1161 | 1144 |
| ieval_ua | 39.44 | 39.24 | 37.98 | 39.97 | 38.89 | 38.38 |
| z11_re | 1250 | 1282 | 1253 | 1191 | 1223 | 1315 |
| z11_im | -2159 | -2182 | -2248 | -2083 | -2187 | -2221 |
| z21_re | 521.6 | 512.2 | 573.9 | 464.4 | 539.2 | 538.1 |
| z21_im | 253.8 | 283 | 323.5 | 218.3 | 339.2 | 273.2 |
| z12_re | 517.1 | 508.2 | 568.4 | 460 | 533.3 | 533.8 |
| z12_im | 237.1 | 271.1 | 304.3 | 206.7 | 318 | 260.6 |
| z22_re | 1247 | 1304 | 1285 | 1192 | 1249 | 1336 |
| z22_im | -2205 | -2224 | -2309 | -2120 | -2246 | -2270 |
| loop_gain | 0.776 | 0.7066 | 0.8229 | 0.05469 | 0.8122 | 0.7063 |
| gm_pair_us | 151.5 | 119.9 | 146.6 | 5.398 | 149.6 | 116.1 |
| gm_load_us | 105.8 | 86.53 | 102.4 | 5.685 | 106.3 | 81.84 |
| cdec_ff | 105.5 | 103.3 | 101.7 | 110.8 | 104.2 | 101.3 |
| cref_ff | 104.5 | 101.5 | 99.11 | 109.7 | 101.7 | 99.38 |
| cdiff_ff | -1.003 | -1.852 | -2.612 | -1.058 | -2.457 | -1.888 |

### latch

| figure | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| reads | 52 | 52 | 52 | 52 | 52 | 52 |
| bad_reads | 0 | 0 | 0 | 0 | 0 | 0 |
| bad_reads_1mv | 0 | 0 | 0 | 0 | 0 | 0 |
| bad_reads_3mv | 0 | 0 | 0 | 0 | 0 | 0 |
| bad_reads_10mv | 0 | 0 | 0 | 0 | 0 | 0 |
| bad_reads_50mv | 0 | 0 | 0 | 0 | 0 | 0 |
| wrong_large | 0 | 0 | 0 | 0 | 0 | 0 |
| holds | 6 | 6 | 6 | 12 | 6 | 6 |
| bad_reads_plain | 0 | 0 | 0 | 0 | 0 | 0 |
| bad_reads_centred | 0 | 0 | 0 | 0 | 0 | 0 |
| sa_delay_ns | 0.234 | 0.2318 | 0.427 | 0.1599 | 0.2777 | 0.3445 |
| rd_delay_ns | 0.4358 | 0.4298 | 0.8228 | 0.2971 | 0.5679 | 0.5943 |
| loser_peak_mv | 637.3 | 509.8 | 511.5 | 621.5 | 548.4 | 474.3 |
| rd_glitch_mv | 20.66 | 15.71 | 16.86 | 19.14 | 15 | 17.42 |
| clr_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| clears_from_high | 2 | 2 | 2 | 2 | 2 | 2 |
| clr_delay_ns | 0.3264 | 0.3169 | 0.5485 | 0.2277 | 0.407 | 0.4261 |
| balance_mv | 0.8618 | 0.5493 | 0.09521 | 1.14 | 0.3979 | 0.1978 |
| bad_reads_balance | 0 | 0 | 0 | 0 | 0 | 0 |
| plateau_mv | 641.3 | 519 | 524.2 | 627.7 | 558.5 | 485.7 |
| sr_switch_mv | 698.9 | 607.5 | 556.8 | 749.6 | 605.7 | 557.3 |
| sr_gap_mv | 57.59 | 88.54 | 32.57 | 122 | 47.27 | 71.62 |

### readall

| figure | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| bits_ok | 32 | 32 | 32 | 32 | 32 | 32 |
| delay_ns | 1.38 | 1.348 | 2.34 | 1.089 | 1.684 | 1.661 |
| margin_mv | 90.12 | 64.86 | 76.6 | 88.55 | 76.82 | 59.02 |
| stage_enb_ns | 0.1364 | 0.1405 | 0.214 | 0.1042 | 0.179 | 0.1678 |
| stage_fire_b_ns | 0.925 | 0.8821 | 1.496 | 0.7709 | 1.094 | 1.02 |
| stage_sa_ns | 1.18 | 1.148 | 1.918 | 0.9577 | 1.398 | 1.405 |
| stage_setb_rstb_ns | 1.311 | 1.275 | 2.194 | 1.039 | 1.599 | 1.558 |
| stage_rd_ns | 1.38 | 1.348 | 2.34 | 1.089 | 1.684 | 1.661 |
| p_margin_fire_b_mv | 90.12 | 64.86 | 76.6 | 88.55 | 77.59 | 59.02 |

### screen

| figure | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| ap7k_flagged | 1 | 1 | 1 | 1 | 1 | 1 |
| ap10k_passes | 1 | 1 | 1 | 1 | 1 | 1 |
| p5k_flagged | 1 | 1 | 1 | 1 | 1 | 1 |
| p4k_passes | 1 | 1 | 1 | 1 | 1 | 1 |
| wrong_decisions | 0 | 0 | 0 | 0 | 0 | 0 |
| ap7k_normal_mv | 30.66 | 19.92 | 28.94 | 28.7 | 22.13 | 19.83 |
| ap7k_normal_delay_ns | 1.435 | 1.418 | 2.461 | 1.132 | 1.779 | 1.757 |
| ap7k_screen_mv | -36.88 | -20.76 | -26.07 | -35.8 | -30.73 | -22.19 |
| ap7k_screen_delay_ns | 1.429 | 1.419 | 2.495 | 1.123 | 1.765 | 1.749 |
| ap10k_normal_mv | 95.59 | 65.33 | 93.1 | 90.3 | 76.99 | 63.53 |
| ap10k_normal_delay_ns | 1.378 | 1.345 | 2.331 | 1.087 | 1.682 | 1.66 |
| ap10k_screen_mv | 28.36 | 24.88 | 38.16 | 26.12 | 24.34 | 21.68 |
| p5k_normal_mv | -40.85 | -30.24 | -35.41 | -40.36 | -37.26 | -27.09 |
| p5k_normal_delay_ns | 1.406 | 1.377 | 2.428 | 1.104 | 1.726 | 1.71 |
| p5k_screen_mv | 29.32 | 29.3 | 33.97 | 29.28 | 24.69 | 22.76 |
| p5k_screen_delay_ns | 1.76 | 1.655 | 2.725 | 1.474 | 1.998 | 2.05 |
| p4k_normal_mv | -90.98 | -65.7 | -77.11 | -89.77 | -78.29 | -59.76 |
| p4k_normal_delay_ns | 1.361 | 1.329 | 2.34 | 1.07 | 1.668 | 1.648 |
| p4k_screen_mv | -32.92 | -15.48 | -11.58 | -36.6 | -23.8 | -17.14 |

### timing

| figure | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| fire_ns | 0.815 | 0.8218 | 1.329 | 0.6772 | 1.001 | 0.9806 |
| fire_b_fall_ns | 0.7691 | 0.7744 | 1.253 | 0.6432 | 0.9455 | 0.9152 |
| rst_ns | 0.134 | 0.1366 | 0.2065 | 0.102 | 0.1729 | 0.1635 |
| enb_ns | 0.1245 | 0.1285 | 0.1929 | 0.09598 | 0.1624 | 0.1524 |
| fire_fall_ns | 0.2855 | 0.2977 | 0.4607 | 0.2157 | 0.3714 | 0.3726 |
| edge1_s | 6.052e-09 | 6.053e-09 | 6.052e-09 | 6.053e-09 | 6.052e-09 | 6.053e-09 |
| fire1_s | 7.003e-09 | 7.058e-09 | 7.537e-09 | 6.943e-09 | 7.178e-09 | 7.191e-09 |
| fire3_s | 2.687e-08 | 2.688e-08 | 2.739e-08 | 2.674e-08 | 2.706e-08 | 2.704e-08 |
| clr_fall_s | 7.055e-09 | 7.113e-09 | 7.623e-09 | 6.983e-09 | 7.252e-09 | 7.256e-09 |
| clr_up_s | 1.934e-09 | 1.904e-09 | 2.061e-09 | 1.856e-09 | 1.956e-09 | 1.969e-09 |
| clr_up_ns | 0.9337 | 0.9039 | 1.061 | 0.856 | 0.9565 | 0.9687 |
| clr_fall_ns | 0.05203 | 0.05434 | 0.08552 | 0.03947 | 0.07416 | 0.06502 |
| clr_min_high | 1.271 | 1.042 | 1.048 | 1.265 | 1.046 | 1.046 |
| clr_max_low | 0.05038 | 0.04555 | 0.04844 | 0.05009 | 0.04885 | 0.04153 |
| clr_ok | 1 | 1 | 1 | 1 | 1 | 1 |
| meas_found | 1 | 1 | 1 | 1 | 1 | 1 |

## Failures

- Row screen_cases_from_flip is missed at ff_hot_lv: 15.74 mV, limit at least 17.
- Row screen_cases_from_flip is missed at ss_cold_bcs: 11.86 mV, limit at least 17.
- flip at ff_hot_lv: run.log: Warning: Dynamic gmin stepping failed
- flip at ff_hot_lv: run.log: Warning: True gmin stepping failed
- signoff log: FAIL  spec         10 of 11 items passed, 1052 s
- signoff log: fail screen_cases_from_flip: 11.8649 mV (at least 17) at ss_cold_bcs; 6 values from 11.865 to 27.579, 2 outside

The runs also printed these warnings:

- flip at ff_hot_lv: run.log: Warning: singular matrix: check node xcore.net_53_1_22_6
- flip at ff_hot_lv: run.log: Warning: singular matrix: check node xcore.net_51_5_22_6
- flip at ff_hot_lv: run.log: Warning: singular matrix: check node xcore.net_3_8_0_75
- flip at ff_hot_lv: run.log: Warning: singular matrix: check node xcore.net_2_5_17_18
- flip at ff_hot_lv: run.log: Warning: singular matrix: check nodes ibias and xcore.net_2_5_17_18
- flip at ff_hot_lv: run.log: Warning: singular matrix: check node xcore.net_1_2_0_75
- flip at ff_hot_lv: run.log: Warning: singular matrix: check node xcore.net_1_13_31_35
- flip at ff_hot_lv: run.log: Warning: singular matrix: check node xcore.net_49_4_19_6
- flip at ff_hot_lv: run.log: Warning: singular matrix: check nodes xcore.net_47_8_19_6 and xcore.net_53_9_29_13
- flip at ff_hot_lv: run.log: Warning: singular matrix: check node ibias (5x)
- flip at ff_hot_lv: run.log: Warning: singular matrix: check node xcore.net_2_3_41_78
- flip at ff_hot_wcs: run.log: Warning: singular matrix: check node xcore.net_3_8_0_75 (2x)
- flip at ff_hot_wcs: run.log: Warning: singular matrix: check node ibias (2x)
- flip at ff_hot_wcs: run.log: Warning: singular matrix: check node xcore.net_47_8_19_6
- flip at ff_hot_wcs: run.log: Warning: singular matrix: check node xcore.net_1_13_31_35
- flip at ff_hot_wcs: run.log: Warning: singular matrix: check nodes xcore.net_47_8_19_6 and xcore.net_47_26_13
- flip at fs_hot: run.log: Warning: singular matrix: check node xcore.net_2_3_41_78
- flip at fs_hot: run.log: Warning: singular matrix: check node xcore.net_53_9_29_13 (2x)
- flip at fs_hot: run.log: Warning: singular matrix: check node xcore.net_1_13_31_35 (3x)
- flip at fs_hot: run.log: Warning: singular matrix: check nodes xcore.net_48_6_26_13 and xcore.net_3_8_0_75
- flip at fs_hot: run.log: Warning: singular matrix: check node xcore.net_52_3_29_13
- flip at fs_hot: run.log: Warning: singular matrix: check node xcore.net_5_1_17_18
- flip at fs_hot: run.log: Warning: singular matrix: check node xcore.net_47_8_19_6
- frontend at ff_hot_lv: run.log: Warning: singular matrix: check node xcore.net_1_2_0_75
- frontend at ff_hot_lv: run.log: Warning: singular matrix: check nodes xcore.net_1_2_0_75 and xcore.net_47_26_13 (2x)
- frontend at ff_hot_lv: run.log: Warning: singular matrix: check node ibias
- frontend at ff_hot_wcs: run.log: Warning: singular matrix: check node xcore.net_2_5_17_18
- frontend at ff_hot_wcs: run.log: Warning: singular matrix: check node xcore.net_49_4_19_6 (3x)
- frontend at fs_hot: run.log: Warning: singular matrix: check node xcore.net_53_1_22_6
- frontend at fs_hot: run.log: Warning: singular matrix: check nodes xcore.net_49_4_19_6 and xcore.net_48_6_26_13
- frontend at fs_hot: run.log: Warning: singular matrix: check node xcore.net_1_2_0_75
