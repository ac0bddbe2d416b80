## How the figures above were made

This section is written by hand from the runs it names. The table above is the sign-off after R-C extraction as CI runs it, `signoff run signoff/lp4.toml` in the `.ci/run` of a clean clone of 0a8b89d on two cores (`taskset -c 0,1`, an empty HOME), where it ended SIGNOFF PASS (spec 861 s, faults 102 s). Its drc, lvs, pex, lef and rebuilt checks passed, and the fault `lp4_c_swap` was caught after extraction. The schematic figures beside it come from `signoff sim signoff/lp4.toml response noise thd tune supply --schematic -j 2` on the tree of the same commit before it was committed.

Every row is met after extraction at the 11 corners and 40 mismatch samples. The low-Q section is sized with `--q-trim 1.04` (10 and 125 units of 21.6 um, Q 0.5628 on the schematic), which takes the top of the tuning list at ss_hot from 1.975 to 2.020 MHz (section Attempts at the top of the tuning list below). f3 at tt reads 0.9965 MHz, 0.35 % under 1 MHz, so the nominal IBIAS was not moved: 0.4 % more current would centre it, and the noise at ff_cold, 14.84 nA against the row's 15, would rise by about 0.2 %.

## The operating point on the extracted netlist

Each operating point of the extracted low-pass, whose netlist holds 8858 resistors from 1 mOhm to 1e15 Ohm, took ngspice's default solver about 45 s of gmin stepping from its zero start, and KLU about 10 s the same way. ngspice does not carry a solution from one analysis to the next: a second `op` after an `alter` of IBIAS by 3.5 % stepped from zero again (a probe on the extracted low-pass at tt, 96 s for the two). Every bench now runs through `python3 -m ennet.opstart` (README, section Operating points on extracted netlists). These probes chose it, each one ngspice run on the extracted low-pass of this sizing or the one before:

| start | where | result |
|---|---|---|
| `.nodeset` of the 42 main nets from the schematic at tt, nominal bias | tt | Newton from the start, 2.7 s (default solver) and 1.4 s (KLU), against 43 s and 14 s from zero |
| the same start | 8 other corners at the nominal bias | gmin stepping at 6 of 8 |
| the same start | ss_hot at the top of the list, ff_cold at the nominal bias | Newton from the start |
| `.nodeset` from the schematic at the same corner and nominal bias | all 11 corners | Newton from the start at every corner |
| `.nodeset` from the schematic at tt and the corner's temperature, lowest bias | 8 corners | gmin stepping at sf and fs, Newton at ss and ff |
| `.nodeset` from the schematic at the same corner and bias, every point of the `tune` list | all 11 corners | gmin stepping at 6 of 99 points (tt_cold 3, tt, tt_hot, ss_cold) |
| `.nodeset` from the extracted netlist at the next point of the list (×1.5 in IBIAS) | sf_cold, lowest bias | Newton from the start |

So `opstart` starts each run from the schematic at its own corner, sample and nominal bias, and a `tune` run sweeps the extracted netlist itself from the nominal bias to both ends of its list, 40 steps each way, and starts each point from the sweep. The comparison of the figures and its run times below are of `signoff run signoff/lp4.toml -j 4` on the tree of 0a8b89d before it was committed, when `opstart` had no KLU retry yet and ran its sweeps on KLU, and of the study `signoff sim signoff/studies/lp4_reference.toml response noise thd tune supply -j 2 --out build/reference/lp4`, which runs each bench from zero on the default solver at tt, sf_cold and ss_hot. Every bench keeps `reltol=1e-5` in both.

| bench | corners | figures compared | largest difference | set-up, one run | default solver from zero, one run |
|---|---|---|---|---|---|
| `response` | tt, sf_cold, ss_hot | f3, peaking, gain at f3/2, attenuation | 2.9e-6 relative (attenuation), 1.0e-6 dB | 15 to 17 s | 51 to 58 s |
| `tune` | tt, sf_cold (bottom of the list), ss_hot (top) | f3, peaking and gain at f3/2 at each of the 9 points | 8.0e-7 relative (f3), 8e-7 dB | 78 to 79 s | 364 to 377 s |
| `thd` | tt, sf_cold, ss_hot | THD, HD2, HD3 | 1.9e-6 relative (HD2) | 27 to 33 s | 90 to 101 s |
| `noise` | tt, sf_cold, ss_hot | LP noise | 9.1e-7 relative | 10 to 11 s | 36 to 46 s |
| `supply` | tt, sf_cold, ss_hot | supply, LP DC current, IBIAS pin voltage | 1.5e-6 relative (LP DC current) | 4 to 6 s | 39 to 40 s |

The key figures at those corners, set-up against default solver from zero: f3 at tt 0.9964699 against 0.9964697 MHz; the top of the list at ss_hot 2.020025 against 2.020024 MHz; the bottom at sf_cold 0.2043781 MHz in both; THD at ss_hot 0.79361755 against 0.79361811 %; noise at tt 14.387897 against 14.387887 nA; supply at tt 161.781227 against 161.781225 uA. The times are of single runs that shared the machine's cores with three other runs (the set-up) and with one other (the reference), so they compare only roughly.

