## How the figures above were made

This section is written by hand from the runs it names. The table above is the sign-off after R-C extraction, run by hand as `signoff run signoff/lp4.toml -D 'layout=build/gds/{cell}.gds' -j 6` on six cores, in a clean clone of bc2cad0 into which the tree of the commit that drew the layout was copied (the committed sections, with the low-Q section at 10 and 135 units). It took 23.6 minutes and 135 core-minutes. Its drc, lvs, pex, lef and rebuilt checks passed, and the fault `lp4_c_swap` was caught after extraction (faults PASS, 138 s). Its verdict reads FAIL: one row is missed, and each other row stands in `signoff/pending`, which a run that meets it refuses. The schematic figures beside it come from `signoff sim signoff/lp4.toml response noise thd tune supply --schematic -j 2` on the same tree.

CI does not run this sign-off. Each operating point of the extracted low-pass, whose netlist holds 8858 resistors (6030 on VSS), takes ngspice about 30 s with its default solver, through about 700 Newton steps of gmin stepping. ngspice's KLU solver found the same point in 6.4 s and read the `response` bench's figures to every printed digit, but it runs no noise analysis, it stopped the THD transient on a time step too small, and it found no operating point at the lowest bias at sf_cold (nor, with gmin raised to 1e-10, at tt), so no bench takes it. A shunt of 100 MOhm on every node let KLU converge there, but moved f3 at the lowest bias from 0.178 to 0.020 MHz, so it was dropped.

## The cut-off after extraction

f3 at tt reads 0.9769 MHz after extraction against 1.0069 MHz on the schematic, 2.98 % lower, and the f3 row (0.95 to 1.05 MHz) is met. The nominal IBIAS was not recentred. f3 follows IBIAS to about the power 0.84, so f3 = 1 MHz after extraction takes 2.8 % more current, 11.916 uA. At that bias the schematic reads 15.11 nA of LP noise at ff_cold (`signoff sim signoff/lp4.toml noise --schematic --corner ff_cold --at ibias=11.592u,11.916u`, against 14.869 nA at the nominal bias), past the row that CI judges on the schematic. The extracted noise, 14.71 nA, would rise about as much, to about 14.95 nA.

## Where C1's and C2's currents return

| layout | attenuation at 4·f3, tt (dB) | R from C2's bottom plates to the VSS pin (ohm) |
|---|---|---|
| HP tied to each section's VSS spine, C2 through the substrate ring | 40.64 | 65 (section 2), 60 (section 1) |
| HP on a return line of its own to the VSS pin | 48.19 | 65, 60 |
| and the VSS spine down to the same line (the committed layout) | 47.74 | 24, 19 |

Each attenuation is from the `response` bench at tt on the extracted low-pass at the committed nominal IBIAS; a copy of the first layout with HP brought out as two pins and tied to the bench's VSS read 48.05 dB. The resistances are solves of the extracted VSS network with a current spread evenly over the bottom plates of each section's C2; the biquad's is 66 ohm.

## Node p of section 2

The wire MID from LP of section 1 to IN of section 2 is node p of section 2. The node carries 205.6 fF after extraction (table above), 3.0 % of that section's C1 of 6.76 pF and over the 2 % that the table sets, because C1 of the low-Q section is the smallest capacitor of the block (10 units). Node p of section 1, drawn by the same code but with no wire across the channel, carries 213.9 fF, so most of the 205.6 fF lies inside section 2 and not on the channel's wire; the wire's own share was not separated. Its largest coupling to another signal net is 39.3 fF to z of section 2, inside the section beside its feed-forward capacitor of 415 fF; then come 5.2 fF to section 2's FB2 and 4.5 fF to its FA2, the gm2 stage's diode nodes, and 0.11 fF to LP.

## Sections alone

`doc/reports/lp4_sections_extracted.md` reads each section extracted alone (`signoff extract signoff/studies/lp4_sections.toml`). A section alone has no return lines, which the block draws, so its C2 returns round its VDTA's substrate ring, and the low-Q section alone reads its f0 of LP up to 16.5 % over the high-Q section's at the top of the list; its cascade columns are those of the whole extracted block. The Verilog-A model fitted to the sections alone (`python3 -m ennet.design.lp4_model_fit --sections build/extracted --netlist build/signoff/lp4/netlists/khn_lp4.spice`) therefore reads f3 10 % high at the top of the list, and within 1.7 % at the nominal bias (`python3 -m ennet.checks.lp4_model_check` on the extracted netlist: f3 0.9932 against 0.97686 MHz, no peaking on either, attenuation 47.51 against 47.74 dB; on the schematic the worst is the attenuation, 2.25 % low).

## Attempts at the top of the tuning list

The row tune_f3_high (at least 2 MHz at the top of the list) is missed after extraction at ss_hot. Both sections' Q falls after extraction, most at the top of the list, and a low Q lowers f3 and the gain at f3/2.

| attempt | tune_f3_high at ss_hot (MHz) | tune_droop, worst (dB) | other rows | run |
|---|---|---|---|---|
| 1: HP on its own return, C2 through the ring | 1.921 | -0.632 (ss_cold) | stopband 48.0 to 48.5 dB | `signoff run` of that layout on six cores, whose tune bench then took KLU and gave figures at all 11 corners |
| 2: and the VSS spine to the return (committed) | 1.975 | -0.468 (ss_cold) | every other row met | the table above |
| 3: and the low-Q section sized with `--q-trim 1.04` (10 and 125 units of 21.6 um, Q 0.5675 on the schematic) | 2.020 | -0.287 (ss_cold) | after extraction: noise 14.84 nA, peaking_mismatch 0.313 dB, every row met at the corners run | `signoff sim signoff/lp4.toml response tune` at five corners, and a whole `signoff run` whose tune bench gave no figure at sf_cold (KLU) |

Attempt 3 meets every row after extraction at the corners run, but on the schematic, which CI judges, its LP noise at ff_cold reads 15.003 nA against the row's 15, and on Magic's extraction of capacitance alone 15.02 nA, with peaking_mismatch at 0.521 dB. It was not committed. Its sizing and report are not committed either; the sizing's `--q-trim` option that made them is. Not tried: the top of the low-pass's tuning list raised by about 4 %, which would take f3 at ss_hot over 2 MHz by the list's slope (f3 follows IBIAS to the power 0.77 there) at the cost of some droop at the top, and wider return lines. The row stays pending with its figure; three attempts do not show it out of reach.
