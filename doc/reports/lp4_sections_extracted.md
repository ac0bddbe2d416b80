# Sections of the fourth-order low-pass over the tuning list, extracted

This report was written by `python3 -m ennet.design.lp4_sections --build build --jobs 6 --extracted` at commit bc2cad0 (dirty), from the extracted netlists named below.

The low-pass `khn_lp4` cascades a high-Q KHN section (Q 1.3066, gm2/gm1 = 2) and a low-Q section (Q 0.5412, gm2/gm1 = 4). Both sections of a fourth-order Butterworth response share the pole radius, so the f0 of each section should equal the cascade's f3. The cascade's f3 moves by about 0.6 times each section's Q error, and the peaking and the droop depend on both Qs.

Each section was drawn as a cell of its own and extracted alone with R and C by `signoff extract signoff/studies/lp4_sections.toml khn_lp4_s1 khn_lp4_s2`. Each extracted section was wrapped as `khn_biquad` and run on the biquad's `ac` bench at half the block's IBIAS, because the block's IBIAS pin feeds both sections' bias diodes, which are drawn alike. The whole low-pass, extracted with R and C by the `pex` step of `signoff run signoff/lp4.toml`, was run on its `response` bench at the block's IBIAS. The biases are the lowest and highest points of the block's tuning list and its nominal IBIAS. Each corner takes its process, temperature and MIM corner from the low-pass's limits, and every run used the kit's models with no mismatch. The design review asks for these figures (Reading of the fourth-order low-pass, finding L4).

| netlist | cell | extracted by |
|---|---|---|
| `build/extracted/khn_lp4_s1.spice` | `khn_lp4_s1`, high-Q section | `signoff extract` |
| `build/extracted/khn_lp4_s2.spice` | `khn_lp4_s2`, low-Q section | `signoff extract` |
| `build/signoff/lp4/netlists/khn_lp4.spice` | `khn_lp4`, the whole low-pass | `signoff run`, step `pex` |

## Targets

| figure | lowest bias | nominal bias | highest bias |
|---|---|---|---|
| section f0 and cascade f3 (MHz) | at most 0.25 | 0.95 to 1.05 (tt only) | at least 2 |
| peaking (dB) | at most 0.5 | at most 0.5 | at most 0.5 |
| droop at f3/2 (dB) | at least -0.5 | at least -0.5 | at least -0.5 |

The Q error is the measured Q (`q_bp`) over the section's target, less one. A cascade figure outside the row that judges it at its corner is marked as a miss.

## Results

| corner | bias | IBIAS block / section (uA) | high-Q f0 LP / BP (MHz) | high-Q Q (error) | low-Q f0 LP / BP (MHz) | low-Q Q (error) | f3 (MHz) | peaking (dB) | droop (dB) |
|---|---|---|---|---|---|---|---|---|---|
| tt | lowest | 1.632 / 0.816 | 0.1772 / 0.1770 | 1.2706 (-2.8 %) | 0.1782 / 0.1765 | 0.5495 (+1.5 %) | 0.1750 | 0.005 | -0.025 |
| tt | nominal | 11.59 / 5.796 | 0.9936 / 0.9968 | 1.2762 (-2.3 %) | 1.0354 / 0.9992 | 0.5318 (-1.7 %) | 0.9769 | 0.000 | -0.149 |
| tt | highest | 44.03 / 22.02 | 2.7745 / 2.7779 | 1.2570 (-3.8 %) | 3.2194 / 2.7973 | 0.4999 (-7.6 %) | 2.6445 | 0.000 | -0.389 |
| ss_hot | lowest | 1.632 / 0.816 | 0.1362 / 0.1358 | 1.2647 (-3.2 %) | 0.1370 / 0.1354 | 0.5483 (+1.3 %) | 0.1338 | 0.000 | -0.046 |
| ss_hot | nominal | 11.59 / 5.796 | 0.7554 / 0.7564 | 1.2677 (-3.0 %) | 0.7828 / 0.7572 | 0.5328 (-1.6 %) | 0.7379 | 0.000 | -0.162 |
| ss_hot | highest | 44.03 / 22.02 | 2.0891 / 2.0876 | 1.2473 (-4.5 %) | 2.3581 / 2.0947 | 0.5043 (-6.8 %) | 1.9754 (miss) | 0.000 | -0.393 |
| ff_cold | lowest | 1.632 / 0.816 | 0.2348 / 0.2349 | 1.2787 (-2.1 %) | 0.2360 / 0.2344 | 0.5506 (+1.7 %) | 0.2333 | 0.016 | -0.001 |
| ff_cold | nominal | 11.59 / 5.796 | 1.3208 / 1.3290 | 1.2889 (-1.4 %) | 1.3853 / 1.3351 | 0.5307 (-1.9 %) | 1.3106 | 0.000 | -0.131 |
| ff_cold | highest | 44.03 / 22.02 | 3.6791 / 3.6945 | 1.2700 (-2.8 %) | 4.4084 / 3.7378 | 0.4943 (-8.7 %) | 3.5424 | 0.000 | -0.389 |

## Split of the sections' f0

The split is the f0 of LP of section 1 (high-Q) over that of section 2 (low-Q), less one. Both sections of the Butterworth response should share one f0, so a split takes the cascade's two pole pairs off one radius.

| corner | bias | high-Q f0 LP (MHz) | low-Q f0 LP (MHz) | split |
|---|---|---|---|---|
| tt | lowest | 0.1772 | 0.1782 | -0.57 % |
| tt | nominal | 0.9936 | 1.0354 | -4.04 % |
| tt | highest | 2.7745 | 3.2194 | -13.82 % |
| ss_hot | lowest | 0.1362 | 0.1370 | -0.60 % |
| ss_hot | nominal | 0.7554 | 0.7828 | -3.49 % |
| ss_hot | highest | 2.0891 | 2.3581 | -11.41 % |
| ff_cold | lowest | 0.2348 | 0.2360 | -0.50 % |
| ff_cold | nominal | 1.3208 | 1.3853 | -4.65 % |
| ff_cold | highest | 3.6791 | 4.4084 | -16.54 % |

The largest split is -16.54 %, at ff_cold and the highest bias.

## Worst points

The high-Q section's largest Q error is -4.5 % (Q = 1.2473), at ss_hot and the highest bias.
The low-Q section's largest Q error is -8.7 % (Q = 0.4943), at ff_cold and the highest bias.

The least margin of each row over the corners that it judges is given below. A negative margin is a miss.

| row | bias | corner | value | margin |
|---|---|---|---|---|
| tune_f3_low | lowest | ff_cold | 0.2333 MHz | +0.0167 MHz |
| tune_peaking | lowest | ff_cold | 0.0159 dB | +0.484 dB |
| tune_droop | lowest | ss_hot | -0.04618 dB | +0.454 dB |
| f3 | nominal | tt | 0.9769 MHz | +0.0269 MHz |
| peaking | nominal | tt | 0 dB | +0.5 dB |
| droop | nominal | ss_hot | -0.1615 dB | +0.339 dB |
| tune_f3_high | highest | ss_hot | 1.975 MHz | -0.0246 MHz |
| tune_peaking | highest | tt | 0 dB | +0.5 dB |
| tune_droop | highest | ss_hot | -0.3929 dB | +0.107 dB |

You can run the same command again after `make build` and both extractions. Its runs are kept under `lp4_sections_extracted` in the build folder.
