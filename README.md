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

## Primitives

| primitive | function | ports | layout |
|---|---|---|---|
| common-centroid pair | `ennet.pair.diffpair` | D1 D2 G1 G2 S B | one row of fingers in ABBA order, one finger a letter, sharing source diffusion, with one dummy at each end |
| ratioed mirror | `ennet.mirror.mirror` | IN OUT1..OUTn S B | pairs of fingers sharing a drain, placed in a palindromic order about the centre, with one dummy at each end |

Both are drawn with `sg13g2::sg13_lv_nmos_draw` or `sg13g2::sg13_lv_pmos_draw` as one multi-finger row inside the generator's own bulk ring. The drains and the source are joined by Metal3 straps across the row, the gates by Metal2 strips above (and, for G2 of the pair, below) the row. Ports are labelled on metal in the top cell. Each finger is a separate instance in the netlist, since only `m` multiplies in LVS.

The pair takes an even number of fingers a side, and each mirror count is an even number of fingers, because two fingers share each drain. The gate length must be at least 0.6 um, where the gate vias clear the diffusion stripes, and the width must hold one Metal3 strap a net. A parameter out of range raises `ennet.kit.ParameterError` naming the parameter and its limit.

The sign-off cells in `ennet/cells.py` are drawn at representative sizes until the gm/ID study sets the VDTA's own. `signoff/primitives.toml` signs them off with the benches `pair` and `mirror`.
