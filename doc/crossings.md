# Crossing corners

These figures come from `signoff run benches/crossings.toml --only spec` (`make crossings`), run outside CI on 2026-12-23 on the schematic netlists with estimated wire loads. The crossing corners join the ends of the specification's ranges that the locked corners keep apart, and each row restates a locked limit. signoff's verdict was `SIGNOFF PARTIAL crossings (not signed off): 1 passed; not run: lock, logic, liberty, arcs, reference, rebuilt, goals, faults`.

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
| read_delay | at most 2.5 | ns | 1.499 | 1.522 | 2.163 | 1.368 | 1.732 | 1.74 | met |
| sensing_margin | at least 50 | mV | 115.1 | 95.28 | 88.84 | 126.1 | 105.5 | 75.41 | met |
| screen_ap_weak | at least 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | met |
| screen_ap_good | at least 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | met |
| screen_p_weak | at least 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | met |
| screen_p_good | at least 1 |  | 1 | 1 | 1 | 1 | 1 | 1 | met |
| converter_loop_gain | at most 0.9 |  | 0.7709 | 0.7134 | 0.8126 | 0.7 | 0.8088 | 0.7084 | met |
| reference_balance | at least -5, at most 5 | fF | -1.131 | -1.68 | -1.959 | -1.251 | -1.91 | -1.637 | met |

## Bench figures

Every figure that a bench printed as `name = number`, from its ngspice log and its post script. A figure printed more than once shows its range and count.

### frontend

| figure | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| vdec | 0.2341 to 0.4466 (8x) | 0.2237 to 0.3894 (8x) | 0.1758 to 0.3053 (8x) | 0.2847 to 0.5262 (8x) | 0.2029 to 0.362 (8x) | 0.1929 to 0.3303 (8x) |
| vref | 0.2757 to 0.3916 (8x) | 0.2501 to 0.3401 (8x) | 0.1973 to 0.2671 (8x) | 0.3323 to 0.4664 (8x) | 0.2342 to 0.3191 (8x) | 0.2182 to 0.2956 (8x) |
| vdd_g | 1.305 to 1.307 (8x) | 1.065 to 1.067 (8x) | 1.064 to 1.066 (8x) | 1.306 to 1.307 (8x) | 1.066 to 1.068 (8x) | 1.062 to 1.065 (8x) |
| vmid | 0.978 to 1.04 (8x) | 0.7952 to 0.8383 (8x) | 0.8652 to 0.8967 (8x) | 0.9108 to 0.9828 (8x) | 0.8324 to 0.8725 (8x) | 0.8328 to 0.8669 (8x) |
| vtl | 0.9511 to 1.024 (8x) | 0.7716 to 0.8231 (8x) | 0.8401 to 0.8806 (8x) | 0.8854 to 0.9672 (8x) | 0.8111 to 0.8591 (8x) | 0.8055 to 0.8489 (8x) |
| vsupply | 1.32 (8x) | 1.08 (8x) | 1.08 (8x) | 1.32 (8x) | 1.08 (8x) | 1.08 (8x) |
| ap7k_normal_mv | 61.46 | 45.87 | 35.1 | 69.63 | 43.54 | 37.28 |
| ap7k_screen_mv | 69.38 | 40.32 | 32.02 | 79.77 | 48.08 | 38.98 |
| ap10k_normal_mv | 170.4 | 129.8 | 100.9 | 192.7 | 125.9 | 105.8 |
| margin_ap_mv | 170.4 | 129.8 | 100.9 | 192.7 | 125.9 | 105.8 |
| ap10k_screen_mv | 39.62 | 43.46 | 33.64 | 43.85 | 33.92 | 29.46 |
| vtail_ds_mv | 266.4 | 228.6 | 169.1 | 324.6 | 195.2 | 197.8 |
| vtail_total_mv | 282.8 | 243.8 | 185.2 | 340.3 | 208.6 | 215.8 |
| header_drop_mv | 13.31 | 13.05 | 14.17 | 12.55 | 12.3 | 15.29 |
| p5k_normal_mv | 47.4 | 37.48 | 30.92 | 52.94 | 39.19 | 30.5 |
| p5k_screen_mv | 23.5 | 27.36 | 21.3 | 25.87 | 20.1 | 17.22 |
| p4k_normal_mv | 118.5 | 92.13 | 74.72 | 132.4 | 94.44 | 74.77 |
| margin_p_mv | 118.5 | 92.13 | 74.72 | 132.4 | 94.44 | 74.77 |
| p4k_screen_mv | 47.47 | 27.08 | 22.21 | 53.68 | 34.62 | 26.9 |
| vdec_max_mv | 446.6 | 389.4 | 305.3 | 526.2 | 362 | 330.3 |
| vdec2 | 0.2339 | 0.2226 | 0.1763 | 0.2826 | 0.2028 | 0.1926 |
| vref2 | 0.3526 | 0.3143 | 0.2515 | 0.4143 | 0.2974 | 0.2673 |
| margin_p_second_mv | 118.7 | 91.71 | 75.12 | 131.6 | 94.59 | 74.69 |
| balance_op_diff_mv | -9.44 | 8.748 | 12.64 | -9.322 | 1.517 | -0.01173 |
| inj_dec_vdec | 1.31e+04 | 1.3e+04 | 1.618e+04 | 1.194e+04 | 1.593e+04 | 1.299e+04 |
| inj_dec_vref | -3860 | -2953 | -5569 | -2636 | -5409 | -3332 |
| inj_dec_vtail | 4879 | 4742 | 4630 | 4838 | 5119 | 4666 |
| inj_dec_idec | 1.378 | 1.272 | 1.438 | 1.259 | 1.456 | 1.256 |
| inj_dec_iref | -0.3933 | -0.2988 | -0.5213 | -0.2689 | -0.4973 | -0.3219 |
| inj_ref_vdec | -3850 | -2967 | -5673 | -2632 | -5415 | -3332 |
| inj_ref_vref | 1.365e+04 | 1.247e+04 | 1.509e+04 | 1.243e+04 | 1.58e+04 | 1.299e+04 |
| inj_ref_vtail | 4571 | 4896 | 5011 | 4662 | 5172 | 4665 |
| inj_ref_idec | -0.4049 | -0.2901 | -0.5036 | -0.2776 | -0.4949 | -0.3219 |
| inj_ref_iref | 1.391 | 1.262 | 1.413 | 1.268 | 1.453 | 1.256 |
| rpath_dec_ohm | 734.9 | 1150 | 1289 | 841.8 | 1207 | 1199 |
| rpath_ref_ohm | 733.3 | 1146 | 1285 | 839.5 | 1203 | 1195 |
| rpath_diff_ohm | -1.556 | -4.473 | -4.5 | -2.335 | -3.669 | -4.265 |
| rtree_ohm | 666.9 | 1045 | 1188 | 757.9 | 1110 | 1091 |
| ieval_ua | 39.52 | 39.43 | 38.13 | 40.14 | 38.97 | 38.66 |
| z11_re | 1501 | 1570 | 1515 | 1552 | 1475 | 1619 |
| z11_im | -2402 | -2454 | -2551 | -2380 | -2494 | -2493 |
| z21_re | 199.2 | 220.6 | 247.1 | 203.4 | 230.6 | 230.4 |
| z21_im | 717.9 | 720.2 | 841.3 | 651.2 | 826.3 | 731.5 |
| z12_re | 199.3 | 220.9 | 247.6 | 203.5 | 230.9 | 230.7 |
| z12_im | 718.1 | 720.7 | 842 | 651.5 | 827 | 732 |
| z22_re | 1526 | 1611 | 1564 | 1580 | 1521 | 1660 |
| z22_im | -2419 | -2475 | -2579 | -2396 | -2519 | -2517 |
| loop_gain | 0.7709 | 0.7134 | 0.8126 | 0.7 | 0.8088 | 0.7084 |
| gm_pair_us | 149.8 | 121.4 | 145.5 | 126 | 148.3 | 117.4 |
| gm_load_us | 104.3 | 85.66 | 101.3 | 89.69 | 103.6 | 82 |
| cdec_ff | 90.27 | 86.91 | 86.33 | 89.19 | 88.7 | 84.67 |
| cref_ff | 89.14 | 85.23 | 84.37 | 87.94 | 86.79 | 83.04 |
| cdiff_ff | -1.131 | -1.68 | -1.959 | -1.251 | -1.91 | -1.637 |

