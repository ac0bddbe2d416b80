# Mismatch of the biquad's device groups

The f0 spread of the KHN biquad at tt comes from the mismatch of the VDTA's transistors and of the MIM capacitors (the array and the feed-forward capacitor). Each group below was simulated alone on the schematic netlist, with the kit's mismatch models on its own devices and mm_ok=0 on every other device, so that those keep their typical values. The kit's cap_cmim takes the same mm_ok switch as its MOS devices, so the array is a group as well. Every group runs the ac bench with the 40 seeds 1 to 40 that the sign-off tool draws for its samples at tt, with the same model libraries. A group's share is its variance over the sum of the groups' variances.

This report was written by `python3 -m ennet.design.mismatch --build build --jobs 2` at commit a5320fc.

| group | f0_lp sigma/mean | f0_lp share | f0_bp sigma/mean | f0_bp share |
|---|---|---|---|---|
| bias | 0.467 % | 22.3 % | 0.475 % | 22.0 % |
| pair1 | 0.009 % | 0.0 % | 0.009 % | 0.0 % |
| load1 | 0.497 % | 25.3 % | 0.519 % | 26.3 % |
| flip1 | 0.423 % | 18.2 % | 0.447 % | 19.5 % |
| pair2 | 0.006 % | 0.0 % | 0.006 % | 0.0 % |
| load2 | 0.487 % | 24.3 % | 0.484 % | 22.9 % |
| flip2 | 0.311 % | 9.9 % | 0.308 % | 9.3 % |
| caps | 0.006 % | 0.0 % | 0.006 % | 0.0 % |
| sum of the groups | 0.989 % | 100 % | 1.013 % | 100 % |
| all groups together | 0.940 % |  | 0.963 % |  |

The sum of the groups is the root of the summed variances over the mean of the run with all groups together. A group's samples are not the draws that the same seeds give with all groups together (the groups' deviations do not add up sample by sample), so only the spreads compare. With 40 samples a sigma is known to about 11 %, so a share is known to about twice that.

| group | W (um) | L (um) | fingers | working fingers or units | gate or plate area (um2) |
|---|---|---|---|---|---|
| bias | 2.75 | 8 | 4 : 4 : 8 | 16 | 352.0 |
| pair1 | 9.55 | 0.6 | 2 a side | 4 | 22.9 |
| load1 | 4.35 | 0.6 | 2 : 2 : 2 : 2 and 2 : 2 : 2 | 14 | 36.5 |
| flip1 | 2.15 | 2 (cascode 0.6) | 2 : 2 and 2 : 2 : 2 | 20 | 55.9 |
| pair2 | 9.55 | 0.6 | 4 a side | 8 | 45.8 |
| load2 | 4.35 | 0.6 | 4 : 4 : 4 and 4 : 4 : 4 | 24 | 62.6 |
| flip2 | 2.15 | 2 (cascode 0.6) | 4 : 4 and 4 : 4 | 32 | 89.4 |
| caps | 24.2 | 24.2 | C1 : C2 units 10 : 40 | 50 | 29282.0 |

A mirror's fingers are given as reference : outputs, one such list for each of its cells.

## Dominant group

Group load1 has the largest share of both f0 spreads, 25 % of the f0_lp variance and 26 % of the f0_bp variance. The 40 samples do not tell its f0_lp variance apart from that of bias, flip1 and load2 (two-sided F test at 95 %), so read the leader as one of these. With load2, the same devices of the other stage, it holds 50 % of the f0_lp variance. A device's mismatch falls with the root of its area, so halving this group's sigma takes four times its area, 110 um2 more than its 37 um2 (the array holds 29282 um2 of plate). By the table, that takes the sum of the groups' f0_lp sigma/mean from 0.989 % to 0.890 %, or to 0.784 % with load2 halved as well. The gate node of each PMOS load (A1 and B1) carries all of its fingers. At the same W/L and current the diode's gm stays while that node's capacitance grows with the area, so the mirror's pole falls by the same factor and adds phase lag to the gm1 stage, which tends to raise Q. The flicker noise that the mirror copies to its outputs falls with the area.
