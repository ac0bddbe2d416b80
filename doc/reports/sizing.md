# KHN biquad sizing

This report was written by `python3 -m ennet.design.sizing` (a run of python3 -m ennet.design.sizing at 599aeac with the working tree's sizing). Every figure in it is a hand estimate from the gm/ID tables of `build/gmid`, except where a simulation is named.

## Design point

The gm1 tail carries IBIAS = 5.75 uA and the gm2 tail twice that, so gm2 = 2·gm1 and C2 = 4·C1 give Q = 0.707. VCM is 0.7 V. The pair is as wide as gm/ID = 20 at the top of the tuning list at ss and 85 C needs, and runs at gm/ID = 28.8 at tt and 27 C at the nominal bias, which gives gm1 = 82.9 uS and gm2 = 165.9 uS. C1 and C2 are 10 and 40 units of 24.44 um, 9.00 pF and 36.00 pF at the typical MIM corner.

| group | device | W of a finger (um) | L (um) | fingers of a unit | gm/ID at tt, nominal | gm/ID at ss 85 C, top |
|---|---|---|---|---|---|---|
| pair | nmos | 9.7 | 0.6 | 2 | 28.8 | 20.0 |
| load | pmos | 4.4 | 0.6 | 2 | 19.8 | 11.0 |
| flip | nmos | 2.15 | 2 | 2 | 16.9 | 8.5 |
| cascode | nmos | 2.15 | 0.6 | 2 | 22.9 | 13.1 |
| tail | nmos | 2.75 | 8 | 4 | 11.4 | 5.3 |

The gm2 stage takes two units of every gm1 device. The tails have four fingers a unit, so the gm2 tail has eight. The tails are as narrow as the bias mirror's four straps allow and 8 um long, so the IBIAS diode runs at the highest current density that the row takes, which lifts its VGS at the bottom of the list, and the long gate lowers the tails' excess over IBIAS there.

## Estimates against the rows

| row | limit | estimate | how |
|---|---|---|---|
| f0 at tt | 0.95 to 1.05 MHz | 1.000 MHz | sqrt(gm1·gm2/(C1·C2)) times 0.964, the simulated over hand ratio |
| Q | 0.60 to 0.85 | 0.707 | gm2/gm1 = 2 and C2/C1 = 4 by construction |
| tuning | 0.25 to 2 MHz | 0.807 to 22.35 uA of IBIAS | f0 = 0.238 MHz at ff, -20 C, small MIM and 2.100 MHz at ss, 85 C, large MIM, a span of 27.7 to 1 |
| LP noise | 10 nA rms | 8.38 nA at tt, 8.60 nA at ss_cold; flicker 5.97 nA at tt | every device behind the copies into p, z and LP, with the signs that the pair and loads of a stage carry to its plus and minus copies |
| LP THD | 1 % | 0.85 % at ss, 85 C | open-loop HD3 1.56 % at a swing of 37.1 mV at z, times 3ω/(Q·ω0) |
| supply | 150 uA | 60.4 uA | 3.5·It1 + 3·It2 + IBIAS |
| area (stretch) | 60000 um^2 | 63114 um^2 | capacitor array 60356 um^2, VDTA from its fingers |

The lowest mirror pole over the corners and the tuning ends is 29.2·f0 (ff_cold, bias factor 3.89), from the devices' fT, which leaves out the overlap capacitance, over their fan-out. The predicted f0 sensitivity to IBIAS at tt is S = 0.918.

Margins VDS − VDSAT at the top of the tuning range at ss and 85 C (bias factor 3.89), and at the bottom at ff and 85 C (bias factor 0.140), where the mirrors run in weak inversion:

| device | top, ss 85 C (mV) | bottom, ff 85 C (mV) |
|---|---|---|
| tail | 138 | 553 |
| pair | 97 | 160 |
| load copy | 317 | 373 |
| flip copy | 296 | 925 |
| sink cascode | 148 | 486 |
| sink and diode | 176 | -49 |

## Calibration on the schematic

The hand f0 leaves out the mirrors' excess phase and the tails' and pairs' drain voltages, so the script runs the `ac` bench on the schematic (`signoff sim signoff/khn.toml ac --schematic`, no mismatch) at tt at the nominal bias, at ss_hot at the top and at ff_cold at the bottom of the tuning list. Each round scales the capacitors by the mean of the two f0 figures at tt, and moves each end of the list by the ratio of its target to its harder f0 figure, taken to the power 1/0.8.

| round | capacitor factor | top factor | bottom factor | tt f0 LP / BP (MHz) | ss_hot top LP / BP (MHz) | ff_cold bottom LP / BP (MHz) |
|---|---|---|---|---|---|---|
| 1 | 1.000 | 3.279 | 0.1682 | 0.9381 / 0.9711 | 1.7499 / 1.8199 | 0.2660 / 0.2727 |
| 2 | 0.955 | 4.118 | 0.1420 | 0.9921 / 1.0325 | 2.2241 / 2.3329 | 0.2354 / 0.2419 |
| 3 | 0.966 | 3.833 | 0.1392 | 0.9774 / 1.0156 | 2.0672 / 2.1624 | 0.2293 / 0.2354 |
| 4 | 0.963 | 3.909 | 0.1412 | 0.9817 / 1.0205 | 2.1098 / 2.2087 | 0.2329 / 0.2392 |
| final | 0.964 | 3.886 | 0.1404 | 0.9801 / 1.0186 | 2.0964 / 2.1940 | 0.2315 / 0.2377 |

On the final sizing the `ac` bench at tt gives f0 = 0.9801 MHz (LP) and 1.0186 MHz (BP), a split of 3.85 %, and Q = 0.7143, against the hand 1.000 MHz and 0.707. The tuning targets are 2.100 MHz for LP at the top and 0.2381 MHz for BP at the bottom.

## Span and sensitivity

The tuning list runs from 0.807 to 22.347 uA of IBIAS, a span of 27.7 to 1. The list must cover the ratio of the two f0 targets times the spread of f0 at one bias between ff at −20 C and ss at 85 C, so its span is that ratio to the power 1/S, where S = d ln f0 / d ln IBIAS. The predicted S is the pair's d ln gm / d ln ID from the gm/ID tables at the nominal bias; the measured S is the BP f0 of the `ac` bench on the schematic at 0.95 and 1.05 times the nominal IBIAS, the same steps as the `tune` bench's `s_f0_ib`. The difference is the tails' slope on IBIAS and the mirrors' excess phase, which the tables do not hold.

| corner | S predicted | S measured |
|---|---|---|
| tt | 0.918 | 0.836 |
| ss_hot | 0.909 | 0.831 |
| ff_cold | 0.915 | 0.835 |

## Trade

Scaling every current, width and capacitor by the same factor keeps f0, Q and the poles. Noise grows with the square root of the scale, and HD3 falls with its square.

| scale | IBIAS (uA) | supply (uA) | C1 + C2 (pF) | noise at tt (nA) | THD at ss 85 C (%) | area (um^2) |
|---|---|---|---|---|---|---|
| 0.9 | 4.50 | 47.2 | 35.2 | 7.42 | 1.40 | 50930 |
| 1 | 5.00 | 52.5 | 39.1 | 7.81 | 1.12 | 55846 |
| 1.1 | 5.50 | 57.8 | 43.0 | 8.19 | 0.94 | 60683 |
| 1.15 | 5.75 | 60.4 | 45.0 | 8.38 | 0.85 | 63114 |
| 1.2 | 6.00 | 63.0 | 46.9 | 8.55 | 0.76 | 65501 |
| 1.3 | 6.50 | 68.2 | 50.8 | 8.90 | 0.64 | 70317 |

Scale 1.15 is chosen. Below it the THD estimate nears the row's 1 %, and above it the area nears the stretch row's 60000 um^2 while the noise grows.

The pair's gm/ID at the top of the list is the other variable. A higher value keeps gm following the tail current over more of the list, so the list spans less, but it widens the pair, which raises C1 and C2 with gm at the nominal bias and loads the PMOS diodes, lowering the mirror poles. Each line is a hand estimate at the chosen scale and the calibrated capacitor factor, with the ends of the list solved by hand.

| gm/ID at the top, ss 85 C | pair finger W (um) | gm/ID at tt, nominal | C1 + C2 (pF) | THD at ss 85 C (%) | area (um^2) | S at tt | span (hand) |
|---|---|---|---|---|---|---|---|
| 14 | 2.75 | 24.2 | 37.7 | 0.70 | 54076 | 0.794 | 27.0 |
| 16 | 3.95 | 25.9 | 40.3 | 0.75 | 57287 | 0.833 | 24.0 |
| 18 | 5.65 | 27.2 | 42.5 | 0.77 | 59940 | 0.872 | 21.5 |
| 20 | 8.2 | 28.4 | 44.3 | 0.80 | 62181 | 0.907 | 19.5 |
| 22 | 12.6 | 29.4 | 45.9 | 0.85 | 64182 | 0.936 | 17.8 |

gm/ID = 20 at the top is chosen: it keeps the pair in weak inversion at the top, and the THD estimate stays under the row's 1 % while the area grows with the capacitors.

## Open points

- The f0 split at tt on the schematic (3.9 %) is over the plan's budget of 3 %, though both figures lie inside the f0 row. Shorter PMOS loads narrow it and raise their flicker noise.
- The noise estimate leaves out the gate-induced noise of the PSP model and the cascodes, so it reads low. The margins come from the tables at VDS = 0.6 V, and the sink and diode margin at the bottom of the list at ff and 85 C is below 50 mV, as in probe case P5. Both are for the benches and the headroom report on the schematic to settle.
- A PMOS-input pair with NMOS loads was not compared.
