# Biquad on the schematic

This report is written by `python3 -m ennet.reports` from `build/sch/spec/values.csv`, the figures of signoff sim signoff/khn.toml BENCH --schematic for each of ac, noise, thd, tune and supply on main at ea466d7 on four cores, 2026-12-24, whose values.csv files were joined. Every figure is from the schematic netlist, before any layout.

| corner | f0_lp | f0_bp | q_bp | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max | lp_noise | lp_thd | idd |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9788 | 1.022 | 0.7162 | 0.1788 | 2.821 | 0.7129 | 0.7177 | 8.9 | 0.5044 | 65.21 |
| tt_cold |  |  | 0.7174 | 0.1999 | 3.221 | 0.7135 | 0.7194 | 8.809 | 0.4727 | 63.52 |
| tt_hot |  |  | 0.7149 | 0.16 | 2.413 | 0.7123 | 0.7158 | 8.951 | 0.5399 | 67.2 |
| ss_cold |  |  | 0.7145 | 0.1698 | 2.788 | 0.712 | 0.7153 | 8.526 | 0.6103 | 60.27 |
| ss_hot |  |  | 0.7122 | 0.1372 | 2.095 | 0.7084 | 0.7124 | 8.668 | 0.6716 | 64.38 |
| ff_cold |  |  | 0.7214 | 0.2379 | 3.734 | 0.7154 | 0.7251 | 9.075 | 0.3731 | 66.72 |
| ff_hot |  |  | 0.7185 | 0.1914 | 2.785 | 0.7135 | 0.7201 | 9.238 | 0.4338 | 69.94 |
| fs_cold |  |  | 0.7175 | 0.2045 | 3.275 | 0.7134 | 0.7198 | 8.947 | 0.4487 | 64.79 |
| fs_hot |  |  | 0.715 | 0.1635 | 2.446 | 0.712 | 0.7158 | 9.059 | 0.5213 | 68.26 |
| sf_cold |  |  | 0.7175 | 0.1956 | 3.165 | 0.7136 | 0.7193 | 8.676 | 0.5007 | 62.2 |
| sf_hot |  |  | 0.715 | 0.1571 | 2.376 | 0.7124 | 0.7156 | 8.845 | 0.5607 | 66.08 |

| row | limit | unit | worst | where | margin | margin of the limit |
|---|---|---|---|---|---|---|
| f0_lp | 0.95 to 1.05 | MHz | 0.9788 | tt | 0.0288 | 3.0 % |
| f0_bp | 0.95 to 1.05 | MHz | 1.022 | tt | 0.0279 | 2.7 % |
| q_bp | 0.6 to 0.85 |  | 0.7122 | ss_hot | 0.112 | 18.7 % |
| q_bp_mismatch | 0.6 to 0.85 |  | 0.6841 | tt sample 7 | 0.0841 | 14.0 % |
| tune_f0_low | at most 0.25 | MHz | 0.2379 | ff_cold | 0.0121 | 4.9 % |
| tune_f0_high | at least 2 | MHz | 2.095 | ss_hot | 0.0951 | 4.8 % |
| tune_q_min | at least 0.6 |  | 0.7084 | ss_hot | 0.108 | 18.1 % |
| tune_q_max | at most 0.85 |  | 0.7251 | ff_cold | 0.125 | 14.7 % |
| lp_noise | at most 10 | nA rms | 9.238 | ff_hot | 0.762 | 7.6 % |
| lp_thd | at most 1 | % | 0.6716 | ss_hot | 0.328 | 32.8 % |
| idd | at most 150 | uA | 69.94 | ff_hot | 80.1 | 53.4 % |

Stretch rows, printed only:

- f0_spread: 0.01759  at tt, sigma/mean of 40 samples (at most 0.03)

Figures the benches print beside the rows:

| corner | ac.f0_split_pct | ac.peak_above_5mhz_db | thd.lp_hd2_pct | thd.lp_hd3_pct | tune.f0_split_top_pct | tune.s_f0_ib | supply.lp_dc_ua |
|---|---|---|---|---|---|---|---|
| tt | 4.324 | -10.73 | 0.2137 | 0.4563 | 5.645 | 0.6962 | -0.2014 |
| tt_cold | 4.492 | -9.546 | 0.203 | 0.4264 | 5.837 | 0.7015 | -0.1052 |
| tt_hot | 4.175 | -12.05 | 0.2314 | 0.4873 | 5.439 | 0.6849 | -0.3028 |
| ss_cold | 3.962 | -10.89 | 0.218 | 0.5692 | 5.111 | 0.7098 | 0.1121 |
| ss_hot | 3.705 | -13.33 | 0.2455 | 0.6245 | 4.785 | 0.6916 | -0.1404 |
| ff_cold | 5.151 | -8.073 | 0.1934 | 0.3187 | 6.667 | 0.6934 | -0.3078 |
| ff_hot | 4.76 | -10.66 | 0.2126 | 0.3778 | 6.192 | 0.6788 | -0.4555 |
| fs_cold | 4.506 | -9.393 | 0.203 | 0.3997 | 5.862 | 0.7001 | -0.2077 |
| fs_hot | 4.193 | -11.92 | 0.2349 | 0.4648 | 5.474 | 0.6851 | -0.38 |
| sf_cold | 4.491 | -9.677 | 0.2065 | 0.4556 | 5.804 | 0.7027 | 0.004264 |
| sf_hot | 4.165 | -12.17 | 0.2283 | 0.5116 | 5.393 | 0.6845 | -0.2206 |

The supply current at tt is 65.21 uA against the hand count 3.5·It1 + 3·It2 + IBIAS = 10.5·IBIAS = 60.38 uA at IBIAS = 5.75 uA, +8.0 %.
