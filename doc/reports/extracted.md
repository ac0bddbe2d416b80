# Biquad after extraction

This report is written by `python3 -m ennet.reports` from `build/signoff/khn/spec/values.csv`, the figures of signoff run signoff/khn.toml at bdd6e24 on four cores (taskset -c 2-5), and signoff sim signoff/khn.toml BENCH --schematic for each of the five benches at the same commit. Every figure is from the netlist that Magic extracts from the layout with wire resistance and capacitance, and the schematic figures beside them come from `signoff sim --schematic` on the same sizing.

| corner | f0_lp | f0_bp | q_bp | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max | lp_noise | lp_thd | idd |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9896 | 1.002 | 0.6986 | 0.1765 | 2.85 | 0.67 | 0.71 | 9.275 | 0.6791 | 62.41 |
| tt_cold |  |  | 0.6966 | 0.2027 | 3.288 | 0.6642 | 0.71 | 9.283 | 0.6182 | 61.72 |
| tt_hot |  |  | 0.7004 | 0.1526 | 2.424 | 0.6755 | 0.71 | 9.204 | 0.7575 | 63.16 |
| ss_cold |  |  | 0.6945 | 0.1791 | 2.887 | 0.6609 | 0.7088 | 9.151 | 0.753 | 60.07 |
| ss_hot |  |  | 0.6984 | 0.1355 | 2.137 | 0.6727 | 0.7086 | 9.064 | 0.8847 | 61.86 |
| ff_cold |  |  | 0.6992 | 0.2344 | 3.799 | 0.667 | 0.7119 | 9.42 | 0.5138 | 63.35 |
| ff_hot |  |  | 0.703 | 0.1749 | 2.786 | 0.6784 | 0.7113 | 9.364 | 0.6419 | 64.46 |
| fs_cold |  |  | 0.6965 | 0.2046 | 3.309 | 0.6645 | 0.7099 | 9.378 | 0.6032 | 62.2 |
| fs_hot |  |  | 0.7003 | 0.1534 | 2.435 | 0.6756 | 0.7096 | 9.268 | 0.7509 | 63.51 |
| sf_cold |  |  | 0.6968 | 0.2021 | 3.282 | 0.6635 | 0.7102 | 9.199 | 0.6361 | 61.22 |
| sf_hot |  |  | 0.7006 | 0.1525 | 2.421 | 0.6752 | 0.7102 | 9.148 | 0.7636 | 62.8 |

| row | limit | unit | worst extracted | where | margin | worst on the schematic | where | change |
|---|---|---|---|---|---|---|---|---|
| f0_lp | 0.95 to 1.05 | MHz | 0.9896 | tt | 0.0396 | 0.9801 | tt | +0.98 % |
| f0_bp | 0.95 to 1.05 | MHz | 1.002 | tt | 0.048 | 1.019 | tt | -1.63 % |
| q_bp | 0.6 to 0.85 |  | 0.6945 | ss_cold | 0.0945 | 0.7112 | ss_hot | -2.35 % |
| q_bp_mismatch | 0.6 to 0.85 |  | 0.6678 | tt sample 13 | 0.0678 | 0.6819 | tt sample 7 | -2.08 % |
| tune_f0_low | at most 0.25 | MHz | 0.2344 | ff_cold | 0.0156 | 0.2376 | ff_cold | -1.32 % |
| tune_f0_high | at least 2 | MHz | 2.137 | ss_hot | 0.137 | 2.096 | ss_hot | +1.96 % |
| tune_q_min | at least 0.6 |  | 0.6609 | ss_cold | 0.0609 | 0.7092 | ss_hot | -6.81 % |
| tune_q_max | at most 0.85 |  | 0.7119 | ff_cold | 0.138 | 0.7252 | ff_cold | -1.83 % |
| lp_noise | at most 10 | nA rms | 9.42 | ff_cold | 0.58 | 9.515 | ff_cold | -1.00 % |
| lp_thd | at most 1 | % | 0.8847 | ss_hot | 0.115 | 0.8788 | ss_hot | +0.67 % |
| idd | at most 150 | uA | 64.46 | ff_hot | 85.5 | 64.52 | ff_hot | -0.10 % |

Stretch rows, printed only:

