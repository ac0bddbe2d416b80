## Against the hand Butterworth figures and the probe

The sections below are written by hand from the runs they name. The hand figures are those of an ideal fourth-order Butterworth response: f3 equal to the sections' f0, no peaking, −0.017 dB at f3/2 and 10·log10(1 + 4⁸) = 48.2 dB at 4·f3. The probe is the one in the plan (Ennet architecture, section Fourth-order low-pass), two sections of the biquad's sizing at 9cb6226 with 18:24 and 8:56 units, the high-Q section first. It read the attenuation at a fixed 4 MHz, not at 4·f3.

| figure | hand | probe at tt | this sizing at tt | this sizing at its worst corner |
|---|---|---|---|---|
| f3 (MHz) | 1.000 | 0.941 | 1.007 | 0.758 at ss_hot, 1.357 at ff_cold (not judged there) |
| peaking (dB) | 0 | 0 | 0 | 0.019 at ff_cold |
| gain at f3/2 (dB) | −0.017 | | −0.031 | −0.067 at ss_hot |
| attenuation at 4·f3 (dB) | 48.2 | 49.7 at 4 MHz | 48.6 | 48.3 at ss_hot |
| LP noise (nA rms) | | 11.8 | 14.40 | 14.87 at ff_cold (probe 12.35) |
| THD (%) | | 1.27 | 0.62 | 0.78 at ss_hot (probe 1.58) |
| supply (uA) | | | 162.0 | 167.4 at ff_hot |

The figures of this sizing come from `signoff run signoff/lp4.toml` at bd5c7c0; the table above, from the run in `.ci/run` at 7401e86, repeats them to every printed digit. The gain at f3/2 reads −0.031 dB at tt. An ideal cascade with the two sections' measured Q at tt (1.2968 and 0.5460, both at one f0) gives +0.016 dB there, by a hand calculation of the transfer function, so the Q errors alone do not explain it. The sections' f0 of LP and BP differ by up to 2 %, which that calculation leaves out. `doc/reports/lp4_sections.md` gives both sections' Q at both ends of the tuning list.

## Attempts for noise, distortion and supply

The probe's THD missed the row because both sections' gm2 pairs add HD3 in phase, and the low-Q section's reaches LP with the larger weight (the shared design review, section Reading of the fourth-order low-pass, finding L1). Each attempt keeps the high-Q section of `ennet/blocks/khn_lp4_high_q.toml` (gm2/gm1 = 2, 20:25 units) and sizes the low-Q section for Q 0.5412 at another gm2/gm1 with `python3 -m ennet.design.sizing --q 0.5412 --ratio R`. The unit counts follow from the ratio and the Q that the calibration reads. Noise is read at ff_cold, THD at ss_hot and the supply at ff_hot, each on the same sizing.

| attempt | low-Q section | noise ff_cold (nA) | noise tt (nA) | THD ss_hot (%) | HD3 ss_hot (%) | THD tt (%) | supply ff_hot (uA) | f3 tt (MHz) |
|---|---|---|---|---|---|---|---|---|
| 1 | gm2/gm1 = 2, 10:70 units (`doc/reports/lp4_attempts/low_q_ratio2.toml`) | 12.57 | 12.04 | 1.467 | 1.381 | 1.178 | 130.0 | 1.004 |
| 2, committed | gm2/gm1 = 4, 10:135 units (`ennet/blocks/khn_lp4_low_q.toml`) | 14.87 | 14.40 | 0.782 | 0.702 | 0.618 | 167.4 | 1.007 |
| 3 | gm2/gm1 = 3, 10:105 units (`doc/reports/lp4_attempts/low_q_ratio3.toml`) | 13.74 | 13.24 | 0.946 | 0.862 | 0.754 | 148.7 | 1.000 |

Attempts 1 and 3 were run at bd5c7c0 in a clean clone with

    python3 -m ennet.build --no-layout --lp4 ennet/blocks/khn_lp4_high_q.toml doc/reports/lp4_attempts/ATTEMPT.toml khn_lp4
    signoff sim -j 2 signoff/lp4.toml BENCH --corner CORNER --samples 0 --schematic

