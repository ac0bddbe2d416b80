# Ennet

Ennet generates analog blocks for the IHP SG13G2 1.2 V CMOS process. Each primitive is one Jinja2 SPICE template and one Python function that writes Magic Tcl, so the netlist and the layout of a cell come from one description and LVS confirms that they agree. The first release is a current-mode KHN biquad built from one VDTA and two grounded MIM capacitors. The second adds a process and temperature sensor.

## Commands

You run two commands on a fresh machine:

```
make         # installs the Python dependencies and builds every netlist and layout into build/
make test    # builds, runs pytest and `signoff run` on every configuration, then prints signoff/pending
```

`.ci/run` installs what CI needs and calls `make test`. Everything generated goes to `build/`, which is never committed.

## Tools

| tool | used for |
|---|---|
| `signoff` | the project's sign-off: kit DRC, Magic and netgen LVS, R-C extraction, every bench at every corner, mismatch and faults |
| ngspice | the benches and the model tests |
| Magic | drawing every layout from the Tcl that Ennet writes, with the kit's device generators |
| netgen | LVS, inside `signoff` |
| KLayout | the kit's DRC deck inside `signoff`, and the project's own layout checks |
| OpenVAF | the Verilog-A model of the biquad |

The process kit is read from `$PDK_ROOT/ihp-sg13g2`. Every script sets `PDK=ihp-sg13g2` itself, because a shell on the development machines can carry another kit's name. The Python dependencies are numpy, scipy and jinja2, with pytest for the tests, all taken from PyPI as named.

## Sign-off

`signoff run signoff/NAME.toml` judges one design and prints its verdict on the last line. Only `SIGNOFF PASS` is signed off. `SIGNOFF OPEN` means that everything that failed stands in `signoff/pending`, which lists every row, cell and fault that is not built or not met yet. `SIGNOFF FAIL` fails `make test` and CI.

### Run times

`signoff` records the seconds of each check in `build/signoff/NAME/report.json`. The table gives the run of `.ci/run` on a clean clone of main with the pair and mirror cells, on an 8-core development machine. CI on two cores takes longer.

| configuration | drc | lvs | pex | spec | whole `.ci/run` |
|---|---|---|---|---|---|
| `signoff/primitives.toml` | 6.1 s | 0.5 s | 1.0 s | 3.7 s | 19 s |

## Primitives

| primitive | function | ports | layout |
|---|---|---|---|
| common-centroid pair | `ennet.pair.diffpair` | D1 D2 G1 G2 S B | one row of fingers in ABBA order, one finger a letter, sharing diffusion, with one dummy at each end |
| ratioed mirror | `ennet.mirror.mirror` | IN OUT1..OUTn S B | pairs of fingers sharing a drain, placed in a palindromic order about the centre, with one dummy at each end |

Both are drawn with `sg13g2::sg13_lv_nmos_draw` or `sg13g2::sg13_lv_pmos_draw` as one multi-finger row inside the generator's own bulk ring. The drains and the source are joined by Metal3 straps across the row, the gates by Metal2 strips above (and, for G2 of the pair, below) the row. Each dummy has its gate on the bulk ring and both of its contacts on one net, so it carries no current. Ports are labelled on metal in the top cell. Each finger is a separate instance in the netlist, since only `m` multiplies in LVS.

The pair takes an even number of fingers a side, and each mirror count is an even number of fingers, because two fingers share each drain. The gate length must be at least 0.6 um, where the gate vias clear the diffusion stripes, and the width must hold one Metal3 strap a net. A parameter out of range raises `ennet.kit.ParameterError` naming the parameter and its limit.

The sign-off cells in `ennet/cells.py` are drawn at representative sizes until the gm/ID study sets the VDTA's own. `signoff/primitives.toml` signs them off with the benches `pair` and `mirror`.

## Models

`models/khn_published.sp` is the single-VDTA KHN of Current-mode KHN Filter Using Single VDTA (section The proposed current-mode KHN filter) as G-sources, with gm = IB/2VT at 27 °C, C1 = C2 = 1 nF, IB1 = 50 µA and IB2 = 150 µA. It gives f0 = 266.45 kHz and Q = 1.732, and its test allows 0.5 %. The paper prints 198.39 kHz, which the test shows beside its result and does not judge.

`models/khn_ideal.sp` has the pins of `khn_biquad` (VDD VSS IBIAS VCM IN LP BP HP) and the design point f0 = 1 MHz, Q = 0.707, C2 = 4·C1 and gm2 = 2·gm1, so every bench can run on it. A bench moves f0 or Q, or adds one or two poles in each stage, by redefining `ideal_f0`, `ideal_q`, `ideal_fpole` and `ideal_poles` after the include.

## Testbenches

Every bench is a plain ngspice deck that instantiates its cell by name, is fed from `{vdd}` and prints its figures as `name = number`. Output currents are sensed by 0 V sources, positive when they flow out of the pin.

| bench | cell | figures |
|---|---|---|
| `pair` | `pair_n`, `pair_p` | `imbalance_pct` of each pair with equal gate and drain voltages, `offset_mv` of the NMOS pair |
| `mirror` | `mirror_n`, `mirror_p` | `ratio_err_pct` of each output held at the reference drain voltage |
| `ac` | `khn_biquad` | `f0_lp_mhz` (LP phase −90°), `f0_bp_mhz` (geometric mean of the −3 dB points), `q_bp`, `f0_split_pct` (relative to the mean of the two), `lp_gain_db` at 10 kHz, `peak_above_5mhz_db` |

The `pair` and `mirror` methods are checked on ideal stand-ins with known errors (`tests/cases/ideal_primitives.sp`). The `ac` method is checked on the ideal model against a hand calculation of the same loop, at 1 MHz with Q = 0.707, at 0.5 MHz with Q = 2, and with one and with two 10 MHz poles in each stage. The hand calculation also holds design-review finding 3 within 1 %: 0.940 and 1.058 MHz with Q = 0.787 for one pole, and 0.900 and 1.104 MHz with Q = 0.921 for two.

The `tune` bench is not built yet. It will report `f0_high_mhz` as the lower of the LP and BP pole frequencies at the highest bias and `f0_low_mhz` as the higher of the two at the lowest bias, so that the tuning row holds for both outputs.

## Known misses

A test case that fails stays in as an expected failure and is listed here, so that it shows in every pytest run without failing CI. No case is listed at present.
