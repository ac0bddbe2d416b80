# Biquad on the schematic

This report is written by `python3 -m ennet.reports` from `build/signoff/khn/spec/values.csv`, the figures of signoff run signoff/khn.toml in .ci/run on a clean clone of main at 4d6ac20, on two cores, 2026-12-24. Every figure is from the schematic netlist, before any layout.

| corner | f0_lp | f0_bp | q_bp | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max | lp_noise | lp_thd | idd |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9783 | 1.021 | 0.7159 | 0.1789 | 2.82 | 0.7127 | 0.7175 | 8.899 | 0.5049 | 65.21 |
| tt_cold |  |  | 0.7171 | 0.2 | 3.22 | 0.7133 | 0.7192 | 8.808 | 0.4732 | 63.52 |
| tt_hot |  |  | 0.7146 | 0.16 | 2.413 | 0.7121 | 0.7154 | 8.95 | 0.5406 | 67.2 |
| ss_cold |  |  | 0.7143 | 0.1698 | 2.787 | 0.7118 | 0.7151 | 8.525 | 0.6108 | 60.27 |
| ss_hot |  |  | 0.712 | 0.1373 | 2.095 | 0.7081 | 0.7123 | 8.666 | 0.6723 | 64.38 |
| ff_cold |  |  | 0.7211 | 0.238 | 3.733 | 0.7153 | 0.7247 | 9.074 | 0.3735 | 66.72 |
| ff_hot |  |  | 0.7181 | 0.1916 | 2.785 | 0.7134 | 0.7199 | 9.236 | 0.4345 | 69.94 |
| fs_cold |  |  | 0.7172 | 0.2046 | 3.274 | 0.7132 | 0.7195 | 8.946 | 0.4492 | 64.79 |
| fs_hot |  |  | 0.7147 | 0.1636 | 2.446 | 0.7118 | 0.7157 | 9.057 | 0.522 | 68.26 |
| sf_cold |  |  | 0.7173 | 0.1957 | 3.165 | 0.7134 | 0.719 | 8.675 | 0.5012 | 62.2 |
| sf_hot |  |  | 0.7147 | 0.1572 | 2.376 | 0.7123 | 0.7153 | 8.843 | 0.5614 | 66.08 |

| row | limit | unit | worst | where | margin | margin of the limit |
|---|---|---|---|---|---|---|
| f0_lp | 0.95 to 1.05 | MHz | 0.9783 | tt | 0.0283 | 3.0 % |
| f0_bp | 0.95 to 1.05 | MHz | 1.021 | tt | 0.0288 | 2.7 % |
| q_bp | 0.6 to 0.85 |  | 0.712 | ss_hot | 0.112 | 18.7 % |
| q_bp_mismatch | 0.6 to 0.85 |  | 0.6914 | tt sample 28 | 0.0914 | 15.2 % |
| tune_f0_low | at most 0.25 | MHz | 0.238 | ff_cold | 0.012 | 4.8 % |
| tune_f0_high | at least 2 | MHz | 2.095 | ss_hot | 0.0947 | 4.7 % |
| tune_q_min | at least 0.6 |  | 0.7081 | ss_hot | 0.108 | 18.0 % |
| tune_q_max | at most 0.85 |  | 0.7247 | ff_cold | 0.125 | 14.7 % |
| lp_noise | at most 10 | nA rms | 9.236 | ff_hot | 0.764 | 7.6 % |
| lp_thd | at most 1 | % | 0.6723 | ss_hot | 0.328 | 32.8 % |
| idd | at most 150 | uA | 69.94 | ff_hot | 80.1 | 53.4 % |

Stretch rows, printed only:

- f0_spread: 0.01488  at tt, sigma/mean of 40 samples (at most 0.03)

Figures the benches print beside the rows:

| corner | ac.f0_split_pct | ac.peak_above_5mhz_db | thd.lp_hd2_pct | thd.lp_hd3_pct | tune.f0_split_top_pct | tune.s_f0_ib | supply.lp_dc_ua |
|---|---|---|---|---|---|---|---|
| tt | 4.298 | -10.73 | 0.2142 | 0.4567 | 5.618 | 0.6962 | -0.2014 |
| tt_cold | 4.466 | -9.551 | 0.2033 | 0.4268 | 5.811 | 0.7015 | -0.1052 |
| tt_hot | 4.149 | -12.06 | 0.2322 | 0.4877 | 5.412 | 0.6849 | -0.3028 |
| ss_cold | 3.938 | -10.9 | 0.2182 | 0.5697 | 5.092 | 0.7098 | 0.1121 |
| ss_hot | 3.68 | -13.33 | 0.2462 | 0.625 | 4.755 | 0.6916 | -0.1404 |
| ff_cold | 5.124 | -8.079 | 0.1938 | 0.319 | 6.642 | 0.6934 | -0.3078 |
| ff_hot | 4.731 | -10.66 | 0.2133 | 0.3781 | 6.167 | 0.6788 | -0.4554 |
| fs_cold | 4.48 | -9.398 | 0.2035 | 0.4 | 5.84 | 0.7001 | -0.2077 |
| fs_hot | 4.167 | -11.92 | 0.2357 | 0.4652 | 5.446 | 0.6851 | -0.38 |
| sf_cold | 4.465 | -9.682 | 0.2068 | 0.456 | 5.776 | 0.7027 | 0.004264 |
| sf_hot | 4.138 | -12.17 | 0.229 | 0.512 | 5.368 | 0.6845 | -0.2206 |

The supply current at tt is 65.21 uA against the hand count 3.5·It1 + 3·It2 + IBIAS = 10.5·IBIAS = 60.38 uA at IBIAS = 5.75 uA, +8.0 %.
