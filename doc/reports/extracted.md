# Biquad after extraction

This report is written by `python3 -m ennet.reports` from `build/signoff/khn/spec/values.csv`, the figures of signoff run signoff/khn.toml at a5320fc on four cores, and signoff sim signoff/khn.toml BENCH --schematic for each of the five benches at the same commit. Every figure is from the netlist that Magic extracts from the layout with wire resistance and capacitance, and the schematic figures beside them come from `signoff sim --schematic` on the same sizing.

| corner | f0_lp | f0_bp | q_bp | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max | lp_noise | lp_thd | idd |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.9993 | 1.001 | 0.7095 | 0.1771 | 2.8 | 0.6927 | 0.7154 | 9.326 | 0.6548 | 62.9 |
| tt_cold |  |  | 0.7086 | 0.2034 | 3.233 | 0.6895 | 0.7156 | 9.339 | 0.5961 | 62.21 |
| tt_hot |  |  | 0.7104 | 0.1531 | 2.381 | 0.6956 | 0.7152 | 9.249 | 0.7306 | 63.66 |
| ss_cold |  |  | 0.7062 | 0.1801 | 2.841 | 0.6851 | 0.7141 | 9.205 | 0.7269 | 60.54 |
| ss_hot |  |  | 0.7081 | 0.1362 | 2.101 | 0.6922 | 0.7137 | 9.109 | 0.8546 | 62.35 |
| ff_cold |  |  | 0.7117 | 0.2348 | 3.734 | 0.6934 | 0.7176 | 9.478 | 0.4954 | 63.86 |
| ff_hot |  |  | 0.7134 | 0.1751 | 2.736 | 0.6995 | 0.7166 | 9.411 | 0.6184 | 64.96 |
| fs_cold |  |  | 0.7085 | 0.2053 | 3.253 | 0.6897 | 0.7154 | 9.435 | 0.5814 | 62.69 |
| fs_hot |  |  | 0.7103 | 0.1539 | 2.391 | 0.6959 | 0.7148 | 9.314 | 0.724 | 64.01 |
| sf_cold |  |  | 0.7088 | 0.2028 | 3.228 | 0.6889 | 0.7157 | 9.254 | 0.6138 | 61.71 |
| sf_hot |  |  | 0.7106 | 0.1529 | 2.378 | 0.6953 | 0.7154 | 9.193 | 0.7368 | 63.29 |

| row | limit | unit | worst extracted | where | margin | worst on the schematic | where | change |
|---|---|---|---|---|---|---|---|---|
| f0_lp | 0.95 to 1.05 | MHz | 0.9993 | tt | 0.0493 | 0.9977 | tt | +0.17 % |
| f0_bp | 0.95 to 1.05 | MHz | 1.001 | tt | 0.0494 | 1.014 | tt | -1.32 % |
| q_bp | 0.6 to 0.85 |  | 0.7062 | ss_cold | 0.106 | 0.7151 | ss_hot | -1.25 % |
| q_bp_mismatch | 0.6 to 0.85 |  | 0.6732 | tt sample 19 | 0.0732 | 0.6894 | tt sample 6 | -2.35 % |
| tune_f0_low | at most 0.25 | MHz | 0.2348 | ff_cold | 0.0152 | 0.2375 | ff_cold | -1.13 % |
| tune_f0_high | at least 2 | MHz | 2.101 | ss_hot | 0.101 | 2.095 | ss_hot | +0.29 % |
| tune_q_min | at least 0.6 |  | 0.6851 | ss_cold | 0.0851 | 0.713 | ss_hot | -3.90 % |
| tune_q_max | at most 0.85 |  | 0.7176 | ff_cold | 0.132 | 0.7289 | ff_cold | -1.54 % |
| lp_noise | at most 10 | nA rms | 9.478 | ff_cold | 0.522 | 9.535 | ff_cold | -0.60 % |
| lp_thd | at most 1 | % | 0.8546 | ss_hot | 0.145 | 0.848 | ss_hot | +0.78 % |
| idd | at most 150 | uA | 64.96 | ff_hot | 85 | 65 | ff_hot | -0.07 % |

Stretch rows, printed only:

- area: 4.663e+04 um2 at the bounding box of khn_biquad (at most 60000, met)
- f0_spread: 0.01213  at tt, sigma/mean of 40 samples (at most 0.03, met)

Figures the benches print beside the rows, extracted:

| corner | ac.f0_split_pct | ac.peak_above_5mhz_db | thd.lp_hd2_pct | thd.lp_hd3_pct | tune.f0_split_top_pct | tune.s_f0_ib | supply.lp_dc_ua |
|---|---|---|---|---|---|---|---|
| tt | 0.1225 | -11.11 | 0.2347 | 0.6106 | 1.267 | 0.8307 | -0.1871 |
| tt_cold | 0.03843 | -9.814 | 0.2442 | 0.5431 | 1.742 | 0.832 | -0.06301 |
| tt_hot | 0.2221 | -12.54 | 0.2342 | 0.6912 | 0.8058 | 0.8268 | -0.3087 |
| ss_cold | 0.3768 | -10.88 | 0.2943 | 0.6635 | 2.357 | 0.832 | 0.2193 |
| ss_hot | 0.1569 | -13.57 | 0.238 | 0.8199 | 1.37 | 0.8263 | -0.1177 |
| ff_cold | 0.5716 | -8.556 | 0.231 | 0.4378 | 1.01 | 0.8299 | -0.3096 |
| ff_hot | 0.7075 | -11.33 | 0.2331 | 0.572 | 0.143 | 0.8261 | -0.4782 |
| fs_cold | 0.01342 | -9.789 | 0.2384 | 0.5296 | 1.756 | 0.8304 | -0.191 |
| fs_hot | 0.2026 | -12.53 | 0.244 | 0.6808 | 0.8089 | 0.826 | -0.3974 |
| sf_cold | 0.07703 | -9.783 | 0.2617 | 0.5544 | 1.734 | 0.833 | 0.07673 |
| sf_hot | 0.2532 | -12.5 | 0.2305 | 0.699 | 0.8074 | 0.828 | -0.2123 |

Figures beside goals that are not rows of the specification:

| figure | value | where | goal | state |
|---|---|---|---|---|
| f0 split at tt | 0.1225 % | tt | under 1 % | met |
| worst supply current | 64.96 uA | ff_hot | under 60 uA | not met |
| dynamic range of a 5 uA peak over the worst LP noise | 51.43 dB | LP noise 9.478 nA at ff_cold | over 55 dB | not met |

Rows of signoff sim signoff/khn.toml tune at every corner with --at vdd=1.14,1.26 on the extracted biquad at a5320fc, the tune_supply run of python3 -m ennet.crossings, from `build/crossings/tune_supply/spec/values.csv`:

