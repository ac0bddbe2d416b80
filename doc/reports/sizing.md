# KHN biquad sizing

This report was written by `python3 -m ennet.design.sizing` (the sizing run of 2026-12-24 on main, after the gm/ID sweep of the same day, with five rows of capacitor units and the flips' width held to their cascode row's three straps). Every figure in it is a hand estimate from the gm/ID tables of `build/gmid`, except where a simulation is named.

## Design point

The gm1 tail carries IBIAS = 5.75 uA and the gm2 tail twice that, so gm2 = 2·gm1 and C2 = 4·C1 give Q = 0.707. VCM is 0.7 V. The pair runs at gm/ID = 24 at tt and 27 C, which gives gm1 = 68.9 uS and gm2 = 137.8 uS. C1 and C2 are 10 and 40 units of 22.52 um, 7.64 pF and 30.57 pF at the typical MIM corner.

| group | device | W of a finger (um) | L (um) | fingers of a unit | gm/ID at tt, nominal | gm/ID at ss 85 C, top |
|---|---|---|---|---|---|---|
| pair | nmos | 4.1 | 1 | 2 | 24.0 | 12.4 |
| load | pmos | 3.6 | 0.8 | 2 | 17.1 | 8.0 |
| flip | nmos | 2.45 | 2 | 2 | 17.6 | 8.0 |
| cascode | nmos | 2.2 | 1 | 2 | 20.6 | 10.0 |
| tail | nmos | 2.9 | 2 | 4 | 18.5 | 8.5 |

The gm2 stage takes two units of every gm1 device. The tails have four fingers a unit, so the gm2 tail has eight.

## Estimates against the rows

| row | limit | estimate | how |
|---|---|---|---|
| f0 at tt | 0.95 to 1.05 MHz | 1.000 MHz | sqrt(gm1·gm2/(C1·C2)) times 0.986, the simulated over hand ratio |
| Q | 0.60 to 0.85 | 0.707 | gm2/gm1 = 2 and C2/C1 = 4 by construction |
| tuning | 0.25 to 2 MHz | 0.626 to 30.32 uA of IBIAS | f0 = 0.238 MHz at ff, -20 C, small MIM and 2.100 MHz at ss, 85 C, large MIM, a span of 48.4 to 1 |
| LP noise | 10 nA rms | 7.64 nA at tt, 7.79 nA at ss_cold; flicker 5.22 nA at tt | every device behind the copies into p, z and LP, with the signs that the pair and loads of a stage carry to its plus and minus copies |
| LP THD | 1 % | 0.71 % at ss, 85 C | open-loop HD3 1.28 % at a swing of 45.2 mV at z, times 3ω/(Q·ω0) |
| supply | 150 uA | 60.4 uA | 3.5·It1 + 3·It2 + IBIAS |
| area (stretch) | 60000 um^2 | 54066 um^2 | capacitor array 52018 um^2, VDTA from its fingers |

The lowest mirror pole over the corners and the tuning ends is 30.6·f0 (ff_cold, bias factor 5.27), from the devices' fT, which leaves out the overlap capacitance, over their fan-out. The predicted f0 sensitivity to IBIAS at tt is S = 0.793.

Margins VDS − VDSAT at the top of the tuning range at ss and 85 C (bias factor 5.27), and at the bottom at ff and 85 C (bias factor 0.109), where the mirrors run in weak inversion:

| device | top, ss 85 C (mV) | bottom, ff 85 C (mV) |
|---|---|---|
| tail | 166 | 538 |
| pair | 67 | 182 |
| load copy | 273 | 373 |
| flip copy | 187 | 949 |
| sink cascode | 94 | 504 |
| sink and diode | 184 | -64 |

## Calibration on the schematic

The hand f0 leaves out the mirrors' excess phase and the tails' and pairs' drain voltages, so the script runs the `ac` bench on the schematic (`signoff sim signoff/khn.toml ac --schematic`, no mismatch) at tt at the nominal bias, at ss_hot at the top and at ff_cold at the bottom of the tuning list. Each round scales the capacitors by the mean of the two f0 figures at tt, and moves each end of the list by the ratio of its target to its harder f0 figure, taken to the power 1/0.7.

| round | capacitor factor | top factor | bottom factor | tt f0 LP / BP (MHz) | ss_hot top LP / BP (MHz) | ff_cold bottom LP / BP (MHz) |
|---|---|---|---|---|---|---|
| 1 | 1.000 | 4.088 | 0.1446 | 0.9599 / 0.9999 | 1.7752 / 1.8548 | 0.2903 / 0.2991 |
| 2 | 0.980 | 5.197 | 0.1044 | 0.9828 / 1.0262 | 2.0882 / 2.1905 | 0.2235 / 0.2301 |
| 3 | 0.984 | 5.239 | 0.1096 | 0.9785 / 1.0216 | 2.0879 / 2.1897 | 0.2322 / 0.2392 |
| 4 | 0.984 | 5.283 | 0.1088 | 0.9797 / 1.0232 | 2.1026 / 2.2062 | 0.2310 / 0.2381 |
| final | 0.986 | 5.273 | 0.1089 | 0.9788 / 1.0221 | 2.0951 / 2.1977 | 0.2309 / 0.2379 |

On the final sizing the `ac` bench at tt gives f0 = 0.9788 MHz (LP) and 1.0221 MHz (BP), a split of 4.33 %, and Q = 0.7162, against the hand 1.000 MHz and 0.707. The tuning targets are 2.100 MHz for LP at the top and 0.2381 MHz for BP at the bottom.

## Trade

Scaling every current, width and capacitor by the same factor keeps f0, Q and the poles. Noise grows with the square root of the scale, and HD3 falls with its square.

| scale | IBIAS (uA) | supply (uA) | C1 + C2 (pF) | noise at tt (nA) | THD at ss 85 C (%) | area (um^2) |
|---|---|---|---|---|---|---|
| 0.9 | 4.50 | 47.2 | 29.9 | 6.72 | 1.22 | 43554 |
| 1 | 5.00 | 52.5 | 33.3 | 7.11 | 0.95 | 47845 |
| 1.1 | 5.50 | 57.8 | 36.6 | 7.47 | 0.78 | 52022 |
| 1.15 | 5.75 | 60.4 | 38.2 | 7.64 | 0.71 | 54066 |
| 1.2 | 6.00 | 63.0 | 39.9 | 7.81 | 0.66 | 56247 |
| 1.3 | 6.50 | 68.2 | 43.2 | 8.13 | 0.53 | 60452 |

Scale 1.15 is chosen. Below it the THD estimate nears the row's 1 %, and above it the area nears the stretch row's 60000 um^2 while the noise grows.

## Open points

- The f0 split at tt on the schematic (4.3 %) is over the plan's budget of 3 %, though both figures lie inside the f0 row. Shorter PMOS loads narrow it and raise their flicker noise.
- The noise estimate leaves out the gate-induced noise of the PSP model and the cascodes, so it reads low. The margins come from the tables at VDS = 0.6 V, and the sink and diode margin at the bottom of the list at ff and 85 C is below 50 mV, as in probe case P5. Both are for the benches and the headroom report on the schematic to settle.
- A PMOS-input pair with NMOS loads was not compared.