- area: 9.125e+04 um2 at the bounding box of khn_biquad (at most 60000, missed)
- f0_spread: 0.01181  at tt, sigma/mean of 40 samples (at most 0.03, met)

Figures the benches print beside the rows, extracted:

| corner | ac.f0_split_pct | ac.peak_above_5mhz_db | thd.lp_hd2_pct | thd.lp_hd3_pct | tune.f0_split_top_pct | tune.s_f0_ib | supply.lp_dc_ua |
|---|---|---|---|---|---|---|---|
| tt | 1.244 | -10.96 | 0.2381 | 0.6353 | 2.216 | 0.8318 | -0.1872 |
| tt_cold | 1.002 | -9.676 | 0.2472 | 0.5659 | 3.237 | 0.8316 | -0.06418 |
| tt_hot | 1.488 | -12.37 | 0.2391 | 0.7179 | 1.242 | 0.8278 | -0.3077 |
| ss_cold | 0.6294 | -10.73 | 0.2971 | 0.6907 | 3.783 | 0.8321 | 0.2158 |
| ss_hot | 1.146 | -13.4 | 0.2407 | 0.8503 | 1.747 | 0.8276 | -0.1184 |
| ff_cold | 1.476 | -8.427 | 0.2347 | 0.4565 | 2.601 | 0.8302 | -0.3087 |
| ff_hot | 1.926 | -11.17 | 0.2392 | 0.5949 | 0.6481 | 0.8272 | -0.4757 |
| fs_cold | 0.9735 | -9.651 | 0.242 | 0.5518 | 3.282 | 0.8303 | -0.1911 |
| fs_hot | 1.47 | -12.37 | 0.2503 | 0.707 | 1.25 | 0.8268 | -0.3957 |
| sf_cold | 1.033 | -9.645 | 0.2644 | 0.5777 | 3.231 | 0.8331 | 0.07439 |
| sf_hot | 1.513 | -12.33 | 0.2341 | 0.726 | 1.247 | 0.8283 | -0.2122 |

Figures beside goals that are not rows of the specification:

| figure | value | where | goal | state |
|---|---|---|---|---|
| f0 split at tt | 1.244 % | tt | under 2 % | met |
| worst supply current | 64.46 uA | ff_hot | under 60 uA | not met |
| dynamic range of a 5 uA peak over the worst LP noise | 51.49 dB | LP noise 9.42 nA at ff_cold | over 55 dB | not met |

Rows of signoff sim signoff/khn.toml tune --corner ss_hot --at vdd=1.14,1.26 on the extracted biquad at bdd6e24 (copied from build/signoff/khn.sim.tune/spec), from `build/supply_steps/values.csv`:

| row | where | value | unit | limit | margin | state |
|---|---|---|---|---|---|---|
| tune_f0_low | ss_hot vdd=1.14 | 0.1338 | MHz | at most 0.25 | 0.116 | met |
| tune_f0_low | ss_hot vdd=1.26 | 0.137 | MHz | at most 0.25 | 0.113 | met |
| tune_f0_high | ss_hot vdd=1.14 | 2.083 | MHz | at least 2 | 0.083 | met |
| tune_f0_high | ss_hot vdd=1.26 | 2.182 | MHz | at least 2 | 0.182 | met |
| tune_q_min | ss_hot vdd=1.14 | 0.6695 |  | at least 0.6 | 0.0695 | met |
| tune_q_min | ss_hot vdd=1.26 | 0.6745 |  | at least 0.6 | 0.0745 | met |
| tune_q_max | ss_hot vdd=1.14 | 0.7078 |  | at most 0.85 | 0.142 | met |
| tune_q_max | ss_hot vdd=1.26 | 0.7091 |  | at most 0.85 | 0.141 | met |

| node | extracted capacitance (fF) | capacitor (pF) | share | budget |
|---|---|---|---|---|
| p (pin IN) | 148.5 | 9.00 | 1.65 % | 2 % |
| z | 294.8 | 36.00 | 0.82 % | 2 % |

Figures of the run: khn_biquad.area_um2 = 91252.2, khn_biquad.wiring_fF = 919.21, vdta.area_um2 = 11815.3, vdta.wiring_fF = 409.797.
