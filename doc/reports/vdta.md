# Extracted VDTA

This report is written by `python3 -m ennet.design.vdta_read` (python3 -m ennet.design.vdta_read on the tree of 069b830, 2026-12-25, after signoff run signoff/khn.toml on the same build). It extracts the drawn VDTA with R-C parasitics (`signoff extract signoff/khn.toml vdta`), puts it in place of the schematic VDTA inside the biquad, and runs the `ac` bench at tt with the project's ngspice runner. The capacitor array stays the schematic's, so the change is the VDTA's layout alone.

## Response at tt

| figure | schematic, signoff sim | schematic, own runner | extracted VDTA | change |
|---|---|---|---|---|
| `f0_lp_mhz` | 0.99767 | 0.99767 | 0.99399 | -0.0037 (-0.37 %) |
| `f0_bp_mhz` | 1.014 | 1.014 | 1.0123 | -0.0016 (-0.16 %) |
| `q_bp` | 0.71816 | 0.71816 | 0.71909 | +0.0009 (+0.13 %) |
| `f0_split_pct` | 1.6199 | 1.6199 | 1.8274 | +0.2076 points |

The split grew by 0.21 points and Q moved by +0.13 %, inside the 0.5 points and 2 % that the layout may cost.

The own runner agrees with `signoff sim signoff/khn.toml ac --schematic --corner tt --samples 0` within 0.004 % on f0 and Q, against the 0.1 % asked of it.

## Area and wiring

The VDTA is 5737 um² (0.0057 mm²), and signoff's R-C extraction gives 460.5 fF of wiring capacitance in all (`vdta.area_um2` and `vdta.wiring_fF` of `signoff run signoff/khn.toml`).

## Diode nodes

The mirror poles are set at the gates and drains of the diodes. Each node's extracted capacitance is the sum of every extracted capacitor from one of its pieces to another net, coupling included. The hand estimate has three parts, each from the capacitance per um and per um² of the kit's Magic extraction rules. The wires are the node's Metal3 straps and its Metal4 and Metal5 block wiring (via pads included), with their area and fringe capacitance to the substrate or the well, and the sidewall capacitance at the actual gap to each wire of another net beside them within 1.5 um. The gates are the Metal2 gate strip and the poly outside the channel of every finger on the node, to the substrate or the well. The contact stripes over the diffusion and the coupling of the gate strips and poly are left out.

| node | extracted (fF) | wires (um) | wires down (fF) | wires beside (fF) | gates (fF) | estimate (fF) | extracted / estimate |
|---|---|---|---|---|---|---|---|
| A1 | 25.9 | 45 | 2.8 | 12.1 | 1.2 | 16.2 | 1.60 |
| B1 | 15.7 | 34 | 2.1 | 7.9 | 0.9 | 10.9 | 1.43 |
| FA1 | 25.4 | 73 | 4.5 | 22.7 | 0.6 | 27.9 | 0.91 |
| FB1 | 24.8 | 77 | 4.8 | 22.0 | 1.0 | 27.8 | 0.89 |
| A2 | 32.1 | 50 | 3.2 | 12.8 | 1.8 | 17.8 | 1.81 |
| B2 | 27.2 | 49 | 3.1 | 10.3 | 1.8 | 15.2 | 1.79 |
| FA2 | 29.0 | 86 | 5.4 | 22.4 | 1.3 | 29.1 | 0.99 |
| FB2 | 24.7 | 96 | 6.0 | 14.3 | 1.3 | 21.7 | 1.14 |
