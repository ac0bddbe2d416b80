# Saturation margins: attempts

The headroom report (`doc/reports/headroom.md`) finds margins below 50 mV at both ends of the tuning list. At the top, at ss_hot with 30.3 uA of IBIAS and 26.4 uA into IN, the gm2 stage's PMOS copy into its flip (`Xvdta/Xload2a`) has 220 mV of VSD against a VDSAT of 256 mV. The flip's stacked diodes then carry 43 uA and take two gate voltages off VDD. At the bottom, at ff_hot with 0.63 uA of IBIAS, every NMOS diode (the IBIAS diode `Xvdta/Xbias` and the flips' diodes) sits at a VGS of 86 to 124 mV, and the model's VDSAT stays near 4kT/q, 130 mV, in weak inversion. A diode's VDS is its VGS, so only a higher current density can raise it there, and a higher density costs headroom at the top of the list, which spans 48 to 1. At the nominal bias the least margin is 47 mV, on a diode of the gm2 flips at ff_hot with −5 uA into IN.

The sizing script sets each group's width from its gm/ID at the top of the list at ss and 85 C. Three sets of those targets were run through `python3 -m ennet.design.sizing` and `python3 -m ennet.design.headroom` on 2026-12-24, with the noise and `ac` benches at ff_hot through `signoff sim --schematic`.

| attempt | gm/ID at the top (load, flip, cascode, tail) | least margin at the top | least margin at the bottom | LP noise at ff_hot | f0 split at ff_hot |
|---|---|---|---|---|---|
| 0, committed | 8, 8, 10, 8.5 | −37 mV, Xload2a, ss_hot | −33 mV, Xbias diode, ff_hot | 9.23 nA | 4.7 % |
| 1 | 9, 9.5, 11, 8.5 | 35 mV, Xpair2, fs_hot | −44 mV, Xflip2a diode, ff_hot | 9.26 nA | 5.4 % |
| 2 | 9.5, 8, 10, 8.5 | −6 mV, Xload2a, ss_hot | −32 mV, Xbias diode, ff_hot | 9.21 nA | 5.3 % |

Wider loads and flips lift the top end, but the wider flips push their diodes deeper into weak inversion at the bottom, and no set lifts the bottom. Attempt 0 is kept, since it has the smallest f0 split and the rows it serves are met on the schematic at every corner. The miss is not a row of the specification: the pending row `ennet:headroom` keeps it open with its worst margin. The plan names a cascode bias that tracks VDSAT rather than VGS as the first candidate for the sinks; it would not reach the diodes, whose VDS is their own VGS.
