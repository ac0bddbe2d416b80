# Ennet

Ennet generates analog blocks for the IHP SG13G2 1.2 V CMOS process. Each primitive is one Jinja2 SPICE template and one Python function that writes Magic Tcl, so the netlist and the layout of a cell come from one description and LVS confirms that they agree. The first release is a current-mode KHN biquad built from one VDTA and two grounded MIM capacitors. The second adds a process and temperature sensor.

## Commands

You run two commands on a fresh machine:

```
make         # installs the Python dependencies and builds every netlist and layout into build/
make test    # builds, runs pytest, the ring check, the kit's KLayout LVS and `signoff run` on every configuration, then prints signoff/pending
```

`make check-rings` runs the ring-continuity check alone on what `make build` left in `build/`, and `make klayout-lvs` the kit's KLayout LVS deck. Three design steps are run by hand and are not part of `make test`: `make gmid` sweeps the kit's devices into `build/gmid/`, `make sizing` sizes the biquad from those tables and rewrites `ennet/blocks/khn_sizing.toml` and `doc/reports/sizing.md`, and `make vdta-read` puts the extracted VDTA into the biquad and writes `doc/reports/vdta.md`.

## Folders

| folder | holds |
|---|---|
| `ennet/` | the runners (Magic, ngspice, GDS reading, templates), the kit's facts, the build and the sign-off cells |
| `ennet/primitives/` | pair, mirror, cascoded mirror, capacitor array, guard ring, and the finger row that the transistor primitives share |
| `ennet/blocks/` | the VDTA and the biquad (description, netlist and layout) and the committed sizing |
| `ennet/design/` | the gm/ID sweeps, the sizing, the headroom and sensitivity studies, and the read of the extracted VDTA |
| `ennet/checks/` | own layout checks: ring continuity and the kit's KLayout LVS deck |
| `ennet/templates/` | one Jinja2 SPICE template for each primitive and block |
| `benches/`, `models/` | ngspice testbenches, and the ideal and published models |
| `signoff/` | one configuration for each design, the locked limits files and the pending list |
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

The process kit is read from `$PDK_ROOT/ihp-sg13g2`. Every script sets `PDK=ihp-sg13g2` itself, because a shell on the development machines can carry another kit's name. The Python dependencies are numpy, scipy, jinja2 and klayout (the KLayout Python module, which reads the GDS for the ring check), with pytest for the tests, all taken from PyPI as named.

## Sign-off

`signoff run signoff/NAME.toml` judges one design and prints its verdict on the last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell and fault that is not built or not met yet. `SIGNOFF FAIL` fails `make test` and CI.

### Run times

`signoff` records the seconds of each check in `build/signoff/NAME/report.json`. The table gives the run of `.ci/run` on a clean clone of main at 4d6ac20, restricted to two cores with `taskset -c 0,1`, as CI has. The primitives' row covers the seven primitive cells, and the biquad's the five benches at 11 corners on the schematic with 40 mismatch samples of `ac`. Of its 208 s, the `thd` transients take the most, about 18 s a corner on one core.

| configuration | drc | lvs | pex | spec | faults |
|---|---|---|---|---|---|
| `signoff/primitives.toml` | 11.9 s | 5.8 s | 5.8 s | 16.2 s | 3.7 s |
| `signoff/khn.toml` | | | | 208.4 s | |

The whole `.ci/run`, with pytest, the ring check, the headroom study and the sensitivity comparison, took 302 s.

## Primitives

| primitive | function | ports | layout |
|---|---|---|---|
| common-centroid pair | `ennet.primitives.pair.diffpair` | D1 D2 G1 G2 S B | one row of fingers in ABBA order, one finger a letter, sharing diffusion, with one dummy at each end |
| ratioed mirror | `ennet.primitives.mirror.mirror` | IN OUT1..OUTn S B | pairs of fingers sharing a drain, placed in a palindromic order about the centre, with one dummy at each end |
| cascoded mirror | `ennet.primitives.cascode.cascode_mirror` | IN OUT1..OUTn S B | a mirror row with a row of cascodes stacked on it, both in the mirror's palindromic order, the cascode diode stacked on the mirror diode |
| MIM capacitor array | `ennet.primitives.caps.cap_array` | T1 B1 T2 B2 VSS | square cap_cmim units in columns of one capacitor each, the columns in a palindromic order, inside a ring of dummy units on VSS |
| substrate guard ring | `ennet.primitives.ring.Ring` with kind `substrate` | the ring net | p+ tap diffusion, a row of contacts and Metal1, closed on four sides about an inner width and height |
| n-well guard ring | `ennet.primitives.ring.Ring` with kind `nwell` | the ring net | n+ tap diffusion at least 1 um wide in an n-well, a row of contacts and Metal1, closed on four sides |

