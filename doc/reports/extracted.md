# Biquad after extraction

This report is written by `python3 -m ennet.reports` from `build/signoff/khn/spec/values.csv`, the figures of signoff run signoff/khn.toml at f87e3e0 on eight cores, and signoff sim signoff/khn.toml BENCH --schematic for each of the five benches at the same commit. Every figure is from the netlist that Magic extracts from the layout with wire resistance and capacitance, and the schematic figures beside them come from `signoff sim --schematic` on the same sizing.

| corner | f0_lp | f0_bp | q_bp | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max | lp_noise | lp_thd | idd |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | 0.987 | 1.006 | 0.7017 | 0.1769 | 2.872 | 0.6776 | 0.7109 | 9.293 | 0.6775 | 62.43 |
| tt_cold |  |  | 0.7002 | 0.2032 | 3.317 | 0.6727 | 0.7109 | 9.303 | 0.6165 | 61.75 |
| tt_hot |  |  | 0.7031 | 0.153 | 2.435 | 0.6822 | 0.7107 | 9.22 | 0.756 | 63.18 |
| ss_cold |  |  | 0.6979 | 0.1795 | 2.913 | 0.6689 | 0.7095 | 9.17 | 0.7512 | 60.09 |
| ss_hot |  |  | 0.7009 | 0.1358 | 2.153 | 0.679 | 0.7093 | 9.079 | 0.8835 | 61.89 |
| ff_cold |  |  | 0.703 | 0.2351 | 3.833 | 0.676 | 0.7129 | 9.441 | 0.5121 | 63.38 |
| ff_hot |  |  | 0.706 | 0.1754 | 2.782 | 0.6856 | 0.7121 | 9.382 | 0.6403 | 64.48 |
| fs_cold |  |  | 0.7 | 0.2051 | 3.338 | 0.6729 | 0.7108 | 9.398 | 0.6015 | 62.23 |
| fs_hot |  |  | 0.703 | 0.1537 | 2.446 | 0.6824 | 0.7104 | 9.285 | 0.7493 | 63.53 |
| sf_cold |  |  | 0.7003 | 0.2026 | 3.311 | 0.6721 | 0.7111 | 9.219 | 0.6343 | 61.25 |
| sf_hot |  |  | 0.7034 | 0.1528 | 2.432 | 0.6818 | 0.7109 | 9.165 | 0.7622 | 62.82 |

| row | limit | unit | worst extracted | where | margin | worst on the schematic | where | change |
|---|---|---|---|---|---|---|---|---|
| f0_lp | 0.95 to 1.05 | MHz | 0.987 | tt | 0.037 | 0.9801 | tt | +0.70 % |
| f0_bp | 0.95 to 1.05 | MHz | 1.006 | tt | 0.0439 | 1.019 | tt | -1.22 % |
| q_bp | 0.6 to 0.85 |  | 0.6979 | ss_cold | 0.0979 | 0.7112 | ss_hot | -1.88 % |
| q_bp_mismatch | 0.6 to 0.85 |  | 0.677 | tt sample 9 | 0.077 | 0.6852 | tt sample 6 | -1.21 % |
| tune_f0_low | at most 0.25 | MHz | 0.2351 | ff_cold | 0.0149 | 0.2376 | ff_cold | -1.06 % |
| tune_f0_high | at least 2 | MHz | 2.153 | ss_hot | 0.153 | 2.096 | ss_hot | +2.70 % |
| tune_q_min | at least 0.6 |  | 0.6689 | ss_cold | 0.0689 | 0.7092 | ss_hot | -5.68 % |
| tune_q_max | at most 0.85 |  | 0.7129 | ff_cold | 0.137 | 0.7252 | ff_cold | -1.69 % |
| lp_noise | at most 10 | nA rms | 9.441 | ff_cold | 0.559 | 9.515 | ff_cold | -0.78 % |
| lp_thd | at most 1 | % | 0.8835 | ss_hot | 0.116 | 0.8788 | ss_hot | +0.54 % |
| idd | at most 150 | uA | 64.48 | ff_hot | 85.5 | 64.52 | ff_hot | -0.06 % |

Stretch rows, printed only:

- area: 4.692e+04 um2 at the bounding box of khn_biquad (at most 60000, met)
- f0_spread: 0.01205  at tt, sigma/mean of 40 samples (at most 0.03, met)

Figures the benches print beside the rows, extracted:

