# Extracted VDTA

This report is written by `python3 -m ennet.design.vdta_read` (python3 -m ennet.design.vdta_read on main at bdd6e24, 2026-12-24, after signoff run signoff/khn.toml on the same build). It extracts the drawn VDTA with R-C parasitics (`signoff extract signoff/khn.toml vdta`), puts it in place of the schematic VDTA inside the biquad, and runs the `ac` bench at tt with the project's ngspice runner. The capacitor array stays the schematic's, so the change is the VDTA's layout alone.

## Response at tt

| figure | schematic, signoff sim | schematic, own runner | extracted VDTA | change |
|---|---|---|---|---|
| `f0_lp_mhz` | 0.98008 | 0.98008 | 0.97685 | -0.0032 (-0.33 %) |
| `f0_bp_mhz` | 1.0186 | 1.0186 | 1.0157 | -0.0029 (-0.28 %) |
| `q_bp` | 0.71433 | 0.71433 | 0.71469 | +0.0004 (+0.05 %) |
| `f0_split_pct` | 3.8552 | 3.8552 | 3.9039 | +0.0487 points |

The split grew by 0.05 points and Q moved by +0.05 %, inside the 0.5 points and 2 % that the layout may cost.

The own runner agrees with `signoff sim signoff/khn.toml ac --schematic --corner tt --samples 0` within 0.001 % on f0 and Q, against the 0.1 % asked of it.

## Area and wiring

The VDTA is 11815 um² (0.0118 mm²), and signoff's R-C extraction gives 409.8 fF of wiring capacitance in all (`vdta.area_um2` and `vdta.wiring_fF` of `signoff run signoff/khn.toml`).

## Diode nodes

The mirror poles are set at the gates and drains of the diodes. Each node's extracted capacitance is the sum of every extracted capacitor from one of its pieces to another net, coupling included. The hand estimate has three parts, each from the capacitance per um and per um² of the kit's Magic extraction rules. The wires are the node's Metal3 straps and its Metal4 and Metal5 block wiring (via pads included), with their area and fringe capacitance to the substrate or the well, and the sidewall capacitance at the actual gap to each wire of another net beside them within 1.5 um. The gates are the Metal2 gate strip and the poly outside the channel of every finger on the node, to the substrate or the well. The contact stripes over the diffusion and the coupling of the gate strips and poly are left out.

| node | extracted (fF) | wires (um) | wires down (fF) | wires beside (fF) | gates (fF) | estimate (fF) | extracted / estimate |
|---|---|---|---|---|---|---|---|
| A1 | 20.1 | 38 | 2.4 | 4.5 | 1.2 | 8.1 | 2.49 |
| B1 | 14.3 | 37 | 2.3 | 4.8 | 0.9 | 8.0 | 1.78 |
| FA1 | 13.1 | 61 | 3.8 | 7.6 | 0.6 | 12.1 | 1.08 |
| FB1 | 14.2 | 62 | 3.9 | 7.6 | 1.0 | 12.4 | 1.15 |
| A2 | 28.4 | 51 | 3.2 | 6.4 | 1.8 | 11.4 | 2.49 |
| B2 | 24.5 | 52 | 3.3 | 6.3 | 1.8 | 11.4 | 2.15 |
| FA2 | 19.5 | 78 | 4.9 | 8.4 | 1.3 | 14.7 | 1.33 |
| FB2 | 19.4 | 78 | 4.9 | 8.4 | 1.3 | 14.6 | 1.33 |