for each bench and corner of the table, and `make build` afterwards puts the committed netlist back. Attempt 2 is the committed sizing, and its figures come from `signoff run signoff/lp4.toml` at bd5c7c0.

Only attempt 2 meets the plan's THD budget of 0.8 % at ss_hot, and none meets both budgets. Attempt 2 holds the noise row with 0.13 nA to spare at ff_cold, against the budget of 13.5 nA. Attempt 3 holds the THD row with 0.054 % to spare and keeps 1.26 nA of noise margin. THD is the figure that mismatch spreads (the biquad's THD at ss_hot has a sigma over mean of 4.4 % over 300 samples), so a THD margin of 5 % would leave about one chip in ten above the row at ss_hot. The committed sizing is therefore attempt 2, and its noise margin is the figure to watch after extraction. The biquad's noise fell by 0.6 % from the schematic to the extracted netlist.

## Each section's share of the distortion

If the gm2 pair of each section adds HD3 in phase at LP, and the low-Q pair's share goes as the inverse square of its gm2/gm1 at a fixed input, then HD3 = h + x·(2/R)², where h is the high-Q section's share and x the low-Q section's at R = 2. Attempts 1 and 2 give x = 0.905 % and h = 0.476 % at ss_hot. The same two numbers predict 0.878 % at R = 3, and attempt 3 reads 0.862 %, 1.9 % lower. At R = 2 the low-Q section therefore carries 66 % of the HD3, against the plan's estimate of about 70 %, and at R = 4 it carries 32 %.

## Largest input near the cut-off

The first section peaks about 1.4 times near 0.8·f3, so its gm2 pair sees more swing there than at 100 kHz, where the THD row is read. `benches/lp4/thd_level.sp` drives a 0.8 MHz sine at 2, 2.5, 3, 3.5, 4, 5, 6, 8, 10, 15 and 20 uA peak, from the smallest up, and stops after the first amplitude whose THD is above 1 %. It reads LP THD from harmonics 2 to 5 on four whole periods from 5 to 10 us, and prints `in_max_ua`, the amplitude at which THD reaches 1 %, by linear interpolation between the two points around the first crossing. The harmonics of 0.8 MHz lie above f3, so LP attenuates them and the figure is the distortion that a user sees at LP, not that inside the sections. It was run on the build that `.ci/run` left in a clean clone of 7401e86, with the bench of the commit that brought the datasheet's low-pass section, by `signoff sim -j 3 signoff/studies/lp4_level.toml thd_level --schematic`.

| corner | THD at 2 uA (%) | THD at 3 uA (%) | last point run | largest input for 1 % THD |
|---|---|---|---|---|
| tt | 0.486 | 1.100 | 3 uA, 1.100 % | 2.86 uA |
| ss_hot | 0.382 | 0.809 | 3.5 uA, 1.088 % | 3.34 uA |
| ff_cold | 0.439 | 0.718 | 4 uA, 1.172 % | 3.67 uA |

Near f3 the low-pass takes at most 2.86 uA peak for 1 % THD, at tt, against the 5 uA of the THD row at 100 kHz. Below the crossing THD grows about as the square of the amplitude, so the straight-line interpolation reads a little low: at tt a power law through the points at 2.5 and 3 uA (exponent 2.19) puts the crossing at 2.87 uA, against the bench's 2.86. An earlier form of the bench ran the whole list from 1 to 20 uA in steps of 1 uA or more and settled for 15 us before reading four periods; on the same section sizings (bd5c7c0) it read 2.84, 3.32 and 3.62 uA, the shift coming from its coarser steps, and its THD at 3 uA at tt, 1.09984 %, is the new bench's to six figures, so the shorter settling changes nothing. That run also showed THD levelling off above about 8 uA, near 8 % at tt and 9 % at ff_cold, where the gm2 pair runs out of tail current; the new bench stops before it. The tone is fixed at 0.8 MHz, which is a different fraction of f3 at ss_hot (0.76 MHz) and ff_cold (1.36 MHz), so the three corners are not read at the same point of the response.