| corner | ac.f0_split_pct | ac.peak_above_5mhz_db | thd.lp_hd2_pct | thd.lp_hd3_pct | tune.f0_split_top_pct | tune.s_f0_ib | supply.lp_dc_ua |
|---|---|---|---|---|---|---|---|
| tt | 1.923 | -10.92 | 0.2361 | 0.6343 | 0.4401 | 0.8333 | -0.1874 |
| tt_cold | 1.765 | -9.623 | 0.2454 | 0.5648 | 1.176 | 0.8338 | -0.06454 |
| tt_hot | 2.09 | -12.34 | 0.2369 | 0.7171 | 0.2552 | 0.8292 | -0.3077 |
| ss_cold | 1.369 | -10.68 | 0.2953 | 0.6896 | 1.751 | 0.8337 | 0.2151 |
| ss_hot | 1.728 | -13.38 | 0.2386 | 0.8496 | 0.2758 | 0.8288 | -0.1186 |
| ff_cold | 2.272 | -8.367 | 0.2329 | 0.4555 | 0.4821 | 0.8321 | -0.3088 |
| ff_hot | 2.555 | -11.13 | 0.2369 | 0.5941 | 0.8955 | 0.829 | -0.4756 |
| fs_cold | 1.739 | -9.598 | 0.2401 | 0.5508 | 1.204 | 0.8325 | -0.1913 |
| fs_hot | 2.07 | -12.34 | 0.2478 | 0.7062 | 0.2527 | 0.8283 | -0.3957 |
| sf_cold | 1.803 | -9.592 | 0.2627 | 0.5766 | 1.164 | 0.8353 | 0.07385 |
| sf_hot | 2.12 | -12.3 | 0.232 | 0.7252 | 0.2546 | 0.8299 | -0.2123 |

Figures beside goals that are not rows of the specification:

| figure | value | where | goal | state |
|---|---|---|---|---|
| f0 split at tt | 1.923 % | tt | under 1 % | not met |
| worst supply current | 64.48 uA | ff_hot | under 60 uA | not met |
| dynamic range of a 5 uA peak over the worst LP noise | 51.47 dB | LP noise 9.441 nA at ff_cold | over 55 dB | not met |

Rows of signoff sim signoff/khn.toml tune at every corner with --at vdd=1.14,1.26 on the extracted biquad at f87e3e0, the tune_supply run of python3 -m ennet.crossings, from `build/crossings/tune_supply/spec/values.csv`:

| row | where | value | unit | limit | margin | state |
|---|---|---|---|---|---|---|
| tune_f0_low | tt vdd=1.14 | 0.1748 | MHz | at most 0.25 | 0.0752 | met |
| tune_f0_low | tt vdd=1.26 | 0.179 | MHz | at most 0.25 | 0.071 | met |
| tune_f0_low | tt_cold vdd=1.14 | 0.2005 | MHz | at most 0.25 | 0.0495 | met |
| tune_f0_low | tt_cold vdd=1.26 | 0.2057 | MHz | at most 0.25 | 0.0443 | met |
| tune_f0_low | tt_hot vdd=1.14 | 0.1511 | MHz | at most 0.25 | 0.0989 | met |
| tune_f0_low | tt_hot vdd=1.26 | 0.1547 | MHz | at most 0.25 | 0.0953 | met |
| tune_f0_low | ss_cold vdd=1.14 | 0.177 | MHz | at most 0.25 | 0.073 | met |
| tune_f0_low | ss_cold vdd=1.26 | 0.1818 | MHz | at most 0.25 | 0.0682 | met |
| tune_f0_low | ss_hot vdd=1.14 | 0.1341 | MHz | at most 0.25 | 0.116 | met |
| tune_f0_low | ss_hot vdd=1.26 | 0.1373 | MHz | at most 0.25 | 0.113 | met |
| tune_f0_low | ff_cold vdd=1.14 | 0.2321 | MHz | at most 0.25 | 0.0179 | met |
| tune_f0_low | ff_cold vdd=1.26 | 0.2378 | MHz | at most 0.25 | 0.0122 | met |
| tune_f0_low | ff_hot vdd=1.14 | 0.1733 | MHz | at most 0.25 | 0.0767 | met |
| tune_f0_low | ff_hot vdd=1.26 | 0.1772 | MHz | at most 0.25 | 0.0728 | met |
| tune_f0_low | fs_cold vdd=1.14 | 0.2023 | MHz | at most 0.25 | 0.0477 | met |
| tune_f0_low | fs_cold vdd=1.26 | 0.2076 | MHz | at most 0.25 | 0.0424 | met |
| tune_f0_low | fs_hot vdd=1.14 | 0.1519 | MHz | at most 0.25 | 0.0981 | met |
| tune_f0_low | fs_hot vdd=1.26 | 0.1555 | MHz | at most 0.25 | 0.0945 | met |
| tune_f0_low | sf_cold vdd=1.14 | 0.2 | MHz | at most 0.25 | 0.05 | met |
| tune_f0_low | sf_cold vdd=1.26 | 0.2051 | MHz | at most 0.25 | 0.0449 | met |
| tune_f0_low | sf_hot vdd=1.14 | 0.1511 | MHz | at most 0.25 | 0.0989 | met |
| tune_f0_low | sf_hot vdd=1.26 | 0.1545 | MHz | at most 0.25 | 0.0955 | met |
| tune_f0_high | tt vdd=1.14 | 2.812 | MHz | at least 2 | 0.812 | met |
| tune_f0_high | tt vdd=1.26 | 2.929 | MHz | at least 2 | 0.929 | met |
| tune_f0_high | tt_cold vdd=1.14 | 3.237 | MHz | at least 2 | 1.24 | met |
| tune_f0_high | tt_cold vdd=1.26 | 3.391 | MHz | at least 2 | 1.39 | met |
| tune_f0_high | tt_hot vdd=1.14 | 2.39 | MHz | at least 2 | 0.39 | met |
| tune_f0_high | tt_hot vdd=1.26 | 2.477 | MHz | at least 2 | 0.477 | met |
| tune_f0_high | ss_cold vdd=1.14 | 2.811 | MHz | at least 2 | 0.811 | met |
| tune_f0_high | ss_cold vdd=1.26 | 2.993 | MHz | at least 2 | 0.993 | met |
| tune_f0_high | ss_hot vdd=1.14 | 2.099 | MHz | at least 2 | 0.0992 | met |
| tune_f0_high | ss_hot vdd=1.26 | 2.197 | MHz | at least 2 | 0.197 | met |
| tune_f0_high | ff_cold vdd=1.14 | 3.753 | MHz | at least 2 | 1.75 | met |
| tune_f0_high | ff_cold vdd=1.26 | 3.91 | MHz | at least 2 | 1.91 | met |
| tune_f0_high | ff_hot vdd=1.14 | 2.736 | MHz | at least 2 | 0.736 | met |
| tune_f0_high | ff_hot vdd=1.26 | 2.826 | MHz | at least 2 | 0.826 | met |
| tune_f0_high | fs_cold vdd=1.14 | 3.267 | MHz | at least 2 | 1.27 | met |
| tune_f0_high | fs_cold vdd=1.26 | 3.405 | MHz | at least 2 | 1.41 | met |
| tune_f0_high | fs_hot vdd=1.14 | 2.401 | MHz | at least 2 | 0.401 | met |
| tune_f0_high | fs_hot vdd=1.26 | 2.485 | MHz | at least 2 | 0.485 | met |
| tune_f0_high | sf_cold vdd=1.14 | 3.217 | MHz | at least 2 | 1.22 | met |
| tune_f0_high | sf_cold vdd=1.26 | 3.393 | MHz | at least 2 | 1.39 | met |
| tune_f0_high | sf_hot vdd=1.14 | 2.381 | MHz | at least 2 | 0.381 | met |
| tune_f0_high | sf_hot vdd=1.26 | 2.478 | MHz | at least 2 | 0.478 | met |
| tune_q_min | tt vdd=1.14 | 0.6755 |  | at least 0.6 | 0.0755 | met |
| tune_q_min | tt vdd=1.26 | 0.679 |  | at least 0.6 | 0.079 | met |
| tune_q_min | tt_cold vdd=1.14 | 0.6707 |  | at least 0.6 | 0.0707 | met |
| tune_q_min | tt_cold vdd=1.26 | 0.6741 |  | at least 0.6 | 0.0741 | met |
| tune_q_min | tt_hot vdd=1.14 | 0.6799 |  | at least 0.6 | 0.0799 | met |
| tune_q_min | tt_hot vdd=1.26 | 0.6838 |  | at least 0.6 | 0.0838 | met |
| tune_q_min | ss_cold vdd=1.14 | 0.6649 |  | at least 0.6 | 0.0649 | met |
| tune_q_min | ss_cold vdd=1.26 | 0.6709 |  | at least 0.6 | 0.0709 | met |
| tune_q_min | ss_hot vdd=1.14 | 0.6758 |  | at least 0.6 | 0.0758 | met |
| tune_q_min | ss_hot vdd=1.26 | 0.681 |  | at least 0.6 | 0.081 | met |
| tune_q_min | ff_cold vdd=1.14 | 0.6742 |  | at least 0.6 | 0.0742 | met |
| tune_q_min | ff_cold vdd=1.26 | 0.6772 |  | at least 0.6 | 0.0772 | met |
| tune_q_min | ff_hot vdd=1.14 | 0.6834 |  | at least 0.6 | 0.0834 | met |
| tune_q_min | ff_hot vdd=1.26 | 0.6871 |  | at least 0.6 | 0.0871 | met |
| tune_q_min | fs_cold vdd=1.14 | 0.6711 |  | at least 0.6 | 0.0711 | met |
| tune_q_min | fs_cold vdd=1.26 | 0.6742 |  | at least 0.6 | 0.0742 | met |
| tune_q_min | fs_hot vdd=1.14 | 0.6801 |  | at least 0.6 | 0.0801 | met |
| tune_q_min | fs_hot vdd=1.26 | 0.6839 |  | at least 0.6 | 0.0839 | met |
| tune_q_min | sf_cold vdd=1.14 | 0.6695 |  | at least 0.6 | 0.0695 | met |
| tune_q_min | sf_cold vdd=1.26 | 0.6737 |  | at least 0.6 | 0.0737 | met |
| tune_q_min | sf_hot vdd=1.14 | 0.6792 |  | at least 0.6 | 0.0792 | met |
| tune_q_min | sf_hot vdd=1.26 | 0.6835 |  | at least 0.6 | 0.0835 | met |
| tune_q_max | tt vdd=1.14 | 0.7102 |  | at most 0.85 | 0.14 | met |
| tune_q_max | tt vdd=1.26 | 0.7115 |  | at most 0.85 | 0.138 | met |
| tune_q_max | tt_cold vdd=1.14 | 0.7102 |  | at most 0.85 | 0.14 | met |
| tune_q_max | tt_cold vdd=1.26 | 0.7115 |  | at most 0.85 | 0.138 | met |
| tune_q_max | tt_hot vdd=1.14 | 0.71 |  | at most 0.85 | 0.14 | met |
| tune_q_max | tt_hot vdd=1.26 | 0.7114 |  | at most 0.85 | 0.139 | met |
| tune_q_max | ss_cold vdd=1.14 | 0.7088 |  | at most 0.85 | 0.141 | met |
| tune_q_max | ss_cold vdd=1.26 | 0.7102 |  | at most 0.85 | 0.14 | met |
| tune_q_max | ss_hot vdd=1.14 | 0.7085 |  | at most 0.85 | 0.142 | met |
| tune_q_max | ss_hot vdd=1.26 | 0.7098 |  | at most 0.85 | 0.14 | met |
| tune_q_max | ff_cold vdd=1.14 | 0.712 |  | at most 0.85 | 0.138 | met |
| tune_q_max | ff_cold vdd=1.26 | 0.7134 |  | at most 0.85 | 0.137 | met |
| tune_q_max | ff_hot vdd=1.14 | 0.7113 |  | at most 0.85 | 0.139 | met |
| tune_q_max | ff_hot vdd=1.26 | 0.7128 |  | at most 0.85 | 0.137 | met |
| tune_q_max | fs_cold vdd=1.14 | 0.7098 |  | at most 0.85 | 0.14 | met |
| tune_q_max | fs_cold vdd=1.26 | 0.7113 |  | at most 0.85 | 0.139 | met |
| tune_q_max | fs_hot vdd=1.14 | 0.7097 |  | at most 0.85 | 0.14 | met |
| tune_q_max | fs_hot vdd=1.26 | 0.7111 |  | at most 0.85 | 0.139 | met |
| tune_q_max | sf_cold vdd=1.14 | 0.7105 |  | at most 0.85 | 0.139 | met |
| tune_q_max | sf_cold vdd=1.26 | 0.7118 |  | at most 0.85 | 0.138 | met |
| tune_q_max | sf_hot vdd=1.14 | 0.7103 |  | at most 0.85 | 0.14 | met |
| tune_q_max | sf_hot vdd=1.26 | 0.7116 |  | at most 0.85 | 0.138 | met |

