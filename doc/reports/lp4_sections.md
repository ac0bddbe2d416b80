# Sections of the fourth-order low-pass over the tuning list

The low-pass `khn_lp4` cascades a high-Q KHN section (Q 1.3066, gm2/gm1 = 2) and a low-Q section (Q 0.5412, gm2/gm1 = 4). Both sections of a fourth-order Butterworth response share the pole radius, so the f0 of each section should equal the cascade's f3. The cascade's f3 moves by about 0.6 times each section's Q error, and the peaking and the droop depend on both Qs.

Each section was rendered alone as `khn_biquad` from its sizing and run on the biquad's `ac` bench at half the block's IBIAS, because the block's IBIAS pin feeds both sections' bias diodes, which are drawn alike. The whole `khn_lp4` was run on its `response` bench at the block's IBIAS. The biases are the lowest and highest points of the block's tuning list and its nominal IBIAS. Each corner takes its process, temperature and MIM corner from the low-pass's limits, and every run used the kit's models on the schematic with no mismatch. The design review asks for these figures (Reading of the fourth-order low-pass, finding L4).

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
| tt | lowest | 1.632 / 0.816 | 0.1789 / 0.1789 | 1.2716 (-2.7 %) | 0.1789 / 0.1789 | 0.5490 (+1.4 %) | 0.1768 | 0.002 | -0.030 |
| tt | nominal | 11.59 / 5.796 | 1.0018 / 1.0108 | 1.2968 (-0.8 %) | 0.9959 / 1.0167 | 0.5460 (+0.9 %) | 1.0069 | 0.000 | -0.031 |
| tt | highest | 44.03 / 22.02 | 2.7916 / 2.8390 | 1.3219 (+1.2 %) | 2.7609 / 2.8733 | 0.5444 (+0.6 %) | 2.8521 | 0.000 | -0.021 |
| ss_hot | lowest | 1.632 / 0.816 | 0.1374 / 0.1372 | 1.2653 (-3.2 %) | 0.1376 / 0.1371 | 0.5477 (+1.2 %) | 0.1350 | 0.000 | -0.053 |
| ss_hot | nominal | 11.59 / 5.796 | 0.7614 / 0.7660 | 1.2843 (-1.7 %) | 0.7587 / 0.7694 | 0.5444 (+0.6 %) | 0.7577 | 0.000 | -0.067 |
| ss_hot | highest | 44.03 / 22.02 | 2.1051 / 2.1318 | 1.3001 (-0.5 %) | 2.0893 / 2.1523 | 0.5413 (+0.0 %) | 2.1146 | 0.000 | -0.089 |
| ff_cold | lowest | 1.632 / 0.816 | 0.2373 / 0.2378 | 1.2803 (-2.0 %) | 0.2368 / 0.2379 | 0.5504 (+1.7 %) | 0.2362 | 0.012 | -0.005 |
| ff_cold | nominal | 11.59 / 5.796 | 1.3324 / 1.3497 | 1.3146 (+0.6 %) | 1.3201 / 1.3607 | 0.5480 (+1.3 %) | 1.3569 | 0.019 | 0.015 |
| ff_cold | highest | 44.03 / 22.02 | 3.6990 / 3.7817 | 1.3503 (+3.3 %) | 3.6417 / 3.8405 | 0.5479 (+1.2 %) | 3.8547 | 0.060 | 0.059 |

## Worst points

The high-Q section's largest Q error is +3.3 % (Q = 1.3503), at ff_cold and the highest bias.
The low-Q section's largest Q error is +1.7 % (Q = 0.5504), at ff_cold and the lowest bias.

The least margin of each row over the corners that it judges is given below. A negative margin is a miss.

| row | bias | corner | value | margin |
|---|---|---|---|---|
| tune_f3_low | lowest | ff_cold | 0.2362 MHz | +0.0138 MHz |
| tune_peaking | lowest | ff_cold | 0.01201 dB | +0.488 dB |
| tune_droop | lowest | ss_hot | -0.05297 dB | +0.447 dB |
| f3 | nominal | tt | 1.007 MHz | +0.0431 MHz |
| peaking | nominal | ff_cold | 0.01903 dB | +0.481 dB |
| droop | nominal | ss_hot | -0.06651 dB | +0.433 dB |
| tune_f3_high | highest | ss_hot | 2.115 MHz | +0.115 MHz |
| tune_peaking | highest | ff_cold | 0.05983 dB | +0.44 dB |
| tune_droop | highest | ss_hot | -0.08899 dB | +0.411 dB |

This report was written by `python3 -m ennet.design.lp4_sections --build build --jobs 2` at commit bd5c7c0. You can run the same command again after `make build`. Its runs are kept under `lp4_sections` in the build folder.