The pair and the mirror are drawn with `sg13g2::sg13_lv_nmos_draw` or `sg13g2::sg13_lv_pmos_draw` as one multi-finger row inside the generator's own bulk ring. The drains and the source are joined by Metal3 straps across the row, the gates by Metal2 strips above (and, for G2 of the pair, below) the row. Each dummy has its gate on the bulk ring and both of its contacts on one net, so it carries no current. Ports are labelled on metal in the top cell. Each finger is a separate instance in the netlist, since only `m` multiplies in LVS.

The pair takes an even number of fingers a side, and each mirror count is an even number of fingers, because two fingers share each drain. The gate length must be at least 0.6 um, where the gate vias clear the diffusion stripes, and the width must hold one Metal3 strap a net. A parameter out of range raises `ennet.kit.ParameterError` naming the parameter and its limit.

### Cascoded mirror

The reference is a cascode diode (gate and drain on IN) stacked on the mirror diode (gate and drain on R), and each output a cascode on a copy (M1..Mn). The mirror row is drawn like the ratioed mirror with its gate strip on R below the row and one Metal3 strap on S. The cascode row above it keeps each branch's pairs in the same order, with its gate strip on IN above the row and Metal3 straps on IN and each output. A cascode's source differs from branch to branch, so a dummy finger with its gate on the bulk parts two branches. Its two sides are mirror drains held at one voltage by the cascodes, so it carries no current.

Each row is drawn as a cell of its own and placed by the cascoded mirror's cell. The mirror's drains leave their row upwards on Metal2, the cascodes' sources leave theirs downwards, and they meet on one Metal3 track a branch in the channel between the rows. The two rows' bulk rings stand 0.3 um apart, because overlapping rings put their contact rows too close, and a strip of tap diffusion and Metal1 joins them. The channel's height is read from the drawn rows, since the kit's contact stripes reach past their nominal coverage. The netlist lists every finger of both rows, the dummies included. The cascode row needs a width that carries one strap for the reference and each output.

### Capacitor array

Each unit is drawn by `sg13g2::cap_cmim_draw` with `guard 0`, so it is a cap_cmim: a square MIM of side `unit` on a Metal5 bottom plate 0.6 um wider on each side, with its top plate on TopMetal1. The units sit on a grid of pitch `unit` + 1.8 um. C1 and C2 are given as unit counts that `rows` divides, and each column holds one capacitor, so the bottom plates of a column are joined by Metal5 tabs and the top plates by TopMetal1 strips. The columns are placed in a palindromic order (C2 C2 C1 C2 C2 for a ratio of 1 to 4), so both centroids lie on the middle column. At most one capacitor may have an odd number of columns.

