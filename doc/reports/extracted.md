# Biquad after extraction

This report is written by `python3 -m ennet.reports` from `build/signoff/khn/spec/values.csv`, the figures of signoff run signoff/khn.toml at 2249b35 on two cores (taskset -c 0,1), and signoff sim signoff/khn.toml BENCH --schematic for each of the five benches at the same commit. Every figure is from the netlist that Magic extracts from the layout with wire resistance and capacitance, and the schematic figures beside them come from `signoff sim --schematic` on the same sizing.

| corner | f0_lp | f0_bp | q_bp | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max | lp_noise | lp_thd | idd |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9812 | 1.006 | 0.7052 | 0.1766 | 2.899 | 0.6803 | 0.7132 | 8.833 | 0.5113 | 65.09 |
| tt_cold |  |  | 0.7045 | 0.1974 | 3.321 | 0.677 | 0.7134 | 8.737 | 0.4805 | 63.4 |
| tt_hot |  |  | 0.7058 | 0.158 | 2.462 | 0.683 | 0.7129 | 8.891 | 0.546 | 67.09 |
| ss_cold |  |  | 0.7024 | 0.1678 | 2.838 | 0.6716 | 0.7119 | 8.459 | 0.6199 | 60.15 |
| ss_hot |  |  | 0.7035 | 0.1357 | 2.125 | 0.6773 | 0.7113 | 8.612 | 0.6784 | 64.27 |
| ff_cold |  |  | 0.7076 | 0.2346 | 3.87 | 0.6804 | 0.7157 | 9 | 0.3796 | 66.59 |
| ff_hot |  |  | 0.7089 | 0.1888 | 2.846 | 0.6868 | 0.7144 | 9.172 | 0.4392 | 69.83 |
| fs_cold |  |  | 0.7043 | 0.202 | 3.38 | 0.677 | 0.7132 | 8.873 | 0.4558 | 64.67 |
| fs_hot |  |  | 0.7057 | 0.1615 | 2.498 | 0.6833 | 0.7126 | 8.997 | 0.527 | 68.15 |
| sf_cold |  |  | 0.7048 | 0.1931 | 3.257 | 0.6764 | 0.7136 | 8.605 | 0.5093 | 62.07 |
| sf_hot |  |  | 0.706 | 0.1552 | 2.42 | 0.6823 | 0.7132 | 8.785 | 0.5672 | 65.97 |

| row | limit | unit | worst extracted | where | margin | worst on the schematic | where | change |
|---|---|---|---|---|---|---|---|---|
| f0_lp | 0.95 to 1.05 | MHz | 0.9812 | tt | 0.0312 | 0.9788 | tt | +0.25 % |
| f0_bp | 0.95 to 1.05 | MHz | 1.006 | tt | 0.0442 | 1.022 | tt | -1.59 % |
| q_bp | 0.6 to 0.85 |  | 0.7024 | ss_cold | 0.102 | 0.7122 | ss_hot | -1.38 % |
| q_bp_mismatch | 0.6 to 0.85 |  | 0.6907 | tt sample 2 | 0.0907 | 0.6841 | tt sample 7 | +0.96 % |
| tune_f0_low | at most 0.25 | MHz | 0.2346 | ff_cold | 0.0154 | 0.2379 | ff_cold | -1.38 % |
| tune_f0_high | at least 2 | MHz | 2.125 | ss_hot | 0.125 | 2.095 | ss_hot | +1.40 % |
| tune_q_min | at least 0.6 |  | 0.6716 | ss_cold | 0.0716 | 0.7084 | ss_hot | -5.19 % |
| tune_q_max | at most 0.85 |  | 0.7157 | ff_cold | 0.134 | 0.7251 | ff_cold | -1.28 % |
| lp_noise | at most 10 | nA rms | 9.172 | ff_hot | 0.828 | 9.238 | ff_hot | -0.71 % |
| lp_thd | at most 1 | % | 0.6784 | ss_hot | 0.322 | 0.6716 | ss_hot | +1.01 % |
| idd | at most 150 | uA | 69.83 | ff_hot | 80.2 | 69.94 | ff_hot | -0.16 % |

Stretch rows, printed only:

- area: 6.282e+04 um2 at the bounding box of khn_biquad (at most 60000, missed)
- f0_spread: 0.01562  at tt, sigma/mean of 40 samples (at most 0.03, met)

Figures the benches print beside the rows, extracted:

| corner | ac.f0_split_pct | ac.peak_above_5mhz_db | thd.lp_hd2_pct | thd.lp_hd3_pct | tune.f0_split_top_pct | tune.s_f0_ib | supply.lp_dc_ua |
|---|---|---|---|---|---|---|---|
| tt | 2.477 | -10.92 | 0.2163 | 0.4627 | 0.2522 | 0.6935 | -0.1914 |
| tt_cold | 2.4 | -9.744 | 0.2073 | 0.433 | 0.3385 | 0.6986 | -0.09366 |
| tt_hot | 2.571 | -12.24 | 0.2325 | 0.4935 | 0.8335 | 0.6825 | -0.2943 |
| ss_cold | 1.955 | -11.07 | 0.2243 | 0.5772 | 0.9365 | 0.7067 | 0.1237 |
| ss_hot | 2.16 | -13.51 | 0.2468 | 0.6313 | 0.2447 | 0.6891 | -0.1318 |
| ff_cold | 2.966 | -8.291 | 0.1971 | 0.324 | 0.3683 | 0.6905 | -0.2961 |
| ff_hot | 3.094 | -10.86 | 0.2137 | 0.3833 | 1.508 | 0.6764 | -0.4468 |
| fs_cold | 2.377 | -9.592 | 0.2067 | 0.4058 | 0.3901 | 0.697 | -0.1962 |
| fs_hot | 2.57 | -12.11 | 0.2359 | 0.4707 | 0.8227 | 0.6826 | -0.3715 |
| sf_cold | 2.423 | -9.875 | 0.2119 | 0.4626 | 0.3081 | 0.6997 | 0.01587 |
| sf_hot | 2.579 | -12.36 | 0.2297 | 0.5181 | 0.8229 | 0.6821 | -0.212 |

| node | extracted capacitance (fF) | capacitor (pF) | share | budget |
|---|---|---|---|---|
| p (pin IN) | 135.3 | 7.64 | 1.77 % | 2 % |
| z | 271.8 | 30.57 | 0.89 % | 2 % |

Figures of the run: khn_biquad.area_um2 = 62824.2, khn_biquad.wiring_fF = 744.13, vdta.area_um2 = 3518.25, vdta.wiring_fF = 297.877.