The biquad's benches changed in the same way, and `signoff sim signoff/studies/khn_reference.toml ac noise thd tune supply --samples 0 -j 2 --out build/reference/khn` compares them with `signoff run signoff/khn.toml -j 3` on the same tree:

| bench | corners | figures compared | largest difference | set-up, one run | default solver from zero, one run |
|---|---|---|---|---|---|
| `ac` | tt, sf_cold, ss_hot | f0 of LP and BP, Q, gain at 10 kHz and every other figure | 0 relative, 1e-8 dB | 5 s | 13 to 14 s |
| `tune` | tt, sf_cold (bottom of the list), ss_hot (top) | f0 of LP and BP and Q at each of the 11 points, S | 7.9e-7 relative (f0 of LP) | 27 to 29 s | 83 to 95 s |
| `thd` | tt, sf_cold, ss_hot | THD, HD2, HD3 | 1.2e-6 relative (HD2) | 20 to 28 s | 65 to 68 s |
| `noise` | tt, sf_cold, ss_hot | LP noise and its densities | 2.4e-7 relative | 3 to 4 s | 7 to 8 s |
| `supply` | tt, sf_cold, ss_hot | supply, LP DC current, IBIAS pin voltage | 1.4e-6 relative (LP DC current) | 2 s | 6 to 7 s |

On the schematic KLU is less sure than on the extracted netlists. In `signoff sim signoff/lp4.toml response noise thd tune supply --schematic -j 2` on the same tree, 8 of the 73 KLU runs (6 of the 11 `tune` runs, samples 4 and 12 of `response`) failed or left Newton's steps under KLU and ran again on the default solver, which then converged from the start in every run.

KLU takes `pivrel=0.1`. At its default threshold the supply current at the lowest bias at sf_cold read 24.053, 24.027 and 24.147 uA from three starts, against 24.1471 uA on the default solver from any start, and 24.1471 uA at `pivrel` 0.1 and 1. With `pivrel=0.1` the THD transient runs under KLU (27 to 33 s, against 55 s on the default solver from the same start at tt). At the default threshold and with the same start it had not ended after 10 minutes, when `timeout 600` stopped it (one ngspice run by hand at tt). On the schematic of the low-Q section at ss_hot, at 6.0375 uA, KLU failed Newton, dynamic and true gmin stepping and then found a wrong operating point by source stepping: Q 1.48 and f0 0.23 MHz, where the default solver reads Q 0.565 and f0 0.785 MHz from the same start. `opstart` therefore runs a KLU bench again on the default solver whenever its operating point leaves Newton's steps, and prints `klu_retries`.

Every point of every corner, sample and fault build ran under this set-up in `signoff run signoff/lp4.toml -j 5` on the tree of 0a8b89d before it was committed, which ended SIGNOFF PASS: 51 runs of `response` (11 corners and 40 samples), 11 each of `noise`, `thd`, `supply` and `tune` (99 points of the list), and the fault's 11 runs of `response`, all with `op_fallbacks = 0`, and none of the 84 KLU runs was run again (`klu_retries = 0`). The `.ci/run` of 0a8b89d gave the same counts for both blocks.

## Mismatch counts

`signoff sim -j 4 signoff/lp4.toml response --corner tt --samples 300 --out build/yields/lp4` on the tree of this report's commit before it was committed, after extraction: the peaking is at or under 0.5 dB in 300 of 300 samples (0 to 0.410 dB, the most at sample 120), and f3 lies inside 0.95 to 1.05 MHz in 299 of 300 (0.9318 to 1.0411 MHz, mean 0.9963 MHz). The one sample outside is sample 23, at 0.9318 MHz. σ/µ of f3 is 1.65 % (signoff's f3_spread over the 300 samples, 0.016497, and the same figure counted again from the samples' run logs). A normal spread of that mean and σ puts 0.72 of 300 samples under 0.95 MHz. Every sample's operating point converged from its start (`op_fallbacks = 0`, `klu_retries = 0`). The sign-off's own 40 samples read the peaking at 0.313 dB at most and σ/µ 1.93 %.

## Where the area goes

The low-pass measures 1008.13 by 163.63 um (164960 um², `khn_lp4.area_um2`) against the stretch row's 120000 um². The boxes below are read from `build/gds/khn_lp4.gds` of the same build with KLayout.

