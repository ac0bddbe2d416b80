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

This run was made with `signoff sim -j 4 --out build/crossings/corners --corner ss_bcs_cold,ss_bcs_hot,ff_wcs_cold,ff_wcs_hot,ss_cold_low,ss_hot_low,ff_hot_low --samples 0 signoff/crossings/khn.toml ac tune` at commit a5320fc.

| row | figure | limit | unit | worst | where | margin | state |
|---|---|---|---|---|---|---|---|
| f0_lp | ac.f0_lp_mhz | 0.95 to 1.05 | MHz | 0.74647 | ss_hot_low | -0.204 | figure only |
| f0_bp | ac.f0_bp_mhz | 0.95 to 1.05 | MHz | 0.745 | ss_hot_low | -0.205 | figure only |
| q_bp | ac.q_bp | 0.6 to 0.85 |  | 0.70455 | ss_cold_low | 0.105 | met |
| tune_f0_low | tune.f0_low_mhz | at most 0.25 | MHz | 0.21874 | ss_bcs_cold | 0.0313 | met |
| tune_f0_high | tune.f0_high_mhz | at least 2 | MHz | 2.0493 | ss_hot_low | 0.0493 | met |
| tune_q_min | tune.q_min | at least 0.6 |  | 0.68063 | ss_cold_low | 0.0806 | met |
| tune_q_max | tune.q_max | at most 0.85 |  | 0.71716 | ss_bcs_cold | 0.133 | met |

| corner | f0_lp | f0_bp | q_bp | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max |
|---|---|---|---|---|---|---|---|
| ss_bcs_cold | 1.249 | 1.254 | 0.7107 | 0.2187 | 3.475 | 0.6907 | 0.7172 |
| ss_bcs_hot | 0.9207 | 0.9261 | 0.7124 | 0.1654 | 2.568 | 0.6976 | 0.7167 |
| ff_wcs_cold | 1.097 | 1.094 | 0.7069 | 0.1932 | 3.052 | 0.6872 | 0.7144 |
| ff_wcs_hot | 0.8014 | 0.8009 | 0.7089 | 0.1441 | 2.238 | 0.6938 | 0.7136 |
| ss_cold_low | 1.009 | 1.004 | 0.7045 | 0.1777 | 2.744 | 0.6806 | 0.7134 |
| ss_hot_low | 0.7465 | 0.745 | 0.7065 | 0.1345 | 2.049 | 0.6887 | 0.7129 |
| ff_hot_low | 0.956 | 0.9623 | 0.7118 | 0.1731 | 2.691 | 0.6972 | 0.7159 |

## The tune bench at every locked corner at 1.14 V and 1.26 V

This run was made with `signoff sim -j 4 --out build/crossings/tune_supply --corner tt,tt_cold,tt_hot,ss_cold,ss_hot,ff_cold,ff_hot,fs_cold,fs_hot,sf_cold,sf_hot --samples 0 --at vdd=1.14,1.26 signoff/crossings/khn.toml tune` at commit a5320fc.

| row | figure | limit | unit | worst | where | margin | state |
|---|---|---|---|---|---|---|---|
| tune_f0_low | tune.f0_low_mhz | at most 0.25 | MHz | 0.23754 | ff_cold vdd=1.26 | 0.0125 | met |
| tune_f0_high | tune.f0_high_mhz | at least 2 | MHz | 2.0493 | ss_hot vdd=1.14 | 0.0493 | met |
| tune_q_min | tune.q_min | at least 0.6 |  | 0.68063 | ss_cold vdd=1.14 | 0.0806 | met |
| tune_q_max | tune.q_max | at most 0.85 |  | 0.71807 | ff_cold vdd=1.26 | 0.132 | met |

| corner | tune_f0_low | tune_f0_high | tune_q_min | tune_q_max |
|---|---|---|---|---|
| tt vdd=1.14 | 0.175 | 2.742 | 0.6903 | 0.7147 |
| tt vdd=1.26 | 0.1791 | 2.855 | 0.6943 | 0.7161 |
| tt_cold vdd=1.14 | 0.2008 | 3.156 | 0.6871 | 0.7148 |
| tt_cold vdd=1.26 | 0.2059 | 3.304 | 0.6912 | 0.7162 |
| tt_hot vdd=1.14 | 0.1513 | 2.337 | 0.6932 | 0.7145 |
| tt_hot vdd=1.26 | 0.1548 | 2.422 | 0.6975 | 0.7159 |
| ss_cold vdd=1.14 | 0.1777 | 2.744 | 0.6806 | 0.7134 |
| ss_cold vdd=1.26 | 0.1824 | 2.918 | 0.6874 | 0.7148 |
| ss_hot vdd=1.14 | 0.1345 | 2.049 | 0.6887 | 0.7129 |
| ss_hot vdd=1.26 | 0.1377 | 2.143 | 0.6944 | 0.7143 |
| ff_cold vdd=1.14 | 0.2318 | 3.657 | 0.6913 | 0.7167 |
| ff_cold vdd=1.26 | 0.2375 | 3.808 | 0.695 | 0.7181 |
| ff_hot vdd=1.14 | 0.1731 | 2.691 | 0.6972 | 0.7159 |
| ff_hot vdd=1.26 | 0.177 | 2.78 | 0.7014 | 0.7175 |
| fs_cold vdd=1.14 | 0.2026 | 3.185 | 0.6876 | 0.7145 |
| fs_cold vdd=1.26 | 0.2078 | 3.318 | 0.6913 | 0.716 |
| fs_hot vdd=1.14 | 0.1521 | 2.347 | 0.6935 | 0.7142 |
| fs_hot vdd=1.26 | 0.1556 | 2.429 | 0.6976 | 0.7156 |
| sf_cold vdd=1.14 | 0.2002 | 3.137 | 0.6858 | 0.7152 |
| sf_cold vdd=1.26 | 0.2052 | 3.307 | 0.6908 | 0.7165 |
| sf_hot vdd=1.14 | 0.1512 | 2.328 | 0.6925 | 0.7147 |
| sf_hot vdd=1.26 | 0.1545 | 2.424 | 0.6973 | 0.7161 |

## The noise bench at ff_cold at 1.14 V and 1.26 V

This run was made with `signoff sim -j 4 --out build/crossings/noise_supply --corner ff_cold --samples 0 --at vdd=1.14,1.26 signoff/crossings/khn.toml noise` at commit a5320fc.

| row | figure | limit | unit | worst | where | margin | state |
|---|---|---|---|---|---|---|---|
| lp_noise | noise.lp_noise_na | at most 10 | nA rms | 9.5469 | ff_cold vdd=1.26 | 0.453 | met |

| corner | lp_noise |
|---|---|
| ff_cold vdd=1.14 | 9.402 |
| ff_cold vdd=1.26 | 9.547 |

## The thd bench at ss_hot at 1.14 V and 1.26 V

This run was made with `signoff sim -j 4 --out build/crossings/thd_supply --corner ss_hot --samples 0 --at vdd=1.14,1.26 signoff/crossings/khn.toml thd` at commit a5320fc.

| row | figure | limit | unit | worst | where | margin | state |
|---|---|---|---|---|---|---|---|
| lp_thd | thd.lp_thd_pct | at most 1 | % | 0.88961 | ss_hot vdd=1.14 | 0.11 | met |

| corner | lp_thd |
|---|---|
| ss_hot vdd=1.14 | 0.8896 |
| ss_hot vdd=1.26 | 0.8257 |

Rows missed in these runs: none.