| row | where | value | unit | limit | margin | state |
|---|---|---|---|---|---|---|
| tune_f0_low | tt vdd=1.14 | 0.175 | MHz | at most 0.25 | 0.075 | met |
| tune_f0_low | tt vdd=1.26 | 0.1791 | MHz | at most 0.25 | 0.0709 | met |
| tune_f0_low | tt_cold vdd=1.14 | 0.2008 | MHz | at most 0.25 | 0.0492 | met |
| tune_f0_low | tt_cold vdd=1.26 | 0.2059 | MHz | at most 0.25 | 0.0441 | met |
| tune_f0_low | tt_hot vdd=1.14 | 0.1513 | MHz | at most 0.25 | 0.0987 | met |
| tune_f0_low | tt_hot vdd=1.26 | 0.1548 | MHz | at most 0.25 | 0.0952 | met |
| tune_f0_low | ss_cold vdd=1.14 | 0.1777 | MHz | at most 0.25 | 0.0723 | met |
| tune_f0_low | ss_cold vdd=1.26 | 0.1824 | MHz | at most 0.25 | 0.0676 | met |
| tune_f0_low | ss_hot vdd=1.14 | 0.1345 | MHz | at most 0.25 | 0.115 | met |
| tune_f0_low | ss_hot vdd=1.26 | 0.1377 | MHz | at most 0.25 | 0.112 | met |
| tune_f0_low | ff_cold vdd=1.14 | 0.2318 | MHz | at most 0.25 | 0.0182 | met |
| tune_f0_low | ff_cold vdd=1.26 | 0.2375 | MHz | at most 0.25 | 0.0125 | met |
| tune_f0_low | ff_hot vdd=1.14 | 0.1731 | MHz | at most 0.25 | 0.0769 | met |
| tune_f0_low | ff_hot vdd=1.26 | 0.177 | MHz | at most 0.25 | 0.073 | met |
| tune_f0_low | fs_cold vdd=1.14 | 0.2026 | MHz | at most 0.25 | 0.0474 | met |
| tune_f0_low | fs_cold vdd=1.26 | 0.2078 | MHz | at most 0.25 | 0.0422 | met |
| tune_f0_low | fs_hot vdd=1.14 | 0.1521 | MHz | at most 0.25 | 0.0979 | met |
| tune_f0_low | fs_hot vdd=1.26 | 0.1556 | MHz | at most 0.25 | 0.0944 | met |
| tune_f0_low | sf_cold vdd=1.14 | 0.2002 | MHz | at most 0.25 | 0.0498 | met |
| tune_f0_low | sf_cold vdd=1.26 | 0.2052 | MHz | at most 0.25 | 0.0448 | met |
| tune_f0_low | sf_hot vdd=1.14 | 0.1512 | MHz | at most 0.25 | 0.0988 | met |
| tune_f0_low | sf_hot vdd=1.26 | 0.1545 | MHz | at most 0.25 | 0.0955 | met |
| tune_f0_high | tt vdd=1.14 | 2.742 | MHz | at least 2 | 0.742 | met |
| tune_f0_high | tt vdd=1.26 | 2.855 | MHz | at least 2 | 0.855 | met |
| tune_f0_high | tt_cold vdd=1.14 | 3.156 | MHz | at least 2 | 1.16 | met |
| tune_f0_high | tt_cold vdd=1.26 | 3.304 | MHz | at least 2 | 1.3 | met |
| tune_f0_high | tt_hot vdd=1.14 | 2.337 | MHz | at least 2 | 0.337 | met |
| tune_f0_high | tt_hot vdd=1.26 | 2.422 | MHz | at least 2 | 0.422 | met |
| tune_f0_high | ss_cold vdd=1.14 | 2.744 | MHz | at least 2 | 0.744 | met |
| tune_f0_high | ss_cold vdd=1.26 | 2.918 | MHz | at least 2 | 0.918 | met |
| tune_f0_high | ss_hot vdd=1.14 | 2.049 | MHz | at least 2 | 0.0493 | met |
| tune_f0_high | ss_hot vdd=1.26 | 2.143 | MHz | at least 2 | 0.143 | met |
| tune_f0_high | ff_cold vdd=1.14 | 3.657 | MHz | at least 2 | 1.66 | met |
| tune_f0_high | ff_cold vdd=1.26 | 3.808 | MHz | at least 2 | 1.81 | met |
| tune_f0_high | ff_hot vdd=1.14 | 2.691 | MHz | at least 2 | 0.691 | met |
| tune_f0_high | ff_hot vdd=1.26 | 2.78 | MHz | at least 2 | 0.78 | met |
| tune_f0_high | fs_cold vdd=1.14 | 3.185 | MHz | at least 2 | 1.18 | met |
| tune_f0_high | fs_cold vdd=1.26 | 3.318 | MHz | at least 2 | 1.32 | met |
| tune_f0_high | fs_hot vdd=1.14 | 2.347 | MHz | at least 2 | 0.347 | met |
| tune_f0_high | fs_hot vdd=1.26 | 2.429 | MHz | at least 2 | 0.429 | met |
| tune_f0_high | sf_cold vdd=1.14 | 3.137 | MHz | at least 2 | 1.14 | met |
| tune_f0_high | sf_cold vdd=1.26 | 3.307 | MHz | at least 2 | 1.31 | met |
| tune_f0_high | sf_hot vdd=1.14 | 2.328 | MHz | at least 2 | 0.328 | met |
| tune_f0_high | sf_hot vdd=1.26 | 2.424 | MHz | at least 2 | 0.424 | met |
| tune_q_min | tt vdd=1.14 | 0.6903 |  | at least 0.6 | 0.0903 | met |
| tune_q_min | tt vdd=1.26 | 0.6943 |  | at least 0.6 | 0.0943 | met |
| tune_q_min | tt_cold vdd=1.14 | 0.6871 |  | at least 0.6 | 0.0871 | met |
| tune_q_min | tt_cold vdd=1.26 | 0.6912 |  | at least 0.6 | 0.0912 | met |
| tune_q_min | tt_hot vdd=1.14 | 0.6932 |  | at least 0.6 | 0.0932 | met |
| tune_q_min | tt_hot vdd=1.26 | 0.6975 |  | at least 0.6 | 0.0975 | met |
| tune_q_min | ss_cold vdd=1.14 | 0.6806 |  | at least 0.6 | 0.0806 | met |
| tune_q_min | ss_cold vdd=1.26 | 0.6874 |  | at least 0.6 | 0.0874 | met |
| tune_q_min | ss_hot vdd=1.14 | 0.6887 |  | at least 0.6 | 0.0887 | met |
| tune_q_min | ss_hot vdd=1.26 | 0.6944 |  | at least 0.6 | 0.0944 | met |
| tune_q_min | ff_cold vdd=1.14 | 0.6913 |  | at least 0.6 | 0.0913 | met |
| tune_q_min | ff_cold vdd=1.26 | 0.695 |  | at least 0.6 | 0.095 | met |
| tune_q_min | ff_hot vdd=1.14 | 0.6972 |  | at least 0.6 | 0.0972 | met |
| tune_q_min | ff_hot vdd=1.26 | 0.7014 |  | at least 0.6 | 0.101 | met |
| tune_q_min | fs_cold vdd=1.14 | 0.6876 |  | at least 0.6 | 0.0876 | met |
| tune_q_min | fs_cold vdd=1.26 | 0.6913 |  | at least 0.6 | 0.0913 | met |
| tune_q_min | fs_hot vdd=1.14 | 0.6935 |  | at least 0.6 | 0.0935 | met |
| tune_q_min | fs_hot vdd=1.26 | 0.6976 |  | at least 0.6 | 0.0976 | met |
| tune_q_min | sf_cold vdd=1.14 | 0.6858 |  | at least 0.6 | 0.0858 | met |
| tune_q_min | sf_cold vdd=1.26 | 0.6908 |  | at least 0.6 | 0.0908 | met |
| tune_q_min | sf_hot vdd=1.14 | 0.6925 |  | at least 0.6 | 0.0925 | met |
| tune_q_min | sf_hot vdd=1.26 | 0.6973 |  | at least 0.6 | 0.0973 | met |
| tune_q_max | tt vdd=1.14 | 0.7147 |  | at most 0.85 | 0.135 | met |
| tune_q_max | tt vdd=1.26 | 0.7161 |  | at most 0.85 | 0.134 | met |
| tune_q_max | tt_cold vdd=1.14 | 0.7148 |  | at most 0.85 | 0.135 | met |
| tune_q_max | tt_cold vdd=1.26 | 0.7162 |  | at most 0.85 | 0.134 | met |
| tune_q_max | tt_hot vdd=1.14 | 0.7145 |  | at most 0.85 | 0.136 | met |
| tune_q_max | tt_hot vdd=1.26 | 0.7159 |  | at most 0.85 | 0.134 | met |
| tune_q_max | ss_cold vdd=1.14 | 0.7134 |  | at most 0.85 | 0.137 | met |
| tune_q_max | ss_cold vdd=1.26 | 0.7148 |  | at most 0.85 | 0.135 | met |
| tune_q_max | ss_hot vdd=1.14 | 0.7129 |  | at most 0.85 | 0.137 | met |
| tune_q_max | ss_hot vdd=1.26 | 0.7143 |  | at most 0.85 | 0.136 | met |
| tune_q_max | ff_cold vdd=1.14 | 0.7167 |  | at most 0.85 | 0.133 | met |
| tune_q_max | ff_cold vdd=1.26 | 0.7181 |  | at most 0.85 | 0.132 | met |
| tune_q_max | ff_hot vdd=1.14 | 0.7159 |  | at most 0.85 | 0.134 | met |
| tune_q_max | ff_hot vdd=1.26 | 0.7175 |  | at most 0.85 | 0.132 | met |
| tune_q_max | fs_cold vdd=1.14 | 0.7145 |  | at most 0.85 | 0.136 | met |
| tune_q_max | fs_cold vdd=1.26 | 0.716 |  | at most 0.85 | 0.134 | met |
| tune_q_max | fs_hot vdd=1.14 | 0.7142 |  | at most 0.85 | 0.136 | met |
| tune_q_max | fs_hot vdd=1.26 | 0.7156 |  | at most 0.85 | 0.134 | met |
| tune_q_max | sf_cold vdd=1.14 | 0.7152 |  | at most 0.85 | 0.135 | met |
| tune_q_max | sf_cold vdd=1.26 | 0.7165 |  | at most 0.85 | 0.134 | met |
| tune_q_max | sf_hot vdd=1.14 | 0.7147 |  | at most 0.85 | 0.135 | met |
| tune_q_max | sf_hot vdd=1.26 | 0.7161 |  | at most 0.85 | 0.134 | met |

