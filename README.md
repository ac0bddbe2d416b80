# Ennet

Ennet generates analog blocks for the IHP SG13G2 1.2 V CMOS process. Each primitive is one Jinja2 SPICE template and one Python function that writes Magic Tcl, so the netlist and the layout of a cell come from one description and LVS confirms that they agree. The first release is a current-mode KHN biquad built from one VDTA and two grounded MIM capacitors. The second adds a process and temperature sensor.

## Commands

You run two commands on a fresh machine:

```
make         # installs the Python dependencies and builds every netlist, layout and the biquad's LEF into build/
make test    # builds, runs pytest, the ring check, the kit's KLayout LVS, `signoff run` on every configuration, the model check and the sizing check, then prints signoff/pending
```

`make check-rings` runs the ring-continuity check alone on what `make build` left in `build/`, and `make klayout-lvs` the kit's KLayout LVS deck. Three design steps are run by hand and are not part of `make test`: `make gmid` sweeps the kit's devices into `build/gmid/`, `make sizing` sizes the biquad from those tables and rewrites `ennet/blocks/khn_sizing.toml` and `doc/reports/sizing.md`, and `make vdta-read` puts the extracted VDTA into the biquad and writes `doc/reports/vdta.md`. One more design step, `python3 -m ennet.design.mismatch --build build --jobs N`, runs the `ac` bench on the schematic with the mismatch of one device group at a time and writes `doc/reports/mismatch.md`, each group's share of the f0 spread. Three more targets are run by hand on the extracted biquad after `make build`: `make picture` renders the layout picture below, `make yields` runs 300 mismatch samples of `ac` at tt and of `thd` at ss_hot and counts them against their rows (`python3 -m ennet.yields`), and `make crossings` runs the corner crossings of `signoff/crossings/khn.toml` and writes `doc/reports/crossings.md` (`python3 -m ennet.crossings`). Each takes `JOBS=N` for its cores.

## Folders

| folder | holds |
|---|---|
| `ennet/` | the runners (Magic, ngspice, GDS reading, templates, and `opstart`, which runs a bench for `signoff` from the schematic's operating point), the kit's facts, the build and the sign-off cells |
| `ennet/primitives/` | pair, mirror, cascoded mirror, capacitor array, guard ring, and the finger row that the transistor primitives share |
| `ennet/blocks/` | the VDTA and the biquad (description, netlist and layout) and the committed sizing |
| `ennet/design/` | the gm/ID sweeps, the sizing, the headroom and sensitivity studies, and the read of the extracted VDTA |
| `ennet/checks/` | own layout checks: ring continuity and the kit's KLayout LVS deck |
| `ennet/templates/` | one Jinja2 SPICE template for each primitive and block |
| `benches/`, `models/` | ngspice testbenches, and the ideal and published models |
| `signoff/` | one configuration for each design, the locked limits files and the pending list |
| `lef/` | the biquad's LEF abstract, as Magic writes it into `build/lef/` |
| `doc/` | `design_review.rst` and the reports |
| `tests/` | pytest, with own inputs in `tests/cases/` and fault patches in `tests/faults/` |

`.ci/run` installs what CI needs and calls `make test`. Everything generated goes to `build/`, which is never committed.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: kit DRC, Magic and netgen LVS, R-C extraction, every bench at every corner, mismatch and faults |
| ngspice | the benches and the model tests |
| Magic | drawing every layout from the Tcl that Ennet writes, with the kit's device generators |
| netgen | LVS, inside `signoff` |
| KLayout | the kit's DRC deck inside `signoff`, the kit's LVS deck (`run_lvs.py`), and the project's own layout checks |
| OpenVAF | the Verilog-A model of the biquad |

The process kit is read from `$PDK_ROOT/ihp-sg13g2`. Every script sets `PDK=ihp-sg13g2` itself, because a shell on the development machines can carry another kit's name. The Python dependencies are numpy, scipy, jinja2, klayout (the KLayout Python module, which reads the GDS for the ring check) and matplotlib (the datasheet's plots), with pytest for the tests, all taken from PyPI as named.

## Sign-off

`signoff run signoff/NAME.toml` judges one design and prints its verdict on the last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell and fault that is not built or not met yet. `SIGNOFF FAIL` fails `make test` and CI.

`signoff/lp4.toml` judges the fourth-order low-pass after R-C extraction, as `signoff/khn.toml` does the biquad: DRC, LVS, R-C extraction, the LEF and every row at the 11 corners and 40 mismatch samples of `signoff/lp4.limits.toml`, and it checks that `lef/khn_lp4.lef` equals the one `make build` writes. Its fault `lp4_c_swap` (`tests/faults/lp4_c_swap.patch`) swaps the high-Q section's C1 and C2 unit counts, which keeps its f0 and raises its Q by 1.25, and the peaking row must catch it; its build (`python3 -m ennet.build khn_lp4`) redraws the layout too, so the fault is caught after extraction. Both blocks' benches run through `python3 -m ennet.opstart` (see Operating points on extracted netlists).

### Layout rules

`signoff`'s drc runs the kit's KLayout DRC deck on every drawn cell. Its logs for the biquad (`build/signoff/khn/drc/front.log` and `back.log`, from `signoff run signoff/khn.toml --only drc,lvs,pex` at ea466d7) show it executing LU.b, the latch-up rule on the distance from N+ diffusion in the p-well to a substrate tie, the wide-metal spacing rules M1.e and M1.f to M5.e and M5.f, and TM1.b, TM2.b and TM2.bR. The project therefore writes no script of its own for those rules, since a second copy of a sign-off check can only disagree with it. Ring continuity (`make check-rings`) stays the one own layout check, because no DRC rule sees a missing segment of a guard ring.

### Run times

`signoff` records the seconds of each check in `build/signoff/NAME/report.json`. The table gives the three sign-off runs of `.ci/run` on a clean clone of 0a8b89d, restricted to two cores with `taskset -c 0,1` and an empty HOME, as CI has. The primitives' row covers the eight primitive cells, the biquad's the five benches at 11 corners on the extracted netlist with 40 mismatch samples of `ac`, and the gm2 fault with its rebuild, and the low-pass's the five benches at 11 corners on its extracted netlist with 40 samples of `response`, and its C-swap fault with its rebuild.

