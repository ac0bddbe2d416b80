# The f0 split and the feed-forward capacitor

The `ac` bench reads f0 of LP where its phase crosses −90° and f0 of BP as the geometric mean of its −3 dB points. The mirror poles of both stages add excess phase to the loop, and that lag pulls the LP crossing below the BP centre. On the schematic without compensation the two lie 3.85 % apart at tt. Row 1 holds both inside 0.95 to 1.05 MHz, so the split is the yield term of that row under mismatch.

The biquad holds the split with a feed-forward capacitor Cff of 415 fF (one MIM of 5.3 by 51.6 um) from node p to node z. Its current adds to gm1's at z, which gives z a zero at gm1/Cff. The lead at f0 is ω0·Cff/gm1, and since gm1 and f0 both follow IBIAS, the lead is the same at every point of the tuning list, as the mirror poles' lag nearly is. The BP output copies gm1's current only, so Cff's current does not reach it.

## Result

`signoff run signoff/khn.toml` on the tree of 069b830 (six cores) ends SIGNOFF PASS. At tt after extraction f0 is 0.9993 MHz (LP) and 1.0006 MHz (BP), a split of 0.12 %, 0.07 % below and 0.06 % above 1 MHz. The split at the nominal bias is 0.01 to 0.71 % over the eleven corners (1.37 to 2.56 % at f87e3e0, before the capacitor).

Along the tuning list (the `tune` bench's f0_lp_K and f0_bp_K, BP minus LP over their mean):

| corner | bottom | nominal region | top | Q over the list |
|---|---|---|---|---|
| tt | −0.23 % | 0.14 % | −1.27 % | 0.693 to 0.715 |
| ss_cold | −0.47 % | −0.29 % | −2.36 % | 0.685 to 0.714 |
| ss_hot | −0.44 % | −0.14 % | −1.37 % | 0.692 to 0.714 |
| ff_cold | 0.10 % | 0.59 % | −1.01 % | 0.693 to 0.718 |
| ff_hot | 0.08 % | 0.66 % | −0.14 % | 0.700 to 0.717 |

The nominal region is point 5 of the list (4.24 uA). The split still moves towards LP above BP at the top of the list, because the wiring's resistance in series with C2 gives z a lead of ω·R·C2, which grows with f0 (see the next section). At f87e3e0 the split at the top was 0.25 to 1.75 % in size and at the nominal bias 1.4 to 2.6 %. The Q rows gained a little: the least Q over the list is 0.685 (0.669 at f87e3e0). Why the capacitor's lead lowers Q less than the wire resistance did was not studied.

## How the value was chosen

The capacitor's lead cancels what the wiring leaves, so it was chosen on the extracted biquad. Three probes came first, each a one-off edit of a built netlist whose script was not kept.

An ideal capacitor between IN and node z of the extracted biquad of f87e3e0 (`build/signoff/khn/spec/ac/tt/cells.spice`), with `benches/ac.sp` at tt:

| Cff | f0_lp (MHz) | f0_bp (MHz) | split | Q |
|---|---|---|---|---|
| 0 | 0.9870 | 1.0061 | 1.92 % | 0.7017 |
| 100 fF | 0.9855 | 0.9992 | 1.38 % | 0.7027 |
| 200 fF | 0.9841 | 0.9923 | 0.83 % | 0.7037 |
| 300 fF | 0.9828 | 0.9856 | 0.29 % | 0.7047 |

By hand, 300 fF gives a lead of ω0·Cff/gm1 = 2π·1 MHz·300 fF/82.9 uS = 22.7 mrad. Near f0 the LP phase moves by 2Q radians per unit of relative frequency, so the LP crossing moves by 22.7/(2·0.707) = 1.61 % against the BP centre. The probe reads a fall of 1.64 points.

The same capacitor on the schematic at ss_cold cut the split at both ends of the list by the same amount (200 fF: 2.08 to 1.09 % at the bottom, 4.93 to 3.95 % at the top) and raised Q at the top from 0.714 to 0.716, so its lead does follow the bias.

A resistor in series with C2, the other remedy that the shared design review's finding E5 names, gives a lead of ω·R·C2 that grows with f0. On the schematic at tt each 20 ohm took 0.29 points off the split at the nominal bias, but at the ss_cold top of the list 100 ohm brought Q from 0.714 to 0.677 and 140 ohm turned the split to −2.2 %. Added to the extracted biquad's own Q of 0.669 there, the resistor large enough to null the split would have put Q near 0.63, below the plan's budget of 0.707 ± 8 %. Raising the mirror poles to 47·f0 would need about two thirds of the mirrors' gate area at the same current, and their flicker noise power would rise by about half at a noise row with 5.6 % of margin (9.44 against 10 nA at f87e3e0), so neither was taken.

Widening the Z and VSS spines from 0.5 to 1.5 um (Metal4, in the gap beside the VDTA) moved the extracted split at tt from 0.13 to 0.59 % with 330 fF, which shows how much of the wire lead those spines carried. The spines were kept wide, Cff raised to 415 fF, the sizing run again (its calibration runs on the schematic with the capacitor), and the nominal IBIAS trimmed by 1.008 so that f0 at tt sits symmetrically about 1 MHz on the extracted biquad. The trim comes from `signoff sim signoff/khn.toml ac --corner tt --samples 0` on the working tree that became 069b830, with the trim still at 1: 0.9927 and 0.9940 MHz at 5.75 uA, so IBIAS rises by the ratio of 1 MHz to their mean to the power 1/S, with S = 0.833.

## Wire resistance in series with C2

Before the capacitor, the split fell after extraction because of the wiring of the capacitors. The gm1 current that charges C2 flows from the VDTA's Z trunk along the z line and spine to C2's top plate bus, and returns from C2's bottom plate bus along the VSS spine and the via stacks into the VDTA's substrate ring. Those paths add some tens of ohms in series with C2, which gives z a lead that cancels part of the mirror poles' lag.

The effect was separated by shorting the resistors of one net at a time in the extracted netlist of 2249b35 (every R of that net set to 1 mΩ) and running `benches/ac.sp` at tt. The script that edited the netlist was a one-off and is not kept.

| netlist | f0_lp (MHz) | f0_bp (MHz) | split | Q |
|---|---|---|---|---|
| extracted | 0.9812 | 1.0058 | 2.48 % | 0.7052 |
| every resistor shorted | 0.9683 | 1.0100 | 4.21 % | 0.7188 |
| every capacitor removed | 0.9953 | 1.0174 | 2.19 % | 0.7003 |
| z resistors shorted | 0.9729 | 1.0055 | 3.29 % | 0.7118 |
| VSS resistors shorted | 0.9744 | 1.0068 | 3.27 % | 0.7115 |
| IN resistors shorted | 0.9813 | 1.0076 | 2.64 % | 0.7053 |
| HP resistors shorted | 0.9812 | 1.0059 | 2.48 % | 0.7052 |
| VDD resistors shorted | 0.9828 | 1.0074 | 2.47 % | 0.7057 |

The z and VSS paths each carried about 0.8 points of the 1.7-point drop, and node p's wiring about 0.16. The metal's resistance rises with temperature and moves with the process, while one extracted netlist, at the typical sheet resistances of the kit's Magic rules, serves every corner. That part of the cancellation is a property of the layout, so any change to the z or VSS routing must be read against the split again, and Cff chosen again if it moved.