| node | extracted capacitance (fF) | capacitor (pF) | share | budget |
|---|---|---|---|---|
| p (pin IN) | 140.4 | 9.00 | 1.56 % | 2 % |
| z | 264.0 | 36.00 | 0.73 % | 2 % |

Figures of the run: khn_biquad.area_um2 = 46922.4, khn_biquad.wiring_fF = 891.863, vdta.area_um2 = 5755.58, vdta.wiring_fF = 462.015.

## Mismatch counts

Mismatch counts of `signoff sim signoff/khn.toml ac --corner tt --samples 300 --out build/yields/ac` and `signoff sim signoff/khn.toml thd --corner ss_hot --samples 300 --out build/yields/thd` at f87e3e0 (its tree differed only in documents and the report writer):

| figure | corner | limit | samples inside | least | greatest | mean | sigma/mean |
|---|---|---|---|---|---|---|---|
| f0_lp_mhz | tt | 0.95 to 1.05 MHz | 300 of 300 | 0.95242 | 1.0222 | 0.98553 | 1.25 % |
| f0_bp_mhz | tt | 0.95 to 1.05 MHz | 300 of 300 | 0.97081 | 1.0429 | 1.0046 | 1.26 % |
| both f0 | tt | both rows | 300 of 300 |  |  |  |  |
| lp_thd_pct | ss_hot | at most 1 % | 294 of 300 | 0.82159 | 1.0647 | 0.90072 | 4.45 % |

The worst THD is 1.0647 % in ss_hot sample 162, against 0.8835 % at ss_hot without mismatch.