| node | extracted capacitance (fF) | capacitor (pF) | share | budget |
|---|---|---|---|---|
| p (pin IN) | 150.5 | 8.82 | 1.71 % | 2 % |
| z | 279.5 | 35.29 | 0.79 % | 2 % |

Figures of the run: khn_biquad.area_um2 = 46626.8, khn_biquad.wiring_fF = 912.524, vdta.area_um2 = 5737.13, vdta.wiring_fF = 460.522.

## Mismatch counts

Mismatch counts of `signoff sim signoff/khn.toml ac --corner tt --samples 300 --out build/yields/ac` and `signoff sim signoff/khn.toml thd --corner ss_hot --samples 300 --out build/yields/thd` at a5320fc:

| figure | corner | limit | samples inside | least | greatest | mean | sigma/mean |
|---|---|---|---|---|---|---|---|
| f0_lp_mhz | tt | 0.95 to 1.05 MHz | 300 of 300 | 0.9644 | 1.0319 | 0.99809 | 1.16 % |
| f0_bp_mhz | tt | 0.95 to 1.05 MHz | 300 of 300 | 0.96465 | 1.0335 | 0.99935 | 1.19 % |
| both f0 | tt | both rows | 300 of 300 |  |  |  |  |
| lp_thd_pct | ss_hot | at most 1 % | 297 of 300 | 0.7949 | 1.0253 | 0.87213 | 4.36 % |

The worst THD is 1.0253 % in ss_hot sample 142, against 0.85463 % at ss_hot without mismatch.
