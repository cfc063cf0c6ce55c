# Crossings

This file is written by `make crossings` (crossings/run.tcl), which runs the vref, loop and start-up benches and
the register's transistor deck once each at every crossing of process (tt, ss, ff, sf, fs), supply (1.62, 1.98 V),
temperature (-40, 125 C) and passives (low, high), from crossings/crossings.toml. The core (bgr_pnp, bgr_res,
bgr_mirror, ota_in) is simulated from its extracted layout, the other leaves from their schematics and the routed
register as the kit's cell transistors. It was made at commit 29b273e.
Each cell is the worst value over both ranges and both supply ramps. A figure in bold misses its limit,
and 'no figure' means the bench printed none there.

| Crossing | VREF error, % | Phase margin, deg | Settle, us | Core low, us | Bias settle, us | Release, % | Register errors |
|---|---|---|---|---|---|---|---|
| tt_1v62_cold_low | -0.3733 | 68.38 | 17.65 | 10.59 | 11.56 | 106.5 | 0 |
| tt_1v62_cold_high | -0.3851 | 75.86 | 30.69 | 15.05 | 15.9 | 117.8 | 0 |
| tt_1v62_hot_low | -0.3304 | 74.32 | 18.3 | 8.659 | 9.987 | 121 | 0 |
| tt_1v62_hot_high | -0.358 | 81.98 | 30.65 | 12.52 | 13.82 | 131.3 | 0 |
| tt_1v98_cold_low | -0.3581 | 68.5 | 13.1 | 5.747 | 6.44 | 118.9 | 0 |
| tt_1v98_cold_high | -0.3652 | 75.97 | 21.29 | 8.169 | 10.69 | 116.9 | 0 |
| tt_1v98_hot_low | -0.3187 | 74.5 | 16.45 | 5.867 | 7.551 | 117.6 | 0 |
| tt_1v98_hot_high | -0.3477 | 82.19 | 28.65 | 8.587 | 9.987 | 114.9 | 0 |
| ss_1v62_cold_low | -0.289 | 68.73 | 17.7 | 10.58 | 11.63 | 100.9 | 0 |
| ss_1v62_cold_high | -0.2955 | 76.7 | 31.17 | 14.82 | 14.22 | 102.8 | 0 |
| ss_1v62_hot_low | -0.2526 | 74.18 | 17.79 | 8.139 | 9.69 | 118.9 | 0 |
| ss_1v62_hot_high | -0.276 | 81.42 | 28.98 | 11.39 | 12.76 | 127 | 0 |
| ss_1v98_cold_low | -0.2762 | 68.87 | 12.94 | 5.543 | 6.334 | 112 | 0 |
| ss_1v98_cold_high | -0.2783 | 76.85 | 21.8 | 7.772 | 9.991 | 151.1 | 0 |
| ss_1v98_hot_low | -0.2437 | 74.36 | 15.47 | 5.251 | 7.323 | 118.8 | 0 |
| ss_1v98_hot_high | -0.2679 | 81.63 | 26.91 | 7.407 | 10.1 | 112.5 | 0 |
| ff_1v62_cold_low | -0.4581 | 67.8 | 17.59 | 10.65 | 11.48 | 115.8 | 0 |
| ff_1v62_cold_high | -0.4758 | 74.58 | 30.96 | 15.34 | 16.13 | 151.1 | 0 |
| ff_1v62_hot_low | -0.4033 | 74.48 | 19.82 | 9.941 | 11.24 | 113.1 | 0 |
| ff_1v62_hot_high | -0.4431 | 82.55 | 33.97 | 14.99 | 16.38 | 113.2 | 0 |
| ff_1v98_cold_low | -0.4405 | 67.9 | 12.85 | 5.959 | 7.822 | 121.8 | 0 |
| ff_1v98_cold_high | -0.4534 | 74.59 | 21.21 | 8.587 | 12.19 | 94.59 | 0 |
| ff_1v98_hot_low | -0.388 | 74.66 | 18.26 | 6.936 | 8.782 | 126.2 | 0 |
| ff_1v98_hot_high | -0.4299 | 82.75 | 30.73 | 10.54 | 12.96 | 141.2 | 0 |
| sf_1v62_cold_low | -0.5721 | 69.92 | 15.78 | 8.576 | 9.486 | 115.5 | 0 |
| sf_1v62_cold_high | -0.5787 | 77.63 | 28.1 | 12.02 | 12.86 | 127.7 | 0 |
| sf_1v62_hot_low | -0.491 | 75.06 | 16.2 | 6.897 | 9.43 | 118.2 | 0 |
| sf_1v62_hot_high | -0.5069 | 82.38 | 27.61 | 9.643 | 12.78 | 122.4 | 0 |
| sf_1v98_cold_low | -0.5568 | 70 | 11.97 | 4.832 | 6.171 | 110.8 | 0 |
| sf_1v98_cold_high | -0.5587 | 77.78 | 15.79 | 0 | 0 | 126.5 | 0 |
| sf_1v98_hot_low | -0.4818 | 75.24 | 14.82 | 4.609 | 6.893 | 110.2 | 0 |
| sf_1v98_hot_high | -0.4981 | 82.59 | 26.2 | 6.502 | 9.292 | 116.2 | 0 |
| fs_1v62_cold_low | -0.2925 | 66.3 | 20 | 13.23 | 12.96 | 120.3 | 0 |
| fs_1v62_cold_high | -0.3131 | 73.61 | 34.85 | 19 | 18.6 | 130.6 | 0 |
| fs_1v62_hot_low | -0.2052 | 73.46 | 22.78 | 12.34 | 13.75 | 118.1 | 0 |
| fs_1v62_hot_high | -0.2777 | 81.41 | 37.71 | 18.75 | 17.96 | 119.2 | 0 |
| fs_1v98_cold_low | -0.2769 | 66.45 | 14.18 | 6.837 | 8.48 | 143.1 | 0 |
| fs_1v98_cold_high | -0.2923 | 73.68 | 22.92 | 9.882 | 13.23 | 99.45 | 0 |
| fs_1v98_hot_low | -0.186 | 73.64 | 18.47 | 8.065 | 10.16 | 122.5 | 0 |
| fs_1v98_hot_high | -0.2617 | 81.61 | 32.05 | 12.27 | 14.95 | 117 | 0 |

Limits: VREF within 3 %, phase margin 55 deg or more, settle and core low 50 us or less (specification);
bias settle 20 us or less, release 70 % or more and no register error (the project's own rows).
Misses: 0. Crossings with a phase margin below the design aim of 60 deg: 0.