| configuration | drc | lvs | pex | spec | faults |
|---|---|---|---|---|---|
| `signoff/primitives.toml` | 13 s | 6 s | 8 s | 18 s | 36 s |
| `signoff/khn.toml` | 14 s | 2 s | 11 s | 346 s | 35 s |
| `signoff/lp4.toml` | 11 s | 4 s | 17 s | 861 s | 102 s |

Each bench's share of the spec, the time of its runs added up from the start and end of each run's log in `build/signoff/NAME/spec/` (core-seconds, two runs at a time):

| bench | biquad, runs | biquad, core-s | low-pass, runs | low-pass, core-s |
|---|---|---|---|---|
| `ac` / `response` | 51 | 203 (4.0 s a run) | 51 | 519 (10.2 s a run) |
| `tune` | 11 | 238 (21.6 s a run, 11 points) | 11 | 739 (67.2 s a run, 9 points) |
| `thd` | 11 | 175 (15.9 s a run) | 11 | 224 (20.3 s a run) |
| `noise` | 11 | 32 (2.9 s a run) | 11 | 145 (13.2 s a run) |
| `supply` | 11 | 16 (1.4 s a run) | 11 | 51 (4.6 s a run) |

The whole `.ci/run` of that clone, with pytest, the ring check, the kit's KLayout LVS, the headroom runs, the gm/ID sweeps and the sensitivity split, the model checks, the datasheet's runs and the sizing check, took 1972 s (32.9 minutes) and ended green, within the plan's goal of 45 minutes. At 70910cd it took 25.3 minutes, with the low-pass judged on its schematic (3.8 minutes) and the biquad's spec at 752 s: the start of the operating point from the schematic and KLU (see Operating points on extracted netlists) more than halved the biquad's spec and brought the low-pass's sign-off after extraction, 135 core-minutes by hand at be44f78, to about 33 core-minutes.

At 2249b35 the extracted biquad had about 2400 wire resistors, and its runs took 39 core-minutes in all: `tune` 14 (76 s a corner), `thd` 12 (68 s a corner), `ac` 11 (13 s a run, 51 runs), `noise` and `supply` about 1 each. Before the `tune` bench swept one biquad point by point and the `thd` transient took steps of up to 25 ns, the same runs took 124 core-minutes. That whole `signoff run` took 21.6 minutes on two cores.

## Blocks

The VDTA is described once in `ennet.blocks.khn` (`VDTA`: each instance by role with the net on each port of its primitive) and sized from the committed sizing in `ennet/blocks/khn_sizing.toml`. The description renders `build/spice/vdta.spice` and places and wires the layout in `ennet.blocks.vdta_layout`, and `ennet.blocks.khn_layout` places the VDTA beside the capacitor array and wires the biquad. `make build` writes `build/spice/vdta.spice`, `build/spice/khn_biquad.spice`, `build/spice/khn_bias.spice` (the nominal IBIAS and VCM that the biquad's benches read), both layouts and `build/lef/khn_biquad.lef`. `signoff/khn.toml` signs off both cells after R-C extraction, and every row of the specification is judged on the extracted biquad.

| pin | VDTA | biquad |
|---|---|---|
| VDD, VSS | supply | supply |
| IBIAS | bias current sunk into an NMOS diode that sets both tails | the same |
| VCM | the gm2 stage's reference input | the VDTA's VCM and its N input |
| P, N | the gm1 stage's inputs | P is node p, which is the IN pin |
| Z, ZC, ZN | gm1·(VP − VN) into Z and ZC, and its negative into ZN | Z into C2, ZC is BP, ZN into p |
| XP, XN | gm2·(VZ − VCM) into XP, and its negative into XN | XP is LP, XN into p |
| LP, BP, HP | | outputs; HP is C1's bottom plate |

Each stage is an NMOS pair of the common-centroid pair primitive on an NMOS tail. Each side's PMOS diode load is a ratioed mirror whose copies feed the outputs and an NMOS flip, and each flip is a cascoded mirror (`ennet.primitives.cascode.cascode_mirror`) whose reference is a cascode diode stacked on the mirror diode. The cascode gates then sit one gate voltage above the mirror's, so every NMOS sink holds its diode's VDS at any output voltage above about 0.5 V. A plus copy adds a PMOS copy of one side to an NMOS sink of the other, and a minus copy does the reverse. The gm2 stage takes two units of every gm1 device, so gm2 = 2·gm1 at any inversion level. The bias mirror's IBIAS diode feeds the gm1 tail at 1 to 1 and the gm2 tail at 1 to 2, the latter with eight fingers.

### Fourth-order low-pass

`khn_lp4` is a fourth-order Butterworth low-pass from two biquad sections, the high-Q section (Q 1.3066) first, so that the low-Q section (Q 0.5412) filters its noise. The LP current of section 1 flows into IN of section 2, which sits at VCM. `ennet.blocks.khn.khn_lp4` renders each section from its own sizing, `ennet/blocks/khn_lp4_high_q.toml` and `ennet/blocks/khn_lp4_low_q.toml`, as a biquad whose cells carry the section's name (`khn_lp4_s1_vdta_pair1` and so on), since the two VDTAs differ. The high-Q section keeps the biquad's gm2/gm1 = 2 with 20 and 25 units of 22.89 um. The low-Q section's gm2 stage takes four units of every gm1 device (gm2/gm1 = 4, `[stages] gm2_units`) with 10 and 125 units of 21.6 um, because its gm2 pair's HD3 reaches LP with about twice the weight of the high-Q section's, and a gm2 of four times gm1 halves the swing at that pair's gates (v_z = I_in/gm2), which takes its HD3 to about a quarter. Its Q is centred 4 % high on the schematic (0.5628, `--q-trim 1.04`), because both sections' Q falls after extraction, most at the top of the tuning list. `make build` writes `build/spice/khn_lp4.spice`, `build/spice/khn_lp4_bias.spice`, each section alone as `build/spice/khn_lp4_s1.spice` and `khn_lp4_s2.spice`, and the layout (see Low-pass layout).

| pin | low-pass |
|---|---|
| VDD, VSS | supply |
| IBIAS | both sections' IBIAS pins, so their two bias diodes, alike in both sizings, share the current equally |
| VCM | both sections' VCM |
| IN | node p of section 1 |
| LP | LP of section 2 |

One IBIAS pin sets both sections, so their bias ratio holds over the whole tuning list. Each section sees half of the pin's current, and the block's nominal IBIAS is the sum of the sections' nominal values, 11.592 uA, with a tuning list from 1.632 to 44.011 uA (`build/spice/khn_lp4_bias.spice`, each point the sum of the sections' points). The outputs that the cascade does not use are tied where the biquad's benches return them: both BP copies to VCM, and both HP plates (C1's bottom plates) to VSS. The VCM source then takes both BP currents, of the signal's size. Every figure of the low-pass is with an ideal VCM source, so a user's source must hold near-zero impedance and noise up to 4·f3.

