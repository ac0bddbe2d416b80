# Saturation margins: attempts

The headroom report (`doc/reports/headroom.md`) finds margins below 50 mV at both ends of the tuning list. At the top, at ss_hot with 30.3 uA of IBIAS and 26.4 uA into IN, the gm2 stage's PMOS copy into its flip (`Xvdta/Xload2a`) has 220 mV of VSD against a VDSAT of 256 mV. The flip's stacked diodes then carry 43 uA and take two gate voltages off VDD. At the bottom, at ff_hot with 0.63 uA of IBIAS, every NMOS diode (the IBIAS diode `Xvdta/Xbias` and the flips' diodes) sits at a VGS of 86 to 124 mV, and the model's VDSAT stays near 4kT/q, 130 mV, in weak inversion. A diode's VDS is its VGS, so only a higher current density can raise it there, and a higher density costs headroom at the top of the list, which spans 48 to 1. At the nominal bias the least margin is 47 mV, on a diode of the gm2 flips at ff_hot with −5 uA into IN.

The sizing script sets each group's width from its gm/ID at the top of the list at ss and 85 C. Three sets of those targets were run through `python3 -m ennet.design.sizing` and `python3 -m ennet.design.headroom` on 2026-12-24, with the noise and `ac` benches at ff_hot through `signoff sim --schematic`.

| attempt | gm/ID at the top (load, flip, cascode, tail) | least margin at the top | least margin at the bottom | LP noise at ff_hot | f0 split at ff_hot |
|---|---|---|---|---|---|
| 0, committed | 8, 8, 10, 8.5 | −37 mV, Xload2a, ss_hot | −33 mV, Xbias diode, ff_hot | 9.23 nA | 4.7 % |
| 1 | 9, 9.5, 11, 8.5 | 35 mV, Xpair2, fs_hot | −44 mV, Xflip2a diode, ff_hot | 9.26 nA | 5.4 % |
| 2 | 9.5, 8, 10, 8.5 | −6 mV, Xload2a, ss_hot | −32 mV, Xbias diode, ff_hot | 9.21 nA | 5.3 % |

Wider loads and flips lift the top end, but the wider flips push their diodes deeper into weak inversion at the bottom, and no set lifts the bottom. Attempt 0 is kept, since it has the smallest f0 split and the rows it serves are met on the schematic at every corner. The miss is not a row of the specification: the pending row `ennet:headroom` keeps it open with its worst margin. The plan names a cascode bias that tracks VDSAT rather than VGS as the first candidate for the sinks; it would not reach the diodes, whose VDS is their own VGS.

## Attempts for a span of about 20 to 1

The tuning span issue asked for tails that copy IBIAS at 1.00, pairs at gm/ID ≥ 20 at the ss_hot top, and diodes that hold VDSAT + 50 mV at the ff_hot bottom. Each attempt below is a sizing file, built into a folder of its own and read by `python3 -m ennet.design.headroom` at the lowest, nominal and highest IBIAS of its own tuning list. The files of attempts 1, 2 and 3b are kept beside this report, and the title of each names the values it changes. Attempt 3 is the committed sizing. You can run each attempt again from the top of the checkout with its command.

| attempt | command |
|---|---|
| 1 | `taskset -c 0 python3 -m ennet.build --build /tmp/attempt1 --sizing doc/reports/headroom_attempts/attempt1.toml --no-layout khn_biquad && taskset -c 0 python3 -m ennet.design.headroom --build /tmp/attempt1 --sizing doc/reports/headroom_attempts/attempt1.toml --jobs 1 --report /tmp/attempt1.md` |
| 2 | `taskset -c 0 python3 -m ennet.build --build /tmp/attempt2 --sizing doc/reports/headroom_attempts/attempt2.toml --no-layout khn_biquad && taskset -c 0 python3 -m ennet.design.headroom --build /tmp/attempt2 --sizing doc/reports/headroom_attempts/attempt2.toml --jobs 1 --report /tmp/attempt2.md` |
| 3, committed | `taskset -c 0 python3 -m ennet.build --build /tmp/attempt3 --no-layout khn_biquad && taskset -c 0 python3 -m ennet.design.headroom --build /tmp/attempt3 --jobs 1 --report /tmp/attempt3.md` |
| 3b | `taskset -c 0 python3 -m ennet.build --build /tmp/attempt3b --sizing doc/reports/headroom_attempts/attempt3b.toml --no-layout khn_biquad && taskset -c 0 python3 -m ennet.design.headroom --build /tmp/attempt3b --sizing doc/reports/headroom_attempts/attempt3b.toml --jobs 1 --report /tmp/attempt3b.md` |

The margins of attempts 1 to 3b come from these commands on 2026-12-24, on commit d889ac8 with the three attempt files and the `--sizing` option of `ennet.build`, which were not yet committed. The run of attempt 1 took 48 s. Attempt 0 and the split column were not run again and keep the figures of the earlier runs on the working tree over 599aeac, where the split at tt came from `signoff sim signoff/khn.toml ac --schematic --corner tt`. VCM is 0.70 V in every attempt, as it was at ea466d7.

| attempt | what changed | least margin, lowest | nominal | highest | split at tt |
|---|---|---|---|---|---|
| 0 | the sizing of ea466d7 (list 0.626 to 30.3 uA, S 0.69 at tt) | −33 mV, Xbias diode, ff_hot | 47 mV | −37 mV, Xload2a, ss_hot | 2.48 % extracted |
| 1 | the same devices on a list cut to 0.9 to 18 uA (span 20), which no longer reaches the f0 targets | −20 mV, Xbias diode, ff_hot | 47 mV, Xflip2a diode, ff_hot | 58 mV, Xpair2, fs_hot | – |
| 2 | pairs at gm/ID 20 at the ss_hot top (W 9.7 um, L 0.6), tails 8 um long, loads 3.35/0.8 | −21 mV, Xflip2a diode, ff_hot | 47 mV, Xflip2a diode, ff_hot | −5 mV, Xpair2, fs_hot | 4.50 % |
| 3, committed | attempt 2 with loads 4.4/0.6 and cascodes 0.6 um long | −21 mV, Xflip2a diode, ff_hot | 48 mV, Xflip2a diode, ff_hot | 52 mV, Xpair2, fs_hot | 3.85 % (sizing report) |
| 3b | attempt 3 with the flips 2.3 um long | −18 mV, Xflip2a diode, ff_hot | 51 mV, Xflip2a diode, ff_hot | 44 mV, Xflip2a cascode, ss_hot | – |

The nominal margins of attempts 1 to 3b are all at −5 uA into IN. The earlier figure for attempt 2 at the highest IBIAS, −8 mV, came from a run whose scripts were not kept.

Attempt 1 shows what the span buys by itself: the top end gains 95 mV once the list stops at 18 uA, and the bottom only 13 mV, as the review's finding E4 estimates (about 40 mV of VGS per e-fold of current at ff_hot). Attempt 2 makes the list short by raising S: the tails 8 um long copy IBIAS with a slope of 0.94 to 0.975 over the list (a scratch DC sweep of the bias mirror alone, not kept), and the measured S rose from 0.69 to 0.83 at tt, ss_hot and ff_cold, so the list spans 27.7 to 1 and still reaches both f0 targets. The long tails lifted the IBIAS diode at the bottom from −39 to +10 mV. The top then failed on the gm2 pair (−5 mV) and its loads (19 mV at ss_hot). The pair's drains are the loads' diode nodes, and attempt 3 widened and shortened those loads. Attempt 3b lengthens the flips: the bottom gains 3 mV and the top loses 8.

### Why the bottom stays out of reach by sizing

At the ff_hot bottom each flip diode carries about 0.35 uA. A diode's VDS is its VGS, so its margin is VGS − VDSAT, and in weak inversion the model's VDSAT stays near 4kT/q (132 mV at 85 C) while VGS falls with the current (111 mV there). The nmos gm/ID table at ff, 85 C and L = 2 um reaches VGS − VDSAT = 50 mV only at gm/ID ≤ 12.7, about 0.96 uA per um of width, five to six times the flips' density. The flips are already at the narrowest width their three straps allow (2.15 um), so the density can rise only through the length, and the flip poles fall as 1/L² (attempt 3b: 15 % more length cost 8 mV at the top, and a five-fold length would take the mirror poles from about 40·f0 to under 2·f0).

The review's candidate, a low-voltage cascode bias that holds each mirror's VDS at VDSAT + 60 mV, does not reach these devices. It turns the reference into a device whose gate sits on the cascode's drain, so the gate node must hold the reference's VDS plus the cascode's own VDSAT and margin: about 0.36 V at the ff_hot bottom, while the weak-inversion VGS there is 0.11 V. Holding 0.36 V would need strong inversion at the bottom, and a 28 to 1 list then takes the top into VGS near 0.68 V with a VDSAT of 0.34 V at ss_cold, where the stacked cascode outputs leave the pairs' drains no room. Any NMOS gate node from which a device hangs to VSS must sit at least about 180 mV high for that device to keep 50 mV, and at the ff_hot bottom no weak-inversion diode gets there.

The row `ennet:headroom` stays in the pending list with its best figure, −21 mV at the bottom (Xvdta/Xflip2a diode, ff_hot) and 48 mV at the nominal bias, from `make headroom` on the committed sizing. The specification has no row for these margins; the binding rows are met at every corner after extraction (the extracted report).
