# Biquad at the corner crossings

This report is written by `python3 -m ennet.crossings` from the runs under `build/crossings`. The extracted `khn_biquad` is simulated here at the corners that the ranges of its specification allow beyond the locked ones (Ennet architecture, section Corners and mismatch). Each crossing pairs a MOS corner with a MIM corner or a supply that the locked corners do not combine.

| corner | MOS | MIM | supply (V) | temperature (C) |
|---|---|---|---|---|
| ss_bcs_cold | ss | bcs | 1.2 | -20 |
| ss_bcs_hot | ss | bcs | 1.2 | 85 |
| ff_wcs_cold | ff | wcs | 1.2 | -20 |
| ff_wcs_hot | ff | wcs | 1.2 | 85 |
| ss_cold_low | ss | wcs | 1.14 | -20 |
| ss_hot_low | ss | wcs | 1.14 | 85 |
| ff_hot_low | ff | bcs | 1.14 | 85 |

Every limit is that of the locked specification. A row's worst is the value nearest to or furthest past its limits. The rows f0_lp and f0_bp hold at tt only, so at a crossing their worst figures are given beside their ranges and are neither met nor missed.

## The ac and tune benches at the crossing corners

This run was made with `signoff sim -j 3 --out build/crossings/corners --corner ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_cold_low,ss_hot_low,ff_hot_low --samples 0 signoff/crossings/khn.toml ac tune` at commit f87e3e0 (dirty).

| row | figure | limit | unit | worst | where | margin | state |
|---|---|---|---|---|---|---|---|
| f0_lp | ac.f0_lp_mhz | 0.95 to 1.05 | MHz | 0.73645 | ss_hot_low | -0.214 | figure only |
| f0_bp | ac.f0_bp_mhz | 0.95 to 1.05 | MHz | 1.2617 | ss_bcs_cold | -0.212 | figure only |
| q_bp | ac.q_bp | 0.6 to 0.85 |  | 0.69643 | ss_cold_low | 0.0964 | met |
| tune_f0_low | tune.f0_low_mhz | at most 0.25 | MHz | 0.21903 | ss_bcs_cold | 0.031 | met |
| tune_f0_high | tune.f0_high_mhz | at least 2 | MHz | 2.0992 | ss_hot_low | 0.0992 | met |
| tune_q_min | tune.q_min | at least 0.6 |  | 0.66487 | ss_cold_low | 0.0649 | met |
| tune_q_max | tune.q_max | at most 0.85 |  | 0.71251 | ss_bcs_cold | 0.137 | met |

| corner | f0_lp | f0_bp | q_bp | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max |
|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 1.235 | 1.262 | 0.7023 | 0.219 | 3.564 | 0.6742 | 0.7125 |
| ss_bcs_hot | 0.9087 | 0.9314 | 0.7052 | 0.1656 | 2.611 | 0.6842 | 0.7122 |
| ff_wcs_cold | 1.084 | 1.1 | 0.6984 | 0.1926 | 3.132 | 0.6702 | 0.7098 |
| ff_wcs_hot | 0.7909 | 0.8052 | 0.7015 | 0.1437 | 2.295 | 0.68 | 0.7091 |
| ss_cold_low | 0.9965 | 1.01 | 0.6964 | 0.177 | 2.811 | 0.6649 | 0.7088 |
| ss_hot_low | 0.7364 | 0.7491 | 0.6995 | 0.1341 | 2.099 | 0.6758 | 0.7085 |
| ff_hot_low | 0.9437 | 0.9678 | 0.7045 | 0.1733 | 2.736 | 0.6834 | 0.7113 |

## The tune bench at every locked corner at 1.14 V and 1.26 V

This run was made with `signoff sim -j 3 --out build/crossings/tune_supply --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 --at vdd=1.14,1.26 signoff/crossings/khn.toml tune` at commit f87e3e0 (dirty).