The first section peaks about 1.4 times near 0.8·f3, so the low-pass takes less input there than at 100 kHz: at 0.8 MHz LP THD reaches 1 % at 2.86 uA peak at tt, 3.33 uA at ss_hot and 3.67 uA at ff_cold on the schematic of the trimmed low-Q section (`signoff sim signoff/studies/lp4_level.toml thd_level --schematic`, bench `benches/lp4/thd_level.sp`, on the build of the commit that brought the low-pass's sign-off into CI; 2.86, 3.34 and 3.67 uA before the trim), against the 5 uA of the THD row at 100 kHz. The datasheet gives the same three figures, from the same study, which `make datasheet` runs again. `doc/reports/lp4_schematic.md` gives every row at every corner on the schematic of the sizing before the Q trim (10 and 135 units of 21.18 um in the low-Q section), from `signoff run signoff/lp4.toml` at bd5c7c0, written by `python3 -m ennet.reports --values build/signoff/lp4/spec/values.csv --limits signoff/lp4.limits.toml --title "Fourth-order low-pass on the schematic" --printed thd=lp_hd2_pct,lp_hd3_pct supply=lp_dc_ua --sections doc/reports/lp4_attempts/study.md --run WORDS`, followed by the hand-written study in `doc/reports/lp4_attempts/study.md`: the hand Butterworth and probe figures, the three attempts at noise and distortion, each section's share of the distortion and the input level near f3.

### VDTA layout

The VDTA is drawn as one column, symmetric about a vertical axis, about as high as the capacitor array beside it. Each primitive is its own cell (`vdta_pair1`, `vdta_load1a` and so on, named as the netlist's subcircuits), so LVS compares the VDTA cell by cell.

| band, top to bottom | cells | ring |
|---|---|---|
| NMOS | the bias mirror, then `flip2b`, `flip2a`, `flip1b` and `flip1a`, each centred | the substrate ring |
| pairs | `pair2`, then `pair1`, centred | the substrate ring |
| PMOS | `load2a` and `load2b` side by side, then `load1b` and `load1a`, centred | one n-well ring on VDD, 1 um wide |

The bias mirror is folded into eight rows of one two-finger unit each (`mirror(..., rows=8)`), in the palindromic order OUT2, OUT1, OUT2, IN, IN, OUT2, OUT1, OUT2 from the top, so IN, OUT1 and OUT2 share one centroid and the IBIAS diode sits at the centre. Every row keeps its end dummies and its 8 um gates, and the rows are joined net by net on Metal2 lanes over the dummies. The PMOS band is at the bottom, which puts the gm1 pair (node p) near the foot of the p spine.

The substrate ring on VSS, also 1 um wide, encloses the whole, 1.5 um clear of the n-well. Metal1 to Metal3 belong to the primitives. Each cell's bulk ring is tied on Metal1 to the ring of its band on its own side, and a source strap on a supply runs on Metal3 past its cell's ring to a via stack on that tie. Every other net is routed by the explicit table `TRUNKS`: one Metal4 trunk a net at a given distance from the axis, which drops a via stack on each of the net's straps (or gate strips) that it crosses. The diode nodes (A1, B1, FA1, FB1 and their gm2 twins) have lanes of their own, at least 1.2 um from every output's lane. The wiring refuses two nets closer than 0.21 um on Metal4 or Metal5. Each port is labelled on its Metal4 trunk, VDD and VSS on their rings, and the lower-left corner of the layout is at 0,0.

The VDTA measures 41.0 by 139.9 um (5737 um², `vdta.area_um2`), and signoff's R-C extraction gives 461 fF of wiring capacitance (`vdta.wiring_fF`), both from `signoff run signoff/khn.toml` on the tree of 069b830. The folded bias mirror, 34.9 um wide, sets the width. `doc/reports/vdta.md` reads the extracted VDTA inside the biquad at tt.

### Biquad layout

The capacitor array (`khn_caps`, 10 and 40 units of 24.2 um in five rows of ten, at a pitch of 26.0 um) sits to the right of the VDTA, which is centred on the array's height. The array's buses run along its bottom (C1's top plate on TopMetal2 and its bottom plate on Metal4) and its top (C2's). A dummy frame of MIM 2.4 um wide surrounds the 50 units: one narrow dummy beside each outer side of every edge unit, of that unit's length, and a square piece at each corner, all drawn by the kit's `cap_cmim` generator with both plates on VSS and tied at the lower-left corner, next to the VDTA. Each frame piece stands across the same 1.8 um of MIM spacing as two units inside the array, so every outer unit sees a plate edge on each side while the plates are etched, which is all that a dummy is there for. 2.4 um is the narrowest frame whose top plate carries a whole 2 um link on TopMetal1 (the generator's own minimum side is 2 um). The frame replaces a ring of 34 full-size dummy units, and the array measures 270.8 by 145.8 um.

![Layout of khn_biquad](doc/khn_biquad.png)

The picture is rendered from `build/gds/khn_biquad.gds` of 069b830 by `make picture` (`ennet/picture.py`, KLayout in batch mode with the kit's `sg13g2.lyp`), with the MIM via layer and the text layers hidden. The VDTA is the narrow column on the left and the array fills the rest.

| net | route |
|---|---|
| IN (node p) | one Metal5 line across the VDTA that takes P and the left trunks of ZN and XN, runs out to the left edge as the pin, and on the right drops to a Metal4 spine that runs down to C1's top plate bus |
| z | a Metal5 line from the VDTA's right Z trunk to a Metal4 spine that runs up to C2's top plate bus, and a Metal5 tab up to the feed-forward capacitor's bottom plate |
| VSS | a Metal4 spine from C2's bottom plate bus down past the dummy tie, joined on Metal5 to three via stacks on the right side of the VDTA's substrate ring |
| LP, BP, IBIAS, VCM | Metal5 lines from the VDTA's trunks (XP, ZC, IBIAS, and N and VCM joined by a Metal4 bar) to pins on the left edge |
| VDD, VSS | via stacks on the left sides of the n-well and substrate rings, out to pins on the left edge |
| HP | C1's bottom plate bus, along the bottom edge |

The spines lie in a gap of 8 um between the two cells. The p spine is 0.5 um wide, and the z and VSS spines, which carry C2's current, are 1.5 um wide, since their resistance gives z a lead that grows with f0. The feed-forward capacitor `khn_cff` (one MIM of 5.3 by 51.6 um, from the single-MIM primitive `mim()`) stands over the spines above the highest line that crosses the gap. Its Metal5 bottom plate joins the z line where the line meets its spine, and its TopMetal1 top plate runs down on TopMetal1 to the end of the IN line, where TopVia1 takes it to Metal5. Each spine meets its TopMetal2 bus through Via4, TopVia1 and TopVia2 set side by side, since Magic loses the lower cut where all three are painted on one spot. Each Metal5 line takes the first height at which no other net comes within 0.21 um, tried from the middle of its trunks' shared span outwards. The p and z lines are tried from the height of their spine's bus instead, so the spines stay short: 44.1 um for p and 67.9 um for z. Every pin is labelled on Metal5 at the left edge (HP on Metal4), and the lower-left corner is at 0,0.

The biquad measures 319.8 by 145.8 um (46627 um², `khn_biquad.area_um2`, from `signoff run signoff/khn.toml` at a5320fc on four cores), which meets the stretch row's 60000 um² and is 4 % above the plan's aim of 45000 um². The array over the VDTA (the layer plan of the shared design review's finding R3) would take the box to about the array's 39500 um², and it was not drawn. Magic writes the LEF with `lef write -hide -toplayer`, so each pin is its top layer's metal and every layer is an obstruction elsewhere, and `[[rebuilt]]` holds `lef/khn_biquad.lef` equal to the built one. `doc/reports/extracted.md` gives every row on the extracted biquad beside the schematic. It ends with the counts of 300 mismatch samples on the layout of a5320fc (`make yields`): both f0 inside 0.95 to 1.05 MHz in 300 of 300 samples of `ac` at tt, and THD at or under 1 % in 297 of 300 samples of `thd` at ss_hot (294 of 300 on the layout of f87e3e0). `doc/reports/crossings.md` gives the corner crossings of the same layout (`make crossings`), every row met; the tightest is the top of the tuning list at ss_hot and 1.14 V, 2.049 MHz against the row's 2 MHz. The split between f0_lp and f0_bp at tt is 0.12 % after extraction (1.92 % at f87e3e0, against the plan's goal of 1 %): the feed-forward capacitor puts a zero at gm1/Cff, whose lead cancels the lag of the mirror poles that the wire resistance in series with C2 leaves, and it follows the bias as the mirror poles do, so the split along the tuning list stays between −2.4 % (ss_cold, top of the list) and +0.7 %. `doc/reports/extracted_split.md` gives the probes that chose the capacitor and the spines' width, and `doc/reports/mismatch.md` the share of each device group in the f0 spread: no group dominates, so no device was enlarged.

The fault `gm2_mirror_quarter` (`tests/faults/gm2_mirror_quarter.patch`, rebuilt with `python3 -m ennet.build vdta khn_biquad`, since the low-pass's sections share the VDTA's description and their layout does not hold the faulty one) leaves the gm2 tail's output of the bias mirror with 2 of its 8 fingers in the block description, so netlist and layout agree and LVS passes. The folded bias mirror then has five rows instead of eight. `signoff` must see `q_bp` fail on it. In the run at f87e3e0 it read Q = 0.374 to 0.377 over the 11 corners, against the hand figure 0.707·√(1/4) = 0.35. The gm2 pair's gm/ID rises as its tail falls, so gm2 falls to a third rather than a quarter.

### Low-pass layout

`ennet.blocks.lp4_layout` draws `khn_lp4` from two sections, each a biquad drawn by the biquad's own layout code under the section's cell names (`khn_lp4_s1`, its VDTA `khn_lp4_s1_vdta` with its primitive cells `khn_lp4_s1_vdta_pair1` and so on, its array `khn_lp4_s1_caps` and its feed-forward capacitor `khn_lp4_s1_feedforward`). The sections stand side by side with their pins facing each other across an 11 um channel: section 2 (low-Q) on the left, mirrored left to right, and section 1 (high-Q) on the right as drawn, so LP of section 1 reaches IN of section 2 across the channel. Metal4 bars in the channel join each net of both sections: MID (LP of section 1 to IN of section 2, node p of section 2), VCM with both BP lines, IBIAS, VDD and VSS. IN of section 1 and LP of section 2 end on Metal5 stubs in the channel, which carry the pins IN and LP; VDD, IBIAS and VCM are labelled on their bars, MID carries a label that is no pin, so the extracted netlist names it. Section 2 sits 0.25 um steps up or down from section 1 until no two Metal5 lines in the channel come within 0.21 um. Each VDTA keeps its own substrate and n-well rings, and `make build` lists both VDTAs' rings for the ring check (`build/rings/khn_lp4_s1_vdta.json` and `khn_lp4_s2_vdta.json`), which finds all four closed.

C1's and C2's currents return to the VSS pin on wires of their own. A Metal4 drop takes each section's C1 bottom plate bus (HP, which the cascade ties to VSS) down to a 2 um Metal5 line under the block, and each section's VSS spine, which takes C2's bottom plate bus, runs down to the same line; the two lines meet the VSS bar at its foot, where the VSS pin is. Drawn first with HP tied to the section's VSS spine, the extracted low-pass read 40.6 dB of attenuation at 4·f3 at tt against the row's 45 dB, since C1 takes the whole input current above f3 and its return shared wire with the VDTA's VSS; with HP returned apart it read 48.1 dB. The VSS spine's own return took the resistance from C2's bottom plates to the VSS pin from 65 ohm, round the VDTA's substrate ring, to 24 ohm (section 2) and 19 ohm (section 1), by a solve of the extracted VSS network (the biquad's is 66 ohm). In series with section 2's C2 of about 90 pF the 65 ohm put a lead on node z that grew with f0: the section alone read its f0 16 % high and its Q 8 % low at the top of the tuning list at tt.

Two primitives changed for the sections. The low-Q section's gm2 flips are cascoded mirrors of eight fingers a branch, whose cascode row finds its first clear shift at 1.71 um, past the one gate pitch (0.98 um) that the search covered, so the search now covers three pitches; every cell that found a shift within one pitch keeps it. And a section's VSS taps from the ring to the spine stay clear of the stacks at the feet of the IN and Z spines, which in the high-Q section, whose array is lower than its VDTA, stood at the same height; the biquad's layout is unchanged by both: the Magic scripts of the biquad, its array, its feed-forward capacitor, its VDTA and every primitive cell of it, and of `cascode_n`, 29 in all, differ from those of bc2cad0 in their folder paths only.

The low-pass measures 1008.1 by 163.6 um (164960 um², `khn_lp4.area_um2`), against the stretch row's 120000 um² and the plan's aim of 90000: section 2's array of 135 units of 21.6 um in five rows takes 85337 um² alone, since its C2 of 125 units sets the low-Q section's noise and distortion (Fourth-order low-pass above). The stretch row stays open with that figure, and `doc/reports/lp4_extracted.md` gives where the area goes. Magic writes `lef/khn_lp4.lef` as it does the biquad's. The kit's KLayout LVS deck reads MATCH on the drawn low-pass (see KLayout LVS).

`signoff run signoff/lp4.toml` signs the low-pass off after R-C extraction: drc, lvs, pex, lef and the rebuilt LEF pass, the fault `lp4_c_swap` is caught, and every row is met at the 11 corners and 40 mismatch samples. The tightest rows are the top of the tuning list, f3 = 2.020 MHz at ss_hot against the row's 2 MHz, and the noise, 14.84 nA at ff_cold against 15 nA. f3 at tt reads 0.9965 MHz, 0.35 % under 1 MHz, so the nominal IBIAS was not moved. Both sections' Q falls after extraction, most at the top of the list, and the low-Q section's Q is centred 4 % high on the schematic to meet the top of the list: on the schematic the low-pass then reads 15.003 nA of noise at ff_cold, past the row, which is judged after extraction only. Of 300 mismatch samples of `response` at tt after extraction (`signoff sim -j 4 signoff/lp4.toml response --corner tt --samples 300`), the peaking is at or under 0.5 dB in 300 and f3 lies inside 0.95 to 1.05 MHz in 299 (sample 23 reads 0.9318 MHz), with σ/µ of f3 1.65 %. `doc/reports/lp4_extracted.md` gives every row at every corner beside the schematic, the capacitance of the high-impedance nodes, the operating point's set-up with its comparison against the default solver from zero, the mismatch counts, where the area goes and the attempts at the top of the list.

![Layout of khn_lp4](doc/khn_lp4.png)

The picture is rendered by `make picture` from `build/gds/khn_lp4.gds` of the tree of the commit that brought the low-pass's sign-off into CI, before that commit (its label reads 70910cd with uncommitted changes). Section 2 is on the left with its VDTA at its right edge, section 1 on the right with its VDTA at its left edge, and the channel between the two VDTAs.

### KLayout LVS

`python3 -m ennet.checks.klayout_lvs build` (`make klayout-lvs`, part of `make test`) runs the kit's `run_lvs.py --run_mode=deep` on every cell that a configuration in `signoff/` gives a layout (the biquad and the low-pass too), with each `$NAME` of the configuration's `[vars]` at its default, each in `build/klayout_lvs/CELL/`, two at a time. It writes the CDL from the cell's own netlist, with the kit's devices as M and C elements, since the deck matches nothing to a subcircuit call of a kit device. It leaves out devices with every terminal on one net (the capacitor array's shorted dummies), because the deck purges them from the layout alone, so these dummies are not compared. The deck exits 0 on a mismatch, so the verdict is read from its log and from its `.lvsdb` report, and the two must agree. It prints one line a cell and `KLAYOUT LVS PASS` or `KLAYOUT LVS FAIL`, and fails on a mismatch, a missing layout, netlist, log or report, a report with no verdict, or a run past 600 s. The deck compares W and L. Its tests plant a drain swapped to the other net and a gate 20 % long on `pair_n`, and both are reported as mismatches.

### Sizing

`python3 -m ennet.design.sizing` sizes the biquad from the gm/ID tables and writes the sizing file and `doc/reports/sizing.md`. It sizes the pairs for gm/ID = 20 at the top of the tuning list at ss and 85 C, a fixed point of eight rounds between the pair's width and the top of the list, and the loads and flips for their own gm/ID there, no narrower than their Metal3 straps need. The tails are 8 um long and as narrow as their straps allow, so that they copy IBIAS at a slope near 1 and the list spans less. The report's second trade table weighs the pairs' gm/ID at the top from 14 to 22 against THD, area and the span. It takes C1 and C2 from gm2/(Q·ω0), and estimates noise, THD, supply, mirror poles, margins and area at every corner. It then runs the `ac` bench on the schematic through `signoff sim` at tt, ss_hot and ff_cold, four rounds, to centre f0 at tt and to place the ends of the tuning list. The report gives the design point, the estimates against every row, the calibration runs and a table of the trade against the bias scale.

The same command sizes a section of another block from its f0, Q and gm2/gm1 (`--f0`, `--q`, `--ratio`, the gm2 stage's units of every gm1 device), which then needs `--output` and `--report`. Without them it sizes the biquad's section (1 MHz, 0.707 and 2), and `make sizing-check` (part of `make test`) runs it so and fails unless it writes `ennet/blocks/khn_sizing.toml` byte for byte. C2 = (gm2/gm1)·gm1/(Q·ω0) and C1 = C2·Q²/(gm2/gm1) set the capacitors. The unit counts are multiples of the array's five rows with at most one odd column count, so that both centroids lie on the middle column. Of the counts whose hand Q lies within 2 % of the target, the sizing takes those whose product is nearest 200·(gm2/gm1), which keeps the units near the biquad's size. Each calibration round divides the target Q by the rise that the bench reads at tt over the counts' hand Q, which is what the mirrors' excess phase adds, and chooses the counts again. The biquad's 10 and 40 units lie 1.6 % from its centred Q, so its counts stay. The low-pass's high-Q section was sized with

    python3 -m ennet.design.sizing --build build --q 1.3066 --ratio 2 --output ennet/blocks/khn_lp4_high_q.toml --report doc/reports/sizing_lp4_high_q.md

which prints each calibration run and ends

    sizing: ac at ff_cold, IBIAS 6.037 uA: f0 LP 1.3778 MHz, BP 1.3961 MHz, Q 1.3156
    sizing: trade tables done
    sizing: wrote ennet/blocks/khn_lp4_high_q.toml and doc/reports/sizing_lp4_high_q.md

and its file names its inputs in its first two lines. A section whose gm2/gm1 is not 2 adds `[stages] gm2_units`. `--q-trim T` centres the section's Q at T·Q on the schematic, for a section whose Q falls after extraction, and the file's first lines name it. The low-Q section takes `--q-trim 1.04`:

    python3 -m ennet.design.sizing --build build --q 0.5412 --ratio 4 --q-trim 1.04 --output ennet/blocks/khn_lp4_low_q.toml --report doc/reports/sizing_lp4_low_q.md

`doc/reports/lp4_extracted.md` records why, with the attempts at the top of the tuning list.

`python3 -m ennet.design.gmid` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` at VDS = 0.6 V over L of 0.5, 0.6, 0.8, 1, 2, 4 and 8 um, the five MOS corners and −20, 27 and 85 C, one ngspice run each, spread over the cores. It writes `build/gmid/nmos.csv` and `build/gmid/pmos.csv` with ID, gm, gds, gm/ID, ID/W, gm/gds, fT, VDSAT, Cgg and the flicker current density at 1 kHz, and `ennet.design.gmid.lookup` and `ennet.design.gmid.at_density` interpolate them at a gm/ID or a current density.

### Headroom and sensitivity

`python3 -m ennet.design.headroom` (run by `make test` as `make headroom`) reads VDS and VDSAT of every MOS of the schematic of `khn_biquad` from the PSP model's operating point, at every corner of `signoff/khn.limits.toml`, at the lowest, nominal and highest IBIAS of the tuning list, with no input and with ±5 uA of DC current into IN at the nominal bias, which displaces node z by its full swing both ways (scaled with IBIAS at the ends of the list). It runs its own op decks, one thread and one folder each in `build/headroom/`, because device probes do not survive extraction. It prints the five least margins and a verdict: `HEADROOM PASS` when every margin is at least 50 mV, `HEADROOM OPEN` while `ennet:headroom` stands in `signoff/pending`, and `HEADROOM FAIL` otherwise or when it cannot run. `doc/reports/headroom.md` gives each device's least margin, and `doc/reports/headroom_attempts.md` records the attempts at the misses.

`python3 -m ennet.design.sensitivity` (run by `make test` after `signoff run`) reads `s_f0_ib` that the `tune` bench printed at tt, ss_hot and ff_cold, predicts the same figure from the pair's gm in the gm/ID tables, and writes `doc/reports/sensitivity.md`. It then splits the gap at tt on the schematic: two `op` runs at 0.95 and 1.05 times the nominal IBIAS read each tail's current and each pair side's gm, one more gm/ID sweep predicts the pair at its own VDS and VSB, and `signoff sim signoff/khn.toml tune --schematic --corner tt` gives the schematic's S beside the extracted one. `python3 -m ennet.reports` writes `doc/reports/schematic.md` from a sign-off run's `values.csv` and run logs. Given the `values.csv` files of `signoff sim signoff/khn.toml BENCH --schematic` with `--schematic`, it writes `doc/reports/extracted.md` instead, each row's worst extracted figure beside the schematic's, with the capacitance that extraction adds to nodes p and z against 2 % of C1 and C2. `doc/reports/extracted_split.md` explains why the split between f0_lp and f0_bp falls after extraction.

## Datasheet

`python3 -m ennet.datasheet` writes `doc/datasheet.md` and its plots in `doc/datasheet/` from the last `signoff run signoff/khn.toml` (`report.json`, `spec/values.csv` and the `tune` bench's logs at every corner) and from the curves that the `ac` and `noise` benches write with `wrdata` in `signoff sim signoff/khn.toml ac --corner tt --samples 0` and `signoff sim signoff/khn.toml noise --corner tt`. Its section on the fourth-order low-pass comes from the last `signoff run signoff/lp4.toml` (its rows, and f3 at every point of the tuning list from the `tune` bench's logs), from the curve that `signoff sim signoff/lp4.toml response --corner tt --samples 0` writes, and from `signoff sim signoff/studies/lp4_level.toml thd_level --schematic`, whose `in_max_ua` at tt, ss_hot and ff_cold is the largest input near f3 for 1 % THD. That run is after R-C extraction, and the level study is of the schematic, as the section says. `make datasheet` (part of `make test`) runs those four and `python3 -m ennet.datasheet --check`, which writes the new datasheet into `build/datasheet/` and prints `DATASHEET FAIL` if any figure differs from the committed one by more than 1 % or the two hold different numbers of figures. The run line (commit, date and cores) is not compared. `--run WORDS` names the biquad's sign-off run in place of the line read from `report.json`, for a run made on other cores than the command's or on a tree that is not yet a commit, and `--lp4-run WORDS` names the low-pass's run and level study in the same way.

## Models

`models/khn_published.sp` is the single-VDTA KHN of Current-mode KHN Filter Using Single VDTA (section The proposed current-mode KHN filter) as G-sources, with gm = IB/2VT at 27 °C, C1 = C2 = 1 nF, IB1 = 50 µA and IB2 = 150 µA. It gives f0 = 266.45 kHz and Q = 1.732, and its test allows 0.5 %. The paper prints 198.39 kHz, which the test shows beside its result and does not judge.

`models/khn_ideal.sp` has the pins of `khn_biquad` (VDD VSS IBIAS VCM IN LP BP HP) and the design point f0 = 1 MHz, Q = 0.707, C2 = 4·C1 and gm2 = 2·gm1, so every bench can run on it. A bench moves f0 or Q, or adds one or two poles in each stage, by redefining `ideal_f0`, `ideal_q`, `ideal_fpole` and `ideal_poles` after the include.

### Verilog-A model

`models/khn_biquad.va` (module `khn_biquad`, pins VDD VSS IBIAS VCM IN LP BP HP) is the biquad for system simulation, fitted at tt and 27 °C to the extracted biquad. `make build` compiles it with OpenVAF into `build/va/khn_biquad.osdi`, and fails when `openvaf` is missing or the compile fails. In ngspice the run folder's `.spiceinit` loads it with `osdi build/va/khn_biquad.osdi`, and `models/khn_biquad_model.sp` wraps it as the subcircuit `khn_biquad`, so every bench runs on it.

| part | model |
|---|---|
| IBIAS pin | an exponential diode to VSS through the pin voltages at both ends of the tuning list; the current through it is the bias |
| integrators | C1 from IN to HP and C2 from z to VSS, and the feed-forward capacitor from IN to z, at the sizing's typical values |
| gm1 and gm2 = 2·gm1 | ln gm1 on straight lines in ln IBIAS through every point of the `tune` bench and the nominal bias |
| excess phase | one pole on each stage's outputs, and a resistance in series with C2, both tabulated in ln IBIAS |
| output limit | every copy is a tail current times tanh(gm·V / tail current), the gm1 tail being IBIAS and the gm2 tail twice that |
| supply | VDD current besides IBIAS as a power of IBIAS, through the `supply` bench at both ends and the nominal bias |
| noise | white and flicker current noise put in at node p, the flicker from the `noise` bench's density at 1 and 10 kHz and the white so that LP integrates to the bench's figure |

`make model-fit` (by hand) extracts the biquad, runs the `tune`, `ac`, `noise` and `supply` benches on it at tt with the project's runner, solves at each bias for the gm1, pole and resistance at which the model's f0_lp, f0_bp and Q equal the extracted ones, and writes `models/khn_biquad_fit.vams`, which names its run. `make model-check` (part of `make test`) runs the `ac` bench on the model and on the last sign-off run's extracted biquad at tt, at the nominal bias and at both ends of the list, prints f0_lp, f0_bp and Q of each with their differences, and prints `MODEL CHECK PASS` when every difference is within 5 %. Its tests move the model's f0 by 6 % and 4 % either way (`f0_scale` on a copy of the wrapper) and read a missing `.osdi` and a missing netlist as failures.

The fit in `models/khn_biquad_fit.vams` is of the extracted biquad with the feed-forward capacitor (`python3 -m ennet.design.model_fit` on the tree of 069b830, whose layout is that of a5320fc), and `make model-check` reads it within 0.01 % of the extracted biquad at the nominal bias and both ends of the list (after `signoff run signoff/khn.toml` at a5320fc). The figures that follow are of the earlier fit to the layout of 2249b35 and were not run again on this fit: beside the fitted points it gave 8.83 nA of LP noise against 8.83, a supply of 8.32, 65.4 and 307.1 uA against 8.33, 65.1 and 307.8 uA at the three biases, and an IBIAS pin voltage of 0.312 V against 0.281 V at the nominal bias. Its THD at tt was 0.80 % (all HD3) against 0.51 % (HD3 0.46 %, HD2 0.22 %), because a tanh at the tail current compresses more than the pairs in moderate inversion do and nothing in the model is asymmetric. The model holds only at tt and 27 °C.

### Low-pass model

`models/khn_section.va` (module `khn_section`, pins VDD VSS IBIAS VCM IN LP) is one low-pass section: an IBIAS diode to VSS, C1 and C2 fixed at the nominal section bias `i_nom`, gm1 and gm2 = `ratio`·gm1 each a tail current times tanh(gm·V / tail current), and f0 following the section's bias current as a power, `alpha_low` below `i_nom` and `alpha_high` above it. `models/khn_lp4_model.sp` builds `khn_lp4` from two instances, high-Q first, with each section's f0, Q and powers; `python3 -m ennet.design.lp4_model_fit --sections DIR --netlist NETLIST --build build` writes it, reading each section alone on the `ac` bench at tt (wrapped as `khn_biquad`) at the nominal bias and both ends of the tuning list, and the IBIAS pin voltage on the low-pass's `supply` bench at both ends. `make build` compiles it with OpenVAF into `build/va/khn_section.osdi`. `make lp4-model-check` (part of `make test`) runs the `response` bench on the model and on `LP4_NETLIST` (the schematic by default) at tt and passes when f3 and the attenuation at 4·f3 lie within 5 % of the netlist's and the peaking within 0.2 dB; it shows f3 at both ends of the list beside them without judging it. The model leaves out how Q moves with the bias, the supply current, the mirror poles and noise.

## Testbenches

Every bench is a plain ngspice deck that instantiates its cell by name, is fed from `{vdd}` and prints its figures as `name = number`. Output currents are sensed by 0 V sources, positive when they flow out of the pin.

| bench | cell | figures |
|---|---|---|
| `pair` | `pair_n`, `pair_p` | `imbalance_pct` of each pair with equal gate and drain voltages, `offset_mv` of the NMOS pair |
| `mirror` | `mirror_n`, `mirror_p`, `cascode_n` | `ratio_err_pct` of each output held at the reference drain voltage |
| `caps` | `cap_array` | `c1_pf` and `c2_pf`, each capacitor driven alone at 1 MHz with every other pin at AC ground, and `ratio_err_pct`, the magnitude of C2/(4·C1) − 1 |
| `ac` | `khn_biquad` at the sizing's nominal IBIAS and VCM | `f0_lp_mhz` (LP phase −90°), `f0_bp_mhz` (geometric mean of the −3 dB points), `q_bp`, `f0_split_pct` (relative to the mean of the two), `lp_gain_db` at 10 kHz, `peak_above_5mhz_db` |
| `noise` | `khn_biquad` | `lp_noise_na`, the LP current noise integrated by `.noise` over 1 kHz to 2 MHz, the sense source's current turned into a voltage by a unit CCVS, with `lp_density_1k_pa`, `lp_density_10k_pa` and `lp_density_100k_pa`, the density at those grid points, for the model's fit |
| `thd` | `khn_biquad` | `lp_thd_pct` of a 5 µA peak sine at 100 kHz, from harmonics 2 to 5 over the two whole periods after 30 µs of settling, with `lp_hd2_pct`, `lp_hd3_pct` and `lp_peak_ua` |
| `tune` | `khn_biquad`, swept point by point over each IBIAS of the sizing's list and 0.95 and 1.05 times the nominal, each point's AC sweep from 20 kHz to 20 MHz | `f0_low_mhz` (the higher of the LP and BP f0 at the lowest bias), `f0_high_mhz` (the lower of the two at the highest), `q_min`, `q_max`, `f0_split_top_pct` and `s_f0_ib` (d ln f0_bp / d ln IBIAS at the nominal bias), and for each point K of the list `f0_lp_K` and `f0_bp_K` (MHz) and `q_K`, which no row judges |
| `supply` | `khn_biquad` | `idd_ua`, the current out of the VDD source, which feeds the IBIAS source too, `lp_dc_ua`, the LP current with no input, and `ibias_v`, the IBIAS pin's voltage; pin currents and voltages only, so it runs on the extracted netlist |
| `lp4/response` | `khn_lp4` at its nominal IBIAS | `f3_mhz`, where LP falls 3 dB below its gain at 10 kHz (the first point of the sweep), `peak_db`, the highest gain from 10 kHz to f3 over that gain, `half_db`, the gain at f3/2, and `atten_db`, the gain at 10 kHz over the gain at 4·f3 on the same sweep |
| `lp4/noise` | `khn_lp4` | `lp_noise_na` over 1 kHz to 2 MHz, as `noise` |
| `lp4/thd` | `khn_lp4` | `lp_thd_pct` of a 5 µA peak sine at 100 kHz from harmonics 2 to 5 over the one period after 10 µs of settling, with steps of at most 50 ns, and `lp_hd2_pct`, `lp_hd3_pct` and `lp_peak_ua` |
| `lp4/tune` | `khn_lp4` over the nine points of its list | `f3_low_mhz`, `f3_high_mhz`, `peak_max_db`, `half_min_db`, and `f3_K`, `peak_K` and `half_K` for each point K |
| `lp4/supply` | `khn_lp4` | `idd_ua`, `lp_dc_ua` and `ibias_v`, as `supply` |

The `pair`, `mirror` and `caps` methods are checked on ideal stand-ins with known errors (`tests/cases/ideal_primitives.sp`), and `caps` also with C2 above four times C1 and with C1 open, which fails. The `ac` method is checked on the ideal model against a hand calculation of the same loop, at 1 MHz with Q = 0.707, at 0.5 MHz with Q = 2, and with one and with two 10 MHz poles in each stage. The hand calculation also holds design-review finding 3 within 1 %: 0.940 and 1.058 MHz with Q = 0.787 for one pole, and 0.900 and 1.104 MHz with Q = 0.921 for two.

The biquad's benches read the nominal IBIAS, VCM and the nine values `tune_1` to `tune_9` of the tuning list from `build/spice/khn_bias.spice`, which `make build` writes from the sizing, so no bench retypes them. The noise, THD, tuning and supply methods are checked in `tests/test_bench_methods.py`. The low-pass's benches read `build/spice/khn_lp4_bias.spice` in the same way, and `tests/test_lp4_benches.py` checks them on `models/lp4_ideal.sp`, two G-source sections with the pins of `khn_lp4`: f3 within 0.5 % of the sections' f0, no peaking, −0.017 dB at f3/2 and 48.2 dB at 4·f3 for the Butterworth pair, and 0.20 dB of peaking with the high-Q section's Q 10 % up, each also against a hand calculation of the same cascade, with cases just inside and just past each row.

### Operating points on extracted netlists

The extracted low-pass holds about 8900 resistors, from 1 mOhm to 1e15 Ohm, and ngspice finds no operating point of it by Newton steps from zero: it falls back to gmin stepping, about 45 s for each operating point on one core. ngspice does not carry a solution from one analysis to the next, so a second operating point after an `alter` steps from zero again. Every bench of `signoff/khn.toml` and `signoff/lp4.toml` therefore runs as a command, `python3 -m ennet.opstart DECK --cell CELL`, which:

1. solves the cell's schematic (`build/spice/CELL.spice`) in the bench's own circuit with signoff's header, so at the run's corner, mismatch sample and nominal bias;
2. writes every net's voltage as a `.nodeset`, in the schematic's name and in the extracted netlist's (`x1.n` becomes `x1_n`), since ngspice ignores a `.nodeset` on a net that the circuit does not have;
3. for a bench that sweeps the bias (`--points N`), sweeps the extracted netlist itself with a DC sweep from the nominal bias to both ends of the list, each step starting from the one before, and starts each point from the sweep's voltages at its bias;
4. runs the deck on `$SIGNOFF_NETLIST` from that start, in the run folder as `run.sp` and `run.log`, and prints `op_fallbacks`, the count of operating points that still fell back to gmin stepping.

A swept bench defines the parameter `point`, takes its IBIAS from it and sets it with `alterparam` and `reset`, so that ngspice reads each point's `.nodeset` again. ngspice refuses a parameter in the `.nodeset` of a name with more than one dot, so the points of a sweep start the extracted netlist only, and on the schematic they fall back to gmin stepping, which is quick there. The command states the header's `.param` lines again after it, because signoff writes the parameters of `--at` before the bias file in the header, where the bias file's IBIAS would win.

`--klu` solves the netlist with KLU at a pivot threshold of 0.1 (`.options klu pivrel=0.1`). At KLU's default threshold the extracted low-pass's supply current came out up to 0.4 % from the default solver's and the THD transient stopped on a time step too small; at 0.1 both solvers agree. The `ac`, `response`, `tune` and `thd` benches take KLU, and `noise` (ngspice-45 has no noise analysis under KLU) and `supply` (one operating point) the default solver. On the schematic of the low-Q section at ss_hot KLU failed Newton and gmin stepping from an exact start and then found a wrong operating point by source stepping (Q 1.48 where the default solver reads 0.565), and on the low-pass's schematic at tt it found none at one point of the `tune` list. A KLU run that fails or leaves Newton's steps is therefore run again on the default solver, and a KLU bench prints `klu_retries`, 1 when that happened. The decks carry no solver option, so that the tests run them on their G-source stand-ins: on the biquad's (`tests/cases/khn_follow.sp`) KLU stopped every AC analysis of the `tune` bench with `doAnalyses: out of memory`. Every deck sets `reltol=1e-5`: at the default 1e-3 the extracted low-pass's f3 moved by 2.9e-4 with the start of its operating point (0.9771378 against 0.9768589 MHz), and at 1e-5 it read 0.9768588 to 0.9768589 MHz from a zero start and from the schematic's, on either solver. `--reference` runs the deck from zero on the default solver, and `signoff/studies/lp4_reference.toml` runs every bench of the low-pass so, at tt, sf_cold and ss_hot, for the comparison in `doc/reports/lp4_extracted.md`.

## Known misses

A test case that fails stays in as an expected failure and is listed here, so that it shows in every pytest run without failing CI.

| case | what it shows |
|---|---|
| `tests/test_lp4_model.py::test_fit_of_a_missing_or_garbled_netlist_fails[garbled number]` | ngspice reads a subcircuit parameter written `q=1.30#66` without an error, so the low-pass model's fit finds Q 1.0 on such a netlist and writes a model instead of failing; the fit does not parse the netlist itself. |
| `tests/test_lp4_benches.py::test_garbled_bias_suffix_raises` | ngspice reads an unknown scale suffix as none, so a bias file with `.param ibias = 5q` runs at 5 A and the `supply` bench prints figures instead of failing. The same holds for the biquad's benches, since the runner does not read the bias values. |
