# Extracted VDTA

This report is written by `python3 -m ennet.design.vdta_read` (make vdta-read on main at ea466d7, 2026-12-24, after signoff run signoff/khn.toml --only drc,lvs,pex on the same build). It extracts the drawn VDTA with R-C parasitics (`signoff extract signoff/khn.toml vdta`), puts it in place of the schematic VDTA inside the biquad, and runs the `ac` bench at tt with the project's ngspice runner. The capacitor array stays the schematic's, so the change is the VDTA's layout alone.

## Response at tt

| figure | schematic, signoff sim | schematic, own runner | extracted VDTA | change |
|---|---|---|---|---|
| `f0_lp_mhz` | 0.97882 | 0.97882 | 0.9748 | -0.0040 (-0.41 %) |
| `f0_bp_mhz` | 1.0221 | 1.0221 | 1.0191 | -0.0030 (-0.29 %) |
| `q_bp` | 0.71622 | 0.71622 | 0.71727 | +0.0010 (+0.15 %) |
| `f0_split_pct` | 4.3239 | 4.3239 | 4.4437 | +0.1198 points |

The split grew by 0.12 points and Q moved by +0.15 %, inside the 0.5 points and 2 % that the layout may cost.

The own runner agrees with `signoff sim signoff/khn.toml ac --schematic --corner tt --samples 0` within 0.002 % on f0 and Q, against the 0.1 % asked of it.

## Area and wiring

The VDTA is 3518 um² (0.0035 mm²), and signoff's R-C extraction gives 297.9 fF of wiring capacitance in all (`vdta.area_um2` and `vdta.wiring_fF` of `signoff run signoff/khn.toml`).

## Diode nodes

The mirror poles are set at the gates and drains of the diodes. Each node's extracted capacitance is the sum of every extracted capacitor from one of its pieces to another net, coupling included. The hand estimate has three parts, each from the capacitance per um and per um² of the kit's Magic extraction rules. The wires are the node's Metal3 straps and its Metal4 and Metal5 block wiring (via pads included), with their area and fringe capacitance to the substrate or the well, and the sidewall capacitance at the actual gap to each wire of another net beside them within 1.5 um. The gates are the Metal2 gate strip and the poly outside the channel of every finger on the node, to the substrate or the well. The contact stripes over the diffusion and the coupling of the gate strips and poly are left out.

| node | extracted (fF) | wires (um) | wires down (fF) | wires beside (fF) | gates (fF) | estimate (fF) | extracted / estimate |
|---|---|---|---|---|---|---|---|
| A1 | 16.8 | 38 | 2.5 | 4.8 | 1.5 | 8.8 | 1.92 |
| B1 | 12.5 | 37 | 2.4 | 4.4 | 1.1 | 7.8 | 1.60 |
| FA1 | 13.7 | 54 | 3.4 | 7.8 | 1.0 | 12.1 | 1.13 |
| FB1 | 15.7 | 55 | 3.5 | 7.9 | 1.6 | 12.9 | 1.22 |
| A2 | 24.0 | 49 | 3.1 | 7.4 | 2.3 | 12.8 | 1.87 |
| B2 | 21.7 | 50 | 3.2 | 7.1 | 2.3 | 12.6 | 1.72 |
| FA2 | 21.6 | 75 | 4.7 | 9.5 | 2.0 | 16.3 | 1.33 |
| FB2 | 21.7 | 75 | 4.7 | 9.5 | 2.0 | 16.2 | 1.33 |