| row | figure | limit | unit | worst | where | margin | state |
|---|---|---|---|---|---|---|---|
| tune_f0_low | tune.f0_low_mhz | at most 0.25 | MHz | 0.23781 | ff_cold vdd=1.26 | 0.0122 | met |
| tune_f0_high | tune.f0_high_mhz | at least 2 | MHz | 2.0992 | ss_hot vdd=1.14 | 0.0992 | met |
| tune_q_min | tune.q_min | at least 0.6 |  | 0.66487 | ss_cold vdd=1.14 | 0.0649 | met |
| tune_q_max | tune.q_max | at most 0.85 |  | 0.71337 | ff_cold vdd=1.26 | 0.137 | met |

| corner | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max |
|---|---|---|---|---|
| tt vdd=1.14 | 0.1748 | 2.812 | 0.6755 | 0.7102 |
| tt vdd=1.26 | 0.179 | 2.929 | 0.679 | 0.7115 |
| tt_cold vdd=1.14 | 0.2005 | 3.237 | 0.6707 | 0.7102 |
| tt_cold vdd=1.26 | 0.2057 | 3.391 | 0.6741 | 0.7115 |
| tt_hot vdd=1.14 | 0.1511 | 2.39 | 0.6799 | 0.71 |
| tt_hot vdd=1.26 | 0.1547 | 2.477 | 0.6838 | 0.7114 |
| ss_cold vdd=1.14 | 0.177 | 2.811 | 0.6649 | 0.7088 |
| ss_cold vdd=1.26 | 0.1818 | 2.993 | 0.6709 | 0.7102 |
| ss_hot vdd=1.14 | 0.1341 | 2.099 | 0.6758 | 0.7085 |
| ss_hot vdd=1.26 | 0.1373 | 2.197 | 0.681 | 0.7098 |
| ff_cold vdd=1.14 | 0.2321 | 3.753 | 0.6742 | 0.712 |
| ff_cold vdd=1.26 | 0.2378 | 3.91 | 0.6772 | 0.7134 |
| ff_hot vdd=1.14 | 0.1733 | 2.736 | 0.6834 | 0.7113 |
| ff_hot vdd=1.26 | 0.1772 | 2.826 | 0.6871 | 0.7128 |
| fs_cold vdd=1.14 | 0.2023 | 3.267 | 0.6711 | 0.7098 |
| fs_cold vdd=1.26 | 0.2076 | 3.405 | 0.6742 | 0.7113 |
| fs_hot vdd=1.14 | 0.1519 | 2.401 | 0.6801 | 0.7097 |
| fs_hot vdd=1.26 | 0.1555 | 2.485 | 0.6839 | 0.7111 |
| sf_cold vdd=1.14 | 0.2 | 3.217 | 0.6695 | 0.7105 |
| sf_cold vdd=1.26 | 0.2051 | 3.393 | 0.6737 | 0.7118 |
| sf_hot vdd=1.14 | 0.1511 | 2.381 | 0.6792 | 0.7103 |
| sf_hot vdd=1.26 | 0.1545 | 2.478 | 0.6835 | 0.7116 |

## The noise bench at ff_cold at 1.14 V and 1.26 V

This run was made with `signoff sim -j 3 --out build/crossings/noise_supply --corner ff_cold --samples 0 --at vdd=1.14,1.26 signoff/crossings/khn.toml noise` at commit f87e3e0 (dirty).

| row | figure | limit | unit | worst | where | margin | state |
|---|---|---|---|---|---|---|---|
| lp_noise | noise.lp_noise_na | at most 10 | nA rms | 9.5091 | ff_cold vdd=1.26 | 0.491 | met |

| corner | lp_noise |
|---|---|
| ff_cold vdd=1.14 | 9.365 |
| ff_cold vdd=1.26 | 9.509 |

## The thd bench at ss_hot at 1.14 V and 1.26 V

This run was made with `signoff sim -j 3 --out build/crossings/thd_supply --corner ss_hot --samples 0 --at vdd=1.14,1.26 signoff/crossings/khn.toml thd` at commit f87e3e0 (dirty).

| row | figure | limit | unit | worst | where | margin | state |
|---|---|---|---|---|---|---|---|
| lp_thd | thd.lp_thd_pct | at most 1 | % | 0.91896 | ss_hot vdd=1.14 | 0.081 | met |

| corner | lp_thd |
|---|---|
| ss_hot vdd=1.14 | 0.919 |
| ss_hot vdd=1.26 | 0.8541 |

Rows missed in these runs: none.
