# Biquad on the schematic

This report is written by `python3 -m ennet.reports` from `build/sch/spec/values.csv`, the figures of signoff sim signoff/khn.toml BENCH --schematic for each of ac, noise, thd, tune and supply on main at bdd6e24 on four cores, 2026-12-24, whose values.csv files were joined. Every figure is from the schematic netlist, before any layout.

| corner | f0_lp | f0_bp | q_bp | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max | lp_noise | lp_thd | idd |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9801 | 1.019 | 0.7143 | 0.1786 | 2.776 | 0.7112 | 0.718 | 9.358 | 0.6719 | 62.48 |
| tt_cold |  |  | 0.7152 | 0.2052 | 3.202 | 0.7116 | 0.7196 | 9.376 | 0.6095 | 61.8 |
| tt_hot |  |  | 0.7135 | 0.1544 | 2.363 | 0.7106 | 0.7163 | 9.276 | 0.7516 | 63.23 |
| ss_cold |  |  | 0.7127 | 0.1811 | 2.833 | 0.7103 | 0.7145 | 9.24 | 0.7419 | 60.15 |
| ss_hot |  |  | 0.7112 | 0.1369 | 2.096 | 0.7092 | 0.7126 | 9.132 | 0.8788 | 61.93 |
| ff_cold |  |  | 0.7186 | 0.2376 | 3.671 | 0.7132 | 0.7252 | 9.515 | 0.5064 | 63.44 |
| ff_hot |  |  | 0.7166 | 0.1772 | 2.699 | 0.7117 | 0.7211 | 9.441 | 0.6361 | 64.52 |
| fs_cold |  |  | 0.7151 | 0.2071 | 3.22 | 0.7113 | 0.72 | 9.471 | 0.5954 | 62.28 |
| fs_hot |  |  | 0.7134 | 0.1552 | 2.372 | 0.7104 | 0.7167 | 9.341 | 0.7454 | 63.58 |
| sf_cold |  |  | 0.7155 | 0.2046 | 3.198 | 0.7119 | 0.7192 | 9.292 | 0.6262 | 61.3 |
| sf_hot |  |  | 0.7138 | 0.1543 | 2.361 | 0.7108 | 0.716 | 9.22 | 0.7572 | 62.86 |

| row | limit | unit | worst | where | margin | margin of the limit |
|---|---|---|---|---|---|---|
| f0_lp | 0.95 to 1.05 | MHz | 0.9801 | tt | 0.0301 | 3.2 % |
| f0_bp | 0.95 to 1.05 | MHz | 1.019 | tt | 0.0314 | 3.0 % |
| q_bp | 0.6 to 0.85 |  | 0.7112 | ss_hot | 0.111 | 18.5 % |
| q_bp_mismatch | 0.6 to 0.85 |  | 0.6819 | tt sample 7 | 0.0819 | 13.7 % |
| tune_f0_low | at most 0.25 | MHz | 0.2376 | ff_cold | 0.0124 | 5.0 % |
| tune_f0_high | at least 2 | MHz | 2.096 | ss_hot | 0.0964 | 4.8 % |
| tune_q_min | at least 0.6 |  | 0.7092 | ss_hot | 0.109 | 18.2 % |
| tune_q_max | at most 0.85 |  | 0.7252 | ff_cold | 0.125 | 14.7 % |
| lp_noise | at most 10 | nA rms | 9.515 | ff_cold | 0.485 | 4.8 % |
| lp_thd | at most 1 | % | 0.8788 | ss_hot | 0.121 | 12.1 % |
| idd | at most 150 | uA | 64.52 | ff_hot | 85.5 | 57.0 % |

Stretch rows, printed only:

- f0_spread: 0.01268  at tt, sigma/mean of 40 samples (at most 0.03)

Figures the benches print beside the rows:

| corner | ac.f0_split_pct | ac.peak_above_5mhz_db | thd.lp_hd2_pct | thd.lp_hd3_pct | tune.f0_split_top_pct | tune.s_f0_ib | supply.lp_dc_ua |
|---|---|---|---|---|---|---|---|
| tt | 3.855 | -10.76 | 0.2341 | 0.629 | 5.313 | 0.8358 | -0.1977 |
| tt_cold | 4.015 | -9.46 | 0.2405 | 0.5593 | 5.541 | 0.8368 | -0.07694 |
| tt_hot | 3.723 | -12.18 | 0.2379 | 0.7121 | 5.098 | 0.8313 | -0.316 |
| ss_cold | 3.598 | -10.53 | 0.286 | 0.6835 | 4.938 | 0.837 | 0.2015 |
| ss_hot | 3.349 | -13.22 | 0.2374 | 0.8451 | 4.558 | 0.8312 | -0.1275 |
| ff_cold | 4.563 | -8.19 | 0.2302 | 0.4505 | 6.292 | 0.8347 | -0.3206 |
| ff_hot | 4.212 | -10.96 | 0.2385 | 0.589 | 5.773 | 0.8311 | -0.4835 |
| fs_cold | 3.993 | -9.436 | 0.2369 | 0.5455 | 5.535 | 0.8354 | -0.2032 |
| fs_hot | 3.704 | -12.17 | 0.2497 | 0.7014 | 5.098 | 0.8303 | -0.4037 |
| sf_cold | 4.059 | -9.429 | 0.2557 | 0.5708 | 5.567 | 0.8383 | 0.06083 |
| sf_hot | 3.759 | -12.14 | 0.2317 | 0.72 | 5.11 | 0.8323 | -0.2209 |

The supply current at tt is 62.48 uA against the hand count 3.5·It1 + 3·It2 + IBIAS = 10.5·IBIAS = 60.38 uA at IBIAS = 5.75 uA, +3.5 %.