| part | box (um) | area (um²) | share |
|---|---|---|---|
| section 2 (low-Q): capacitor array, 135 units of 21.6 um in five rows of 27 | 642.60 × 132.80 | 85337 | 51.7 % |
| section 2: VDTA in its rings | 64.52 × 160.43 | 10351 | 6.3 % |
| section 2: gap of the p, z and VSS spines and the feed-forward capacitor | 8.00 × 160.43 | 1283 | 0.8 % |
| channel between the two VDTAs | 11.00 × 163.63 | 1800 | 1.1 % |
| section 1 (high-Q): VDTA in its rings | 41.00 × 139.68 | 5727 | 3.5 % |
| section 1: gap of the spines and the feed-forward capacitor | 8.00 × 139.68 | 1117 | 0.7 % |
| section 1: capacitor array, 45 units of 22.89 um in five rows of 9 | 233.01 × 139.25 | 32447 | 19.7 % |
| return lines of C1 and C2 under the block | 1008.13 × 3.20 | 3226 | 2.0 % |
| left empty: above section 1 and above and below section 2's array | | 23672 | 14.3 % |

The MIM of the units alone is 62986 um² in section 2 and 23578 um² in section 1, 86564 um² in all, 72 % of the row's 120000. Section 2's array is 27.6 um lower than its VDTA, and section 1 is 20.8 um lower than the block: a sixth row of section 2's array, at its row pitch of 26.56 um, would fit under the VDTA's height and shorten the array from 27 to 23 columns, about 95 um of width or 15600 um², which was not drawn.

## Where C1's and C2's currents return

These probes were made on the layout of the commit that drew the low-pass (the low-Q section at 10 and 135 units of 21.18 um).

| layout | attenuation at 4·f3, tt (dB) | R from C2's bottom plates to the VSS pin (ohm) |
|---|---|---|
| HP tied to each section's VSS spine, C2 through the substrate ring | 40.64 | 65 (section 2), 60 (section 1) |
| HP on a return line of its own to the VSS pin | 48.19 | 65, 60 |
| and the VSS spine down to the same line (the committed layout) | 47.74 | 24, 19 |

Each attenuation is from the `response` bench at tt on the extracted low-pass at the committed nominal IBIAS; a copy of the first layout with HP brought out as two pins and tied to the bench's VSS read 48.05 dB. The resistances are solves of the extracted VSS network with a current spread evenly over the bottom plates of each section's C2; the biquad's is 66 ohm.

## Node p of section 2

On the layout of the commit that drew the low-pass, the wire MID from LP of section 1 to IN of section 2, node p of section 2, carried 205.6 fF after extraction, 3.0 % of that section's C1 of 6.76 pF and over the 2 % that the table sets, because C1 of the low-Q section is the smallest capacitor of the block (10 units). Node p of section 1, drawn by the same code but with no wire across the channel, carried 213.9 fF, so most of it lies inside section 2 and not on the channel's wire; the wire's own share was not separated. Its largest coupling to another signal net was 39.3 fF to z of section 2, inside the section beside its feed-forward capacitor of 415 fF. The table above gives the node on the present layout.

## Sections alone

`doc/reports/lp4_sections_extracted.md` reads each section extracted alone (`signoff extract signoff/studies/lp4_sections.toml`), on the sizing before the Q trim. A section alone has no return lines, which the block draws, so its C2 returns round its VDTA's substrate ring, and the low-Q section alone read its f0 of LP up to 16.5 % over the high-Q section's at the top of the list. The Verilog-A model fitted to the sections alone (`models/khn_lp4_model.sp`) was not fitted again on the trimmed section; `make lp4-model-check` judges it against the schematic, where it passes: its worst figure is the peaking at the nominal bias, 0 dB against the schematic's 0.168 dB, inside the check's 0.2 dB (`python3 -m ennet.checks.lp4_model_check --build build --netlist build/spice/khn_lp4.spice`).

## Attempts at the top of the tuning list

The row tune_f3_high (at least 2 MHz at the top of the list) was missed after extraction at ss_hot until the third attempt. Both sections' Q falls after extraction, most at the top of the list, and a low Q lowers f3 and the gain at f3/2.

| attempt | tune_f3_high at ss_hot (MHz) | tune_droop, worst (dB) | other rows | run |
|---|---|---|---|---|
| 1: HP on its own return, C2 through the ring | 1.921 | -0.632 (ss_cold) | stopband 48.0 to 48.5 dB | `signoff run` of that layout on six cores, by hand |
| 2: and the VSS spine to the return | 1.975 | -0.468 (ss_cold) | every other row met | `signoff run` of the commit that drew the layout, by hand on six cores |
| 3: and the low-Q section sized with `--q-trim 1.04` (10 and 125 units of 21.6 um, Q 0.5628 on the schematic), committed | 2.020 | -0.287 (ss_cold) | every row met, noise 14.84 nA at ff_cold, peaking under mismatch 0.313 dB | the table above |

On the schematic the third attempt reads 15.003 nA of noise at ff_cold, over the row's 15 nA, and CI judged the schematic when it was first tried. CI now judges the netlist extracted from the layout, where it reads 14.84 nA, so it is committed. Not tried: the top of the low-pass's tuning list raised by about 4 %, and wider return lines.
