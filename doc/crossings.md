# Crossings

This file is written by `make crossings` (crossings/run.tcl), which runs the vref, loop and start-up benches once each
at every crossing of process (tt, ss, ff, sf, fs), supply (1.62, 1.98 V), temperature (-40, 125 C) and passives
(low, high), from crossings/crossings.toml. The core (bgr_pnp, bgr_res, bgr_mirror, ota_in) is simulated from its
extracted layout and the other leaves from their schematics. It was made at commit 7e6e0cd.
Each cell is the worst value over both ranges and both supply ramps. A figure in bold misses its limit,
and 'no figure' means the bench printed none there.

| Crossing | VREF error, % | Phase margin, deg | Settle, us | Core low, us | Bias settle, us | Release, % |
|---|---|---|---|---|---|---|
| tt_1v62_cold_low | -0.3452 | 78.48 | 18.44 | 9.272 | 10.26 | 108.2 |
| tt_1v62_cold_high | -0.3226 | 86.87 | 30.94 | 13.31 | 12.88 | 119.3 |
| tt_1v62_hot_low | 0.2027 | 80.65 | 18.42 | 7.57 | 8.876 | 111.4 |
| tt_1v62_hot_high | 0.2057 | 86.06 | 30.4 | 10.92 | 10.18 | 122.2 |
| tt_1v98_cold_low | -0.3273 | 78.69 | 13.89 | 4.974 | 5.789 | 105.3 |
| tt_1v98_cold_high | -0.3026 | 87.18 | 24.26 | 7.168 | 7.822 | 107.7 |
| tt_1v98_hot_low | 0.224 | 80.19 | 16.48 | 4.907 | 6.743 | 106.4 |
| tt_1v98_hot_high | 0.2239 | 86.24 | 27.36 | 7.091 | 9.314 | 117.8 |
| ss_1v62_cold_low | -0.2708 | 78.31 | 18.78 | 9.249 | 8.985 | 109.6 |
| ss_1v62_cold_high | -0.2446 | 86.41 | 31.35 | 13.08 | 12.69 | 115.4 |
| ss_1v62_hot_low | 0.2752 | 79.84 | 18 | 7.28 | 9.037 | 112 |
| ss_1v62_hot_high | 0.2812 | 85.36 | 29.47 | 10.24 | 9.514 | 121.5 |
| ss_1v98_cold_low | -0.253 | 78.52 | 13.64 | 4.775 | 5.677 | 108.1 |
| ss_1v98_cold_high | -0.225 | 86.79 | 23.75 | 6.795 | 7.483 | 115.5 |
| ss_1v98_hot_low | 0.2948 | 80.26 | 15.9 | 4.601 | 6.579 | 106.6 |
| ss_1v98_hot_high | 0.2983 | 85.58 | 26.38 | 6.442 | 8.826 | 117.8 |
| ff_1v62_cold_low | -0.4217 | 78.61 | 18.57 | 9.334 | 10.21 | 109.2 |
| ff_1v62_cold_high | -0.4032 | 87.02 | 31.04 | 13.57 | 13.13 | 118.4 |
| ff_1v62_hot_low | -0.2128 | 80.39 | 19.7 | 8.503 | 9.572 | 112.4 |
| ff_1v62_hot_high | -0.2267 | 87.02 | 32.61 | 12.72 | 11.91 | 126.5 |
| ff_1v98_cold_low | -0.403 | 78.96 | 14.35 | 5.171 | 5.858 | 103.4 |
| ff_1v98_cold_high | -0.3823 | 87.59 | 24.36 | 7.548 | 8.158 | 121.6 |
| ff_1v98_hot_low | -0.1881 | 80.54 | 17.51 | 5.626 | 7.313 | 108 |
| ff_1v98_hot_high | -0.2058 | 87.04 | 29.1 | 8.445 | 10.46 | 121.9 |
| sf_1v62_cold_low | -0.5499 | 79.9 | 17.03 | 7.43 | 8.439 | 103.2 |
| sf_1v62_cold_high | -0.5251 | 87.65 | 28.58 | 10.54 | 9.845 | 106.7 |
| sf_1v62_hot_low | -0.3079 | 80.39 | 16.68 | 6.106 | 7.916 | 110.6 |
| sf_1v62_hot_high | -0.2928 | 86.14 | 27.91 | 8.631 | 10.74 | 106.8 |
| sf_1v98_cold_low | -0.5291 | 79.46 | 13.32 | 4.133 | 5.063 | 100.8 |
| sf_1v98_cold_high | -0.5022 | 87.71 | 22.95 | 5.872 | 6.554 | 102 |
| sf_1v98_hot_low | -0.2866 | 80.74 | 15.2 | 3.959 | 5.986 | 102.4 |
| sf_1v98_hot_high | -0.2735 | 86.33 | 25.63 | 5.596 | 8.008 | 104.1 |
| fs_1v62_cold_low | -0.2684 | 77.28 | 21.08 | 11.69 | 11.58 | 109.4 |
| fs_1v62_cold_high | -0.2509 | 85.74 | 34.35 | 16.92 | 16.7 | 115.9 |
| fs_1v62_hot_low | 0.3253 | 79.81 | 22.34 | 10.88 | 10.61 | 122.5 |
| fs_1v62_hot_high | 0.241 | 85.91 | 36.42 | 16.38 | 15.93 | 125.4 |
| fs_1v98_cold_low | -0.2514 | 77.44 | 15.24 | 5.967 | 6.674 | 116.1 |
| fs_1v98_cold_high | -0.2315 | 86.02 | 25.7 | 8.72 | 9.33 | 140.1 |
| fs_1v98_hot_low | 0.3556 | 79.88 | 18.65 | 6.777 | 8.412 | 125.5 |
| fs_1v98_hot_high | 0.2677 | 86.72 | 30.75 | 10.14 | 12.03 | 131.2 |

Limits: VREF within 3 %, phase margin 55 deg or more, settle and core low 50 us or less (specification);
bias settle 20 us or less and release 70 % or more (the project's own rows). Misses: 0.