### readall

| figure | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| bits_ok | 32 | 32 | 32 | 32 | 32 | 32 |
| delay_ns | 1.499 | 1.522 | 2.163 | 1.368 | 1.732 | 1.74 |
| margin_mv | 115.1 | 95.28 | 88.84 | 126.1 | 105.5 | 75.41 |

### screen

| figure | ss_cold_hv | ff_hot_lv | ss_cold_bcs | ff_hot_wcs | sf_cold | fs_hot |
|---|---|---|---|---|---|---|
| ap7k_flagged | 1 | 1 | 1 | 1 | 1 | 1 |
| ap10k_passes | 1 | 1 | 1 | 1 | 1 | 1 |
| p5k_flagged | 1 | 1 | 1 | 1 | 1 | 1 |
| p4k_passes | 1 | 1 | 1 | 1 | 1 | 1 |
| ap7k_normal_mv | 67.23 | 53.56 | 52.35 | 73.26 | 54.83 | 44.26 |
| ap7k_screen_mv | -70.02 | -42.22 | -41.12 | -79.33 | -56.3 | -40.42 |
| ap10k_normal_mv | 182.3 | 146 | 146.6 | 199.1 | 155.1 | 120.8 |
| ap10k_screen_mv | 44.12 | 50.81 | 52.66 | 47.21 | 43.35 | 35.93 |
| p5k_normal_mv | -44.51 | -37.73 | -35.66 | -49.47 | -43.21 | -29.35 |
| p5k_screen_mv | 27.86 | 32.8 | 32.87 | 29.44 | 26.84 | 22.42 |
| p4k_normal_mv | -114.7 | -95.71 | -88.92 | -126.4 | -105.6 | -75.17 |
| p4k_screen_mv | -42.3 | -24.97 | -20.19 | -47.73 | -35.04 | -23.52 |

## Failures

- signoff did not run the timing bench, as no row uses it, so it has no figures here.
- signoff did not run the latch bench, as no row uses it, so it has no figures here.

The runs also printed these warnings:

- frontend at ff_hot_wcs: run.log: Warning: singular matrix: check node n.xisrc.xrstrap.nr1#i1 (2x)