The ring of dummy units has both plates joined round the ring and tied together by a TopVia1 beside the lower left dummy, where VSS is labelled. C1 leaves the array at the bottom and C2 at the top: the top plate of each column's last unit goes up on TopVia2 to a TopMetal2 strip, and its bottom plate down on Via4 to a Metal4 strip, both crossing the dummy unit beyond it to a bus outside the ring. T1 and T2 are labelled on the TopMetal2 buses and B1 and B2 on the Metal4 buses, so C1's bottom plate has its own pin (the biquad's HP). The unit must lie between 4 um, which holds the exit vias, and 28.8 um, past which the Metal5 plate needs a slit. The netlist lists every unit, dummies included, as its own cap_cmim instance with the top plate first.

### Guard rings

A ring is drawn as four rectangles of tap diffusion covered by Metal1, each with a strip of contacts along its centre line. The bottom and top sides run the full outer width and the left and right sides the full outer height, so the corners overlap. An n-well ring also paints one n-well over its whole outer box plus 0.31 um, so the well under the ring and any PMOS inside are one well. The ring takes the inner width and height that it must enclose, and `ennet.primitives.ring.ring_around` sizes one about a cell already built, 0.5 um clear of its bounding box. It draws the cell again inside with its bulk label renamed to the ring net, and a Metal1 strap joins the cell's own bulk ring to the guard ring.

`make build` writes, beside each layout that has rings, `build/rings/CELL.json` with the kind, net, four sides and enclosed box of each ring that the generator meant to draw. The list is written from the ring's description and not read back from the layout, so a side lost from the drawing is still listed.

### Sign-off cells

The sign-off cells in `ennet/cells.py` take their sizes from the VDTA's cells in `ennet/blocks/khn_sizing.toml`. `signoff/primitives.toml` signs them off with the benches `pair`, `mirror` and `caps`.

| cell | contents |
|---|---|
| `pair_n`, `pair_p` | the gm1 pair (W = 4.1 um, L = 1 um, two fingers a side), and the same in PMOS |
| `mirror_n` | the bias mirror 4:4:8, W = 2.9 um, L = 2 um |
| `mirror_p` | the gm2 load 4:4:4, W = 3.6 um, L = 0.8 um |
| `cascode_n` | the gm1 flip with two outputs 2:2:2, W = 2.45 um, L = 2 um under cascodes of L = 1 um |
| `cap_array` | C1:C2 = 2:8 units of 10 um in two rows, 28 sites with the dummies |
| `ring_sub_pair_n` | `pair_n` inside a substrate ring on VSS, which takes the pair's bulk |
| `ring_nw_mirror_p` | `mirror_p` inside an n-well ring on VDD, which takes the mirror's bulk |

The `mirror` bench holds each output of `mirror_n`, `mirror_p` and `cascode_n` at its reference's drain voltage, at the nominal IBIAS of 5.75 uA for the first two and at the gm1 flip's 2.875 uA for the cascoded mirror. All six outputs are held to the specification's mirror ratio row. At the sizes above the primitives' sign-off run on a clean clone gave a worst ratio error of 0.040 % (`cascode_n`, ss_cold) and a pair offset sigma of 1.764 mV over the 40 samples of the row. `signoff sim signoff/primitives.toml pair --samples 300` gave 1.938 mV over 300 samples, against the 2.0 mV goal.

The capacitor array is extracted with capacitance only (`parasitics = "c"`), because Magic's resistance extraction can fail on a cell with no MOS.

### Ring check

`python3 -m ennet.checks.ring_check build` (or `make check-rings`) reads every ring list in `build/rings/` and the GDS it names with the KLayout Python module. For each listed ring it takes the kit's layers on the ring's listed footprint (the outer box less the inner box) and requires:

- the tap diffusion of its kind (Activ with pSD outside an n-well for a substrate ring, Activ in an n-well without pSD for an n-well ring) to form one loop whose hole holds the box the ring encloses,
- Metal1 to form such a loop as well,
- contact cuts on diffusion and Metal1 along every side, no two neighbouring cuts and no end of a side more than 1 um from the next cut,
- at least one device (a gate or a MIM) inside the enclosed box.

It prints each ring with its verdict and a last line `RING CHECK PASS` or `RING CHECK FAIL`, and exits 1 on any open or missing ring. It also fails when it cannot run: no ring list, a list that is not JSON or whose four sides do not form a closed frame, a missing or unreadable GDS. The tests in `tests/test_ring_check.py` draw their layouts with KLayout at test time from `tests/cases/ring_layouts.py`.

The fault `ring_segment_deleted` in `signoff/primitives.toml` applies `tests/faults/ring_segment_deleted.patch`, which makes the generator skip the right side of every ring, rebuilds, and expects the ring check to fail. R-C extraction cannot see the lost side. A run of `signoff run signoff/primitives.toml --only drc,lvs,pex` on a copy with the patch applied passed DRC, LVS and extraction on all seven cells, while the ring check reported both rings open.

## Blocks

The VDTA is described once in `ennet.blocks.khn` (`VDTA`: each instance by role with the net on each port of its primitive) and sized from the committed sizing in `ennet/blocks/khn_sizing.toml`. The description renders `build/spice/vdta.spice` and places and wires the layout in `ennet.blocks.vdta_layout`. The biquad is a netlist for now. `make build` writes `build/spice/vdta.spice`, `build/spice/khn_biquad.spice`, `build/spice/khn_bias.spice` (the nominal IBIAS and VCM that the biquad's benches read) and the VDTA's layout. `signoff/khn.toml` signs the VDTA's layout off on its own (DRC, LVS and R-C extraction), while the biquad keeps `layout = ""` and every row is held to the schematic.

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

### VDTA layout

The VDTA is drawn symmetric about a vertical axis, the a-side cells on the left and the b-side on the right. Each primitive is its own cell (`vdta_pair1`, `vdta_load1a` and so on, named as the netlist's subcircuits), so LVS compares the VDTA cell by cell.

| band, top to bottom | cells | ring |
|---|---|---|
| PMOS | `load1a` and `load1b`, then `load2a` and `load2b` | one n-well ring on VDD, 1 um wide |
| pairs | `pair1`, then `pair2`, centred | the substrate ring |
| NMOS | `flip1a` and `flip1b`, the bias mirror centred, then `flip2a` and `flip2b` | the substrate ring |

The substrate ring on VSS, also 1 um wide, encloses the whole, 1.5 um clear of the n-well. Metal1 to Metal3 belong to the primitives. Each cell's bulk ring is tied on Metal1 to the ring of its band on its own side, and a source strap on a supply runs on Metal3 past its cell's ring to a via stack on that tie. Every other net is routed by the explicit table `TRUNKS`: one Metal4 trunk a net at a given distance from the axis, which drops a via stack on each of the net's straps (or gate strips) that it crosses. A net with ports on both sides has two trunks, joined by a Metal5 jog in the channel between the PMOS band and the pairs. The diode nodes (A1, B1, FA1, FB1 and their gm2 twins) have lanes of their own, 1.2 um apart and at least 1.2 um from every output's lane. The wiring refuses two nets closer than 0.21 um on Metal4 or Metal5. Each port is labelled on its Metal4 trunk, VDD and VSS on their rings, and the lower-left corner of the layout is at 0,0.

The VDTA measures 54.4 by 64.6 um (3518 um², `vdta.area_um2`), and signoff's R-C extraction gives 298 fF of wiring capacitance (`vdta.wiring_fF`). `doc/reports/vdta.md` reads the extracted VDTA inside the biquad at tt.

### KLayout LVS

`python3 -m ennet.checks.klayout_lvs build` (`make klayout-lvs`, part of `make test`) runs the kit's `run_lvs.py --run_mode=deep` on every cell that a configuration in `signoff/` gives a layout, each in `build/klayout_lvs/CELL/`, two at a time. It writes the CDL from the cell's own netlist, with the kit's devices as M and C elements, since the deck matches nothing to a subcircuit call of a kit device. It leaves out devices with every terminal on one net (the capacitor array's shorted dummies), because the deck purges them from the layout alone, so these dummies are not compared. The deck exits 0 on a mismatch, so the verdict is read from its log and from its `.lvsdb` report, and the two must agree. It prints one line a cell and `KLAYOUT LVS PASS` or `KLAYOUT LVS FAIL`, and fails on a mismatch, a missing layout, netlist, log or report, a report with no verdict, or a run past 600 s. The deck compares W and L. Its tests plant a drain swapped to the other net and a gate 20 % long on `pair_n`, and both are reported as mismatches.

### Sizing

`python3 -m ennet.design.sizing` sizes the biquad from the gm/ID tables and writes the sizing file and `doc/reports/sizing.md`. It sizes the pairs for gm/ID = 24 at tt and the other devices for their gm/ID at the top of the tuning range at ss and 85 C, no narrower than their Metal3 straps need. It takes C1 and C2 from gm2/(Q·ω0), and estimates noise, THD, supply, mirror poles, margins and area at every corner. It then runs the `ac` bench on the schematic through `signoff sim` at tt, ss_hot and ff_cold, four rounds, to centre f0 at tt and to place the ends of the tuning list. The report gives the design point, the estimates against every row, the calibration runs and a table of the trade against the bias scale.

`python3 -m ennet.design.gmid` sweeps `sg13_lv_nmos` and `sg13_lv_pmos` at VDS = 0.6 V over L of 0.5, 0.8, 1, 2 and 4 um, the five MOS corners and −20, 27 and 85 C, one ngspice run each, spread over the cores. It writes `build/gmid/nmos.csv` and `build/gmid/pmos.csv` with ID, gm, gds, gm/ID, ID/W, gm/gds, fT, VDSAT, Cgg and the flicker current density at 1 kHz, and `ennet.design.gmid.lookup` and `ennet.design.gmid.at_density` interpolate them at a gm/ID or a current density.

### Headroom and sensitivity

`python3 -m ennet.design.headroom` (run by `make test` as `make headroom`) reads VDS and VDSAT of every MOS of the schematic of `khn_biquad` from the PSP model's operating point, at every corner of `signoff/khn.limits.toml`, at the lowest, nominal and highest IBIAS of the tuning list, with no input and with ±5 uA of DC current into IN at the nominal bias, which displaces node z by its full swing both ways (scaled with IBIAS at the ends of the list). It runs its own op decks, one thread and one folder each in `build/headroom/`, because device probes do not survive extraction. It prints the five least margins and a verdict: `HEADROOM PASS` when every margin is at least 50 mV, `HEADROOM OPEN` while `ennet:headroom` stands in `signoff/pending`, and `HEADROOM FAIL` otherwise or when it cannot run. `doc/reports/headroom.md` gives each device's least margin, and `doc/reports/headroom_attempts.md` records the attempts at the misses.

`python3 -m ennet.design.sensitivity` (run by `make test` after `signoff run`) reads `s_f0_ib` that the `tune` bench printed at tt, ss_hot and ff_cold, predicts the same figure from the pair's gm in the gm/ID tables, and writes `doc/reports/sensitivity.md`. `python3 -m ennet.reports` writes `doc/reports/schematic.md` from a sign-off run's `values.csv` and run logs.

## Models

`models/khn_published.sp` is the single-VDTA KHN of Current-mode KHN Filter Using Single VDTA (section The proposed current-mode KHN filter) as G-sources, with gm = IB/2VT at 27 °C, C1 = C2 = 1 nF, IB1 = 50 µA and IB2 = 150 µA. It gives f0 = 266.45 kHz and Q = 1.732, and its test allows 0.5 %. The paper prints 198.39 kHz, which the test shows beside its result and does not judge.

`models/khn_ideal.sp` has the pins of `khn_biquad` (VDD VSS IBIAS VCM IN LP BP HP) and the design point f0 = 1 MHz, Q = 0.707, C2 = 4·C1 and gm2 = 2·gm1, so every bench can run on it. A bench moves f0 or Q, or adds one or two poles in each stage, by redefining `ideal_f0`, `ideal_q`, `ideal_fpole` and `ideal_poles` after the include.

## Testbenches

Every bench is a plain ngspice deck that instantiates its cell by name, is fed from `{vdd}` and prints its figures as `name = number`. Output currents are sensed by 0 V sources, positive when they flow out of the pin.

| bench | cell | figures |
|---|---|---|
| `pair` | `pair_n`, `pair_p` | `imbalance_pct` of each pair with equal gate and drain voltages, `offset_mv` of the NMOS pair |
| `mirror` | `mirror_n`, `mirror_p`, `cascode_n` | `ratio_err_pct` of each output held at the reference drain voltage |
| `caps` | `cap_array` | `c1_pf` and `c2_pf`, each capacitor driven alone at 1 MHz with every other pin at AC ground, and `ratio_err_pct`, the magnitude of C2/(4·C1) − 1 |
| `ac` | `khn_biquad` at the sizing's nominal IBIAS and VCM | `f0_lp_mhz` (LP phase −90°), `f0_bp_mhz` (geometric mean of the −3 dB points), `q_bp`, `f0_split_pct` (relative to the mean of the two), `lp_gain_db` at 10 kHz, `peak_above_5mhz_db` |
| `noise` | `khn_biquad` | `lp_noise_na`, the LP current noise integrated by `.noise` over 1 kHz to 2 MHz, the sense source's current turned into a voltage by a unit CCVS |
| `thd` | `khn_biquad` | `lp_thd_pct` of a 5 µA peak sine at 100 kHz, from harmonics 2 to 5 over the two whole periods after 30 µs of settling, with `lp_hd2_pct`, `lp_hd3_pct` and `lp_peak_ua` |
| `tune` | `khn_biquad`, once for each IBIAS of the sizing's list and at 0.95 and 1.05 times the nominal | `f0_low_mhz` (the higher of the LP and BP f0 at the lowest bias), `f0_high_mhz` (the lower of the two at the highest), `q_min`, `q_max`, `f0_split_top_pct` and `s_f0_ib` (d ln f0_bp / d ln IBIAS at the nominal bias) |
| `supply` | `khn_biquad` | `idd_ua`, the current out of the VDD source, which feeds the IBIAS source too, and `lp_dc_ua`, the LP current with no input; source currents only, so it runs on the extracted netlist |

The `pair`, `mirror` and `caps` methods are checked on ideal stand-ins with known errors (`tests/cases/ideal_primitives.sp`), and `caps` also with C2 above four times C1 and with C1 open, which fails. The `ac` method is checked on the ideal model against a hand calculation of the same loop, at 1 MHz with Q = 0.707, at 0.5 MHz with Q = 2, and with one and with two 10 MHz poles in each stage. The hand calculation also holds design-review finding 3 within 1 %: 0.940 and 1.058 MHz with Q = 0.787 for one pole, and 0.900 and 1.104 MHz with Q = 0.921 for two.

The biquad's benches read the nominal IBIAS, VCM and the nine values `tune_1` to `tune_9` of the tuning list from `build/spice/khn_bias.spice`, which `make build` writes from the sizing, so no bench retypes them. The noise, THD, tuning and supply methods are checked in `tests/test_bench_methods.py`.

## Known misses

A test case that fails stays in as an expected failure and is listed here, so that it shows in every pytest run without failing CI. No case is listed at present.
