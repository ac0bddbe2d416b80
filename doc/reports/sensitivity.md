# f0 sensitivity to IBIAS

This report is written by `python3 -m ennet.design.sensitivity` from signoff run signoff/khn.toml in .ci/run on a clean clone of main at 4d6ac20, on two cores, 2026-12-24. The measured S = d ln f0 / d ln IBIAS is the `tune` bench's `s_f0_ib`, the BP centre frequency at 0.95 and 1.05 times the nominal IBIAS on the schematic. The predicted S is the pair's d ln gm / d ln ID over the same steps, from the gm/ID tables at VDS = 0.6 V, since f0 goes as sqrt(gm1·gm2) and gm2 = 2·gm1 at one density. The tuning row binds at ss_hot (highest f0) and at ff_cold (lowest f0).

| corner | measured | predicted | measured − predicted |
|---|---|---|---|
| tt | 0.696 | 0.791 | -0.094 |
| ss_hot | 0.692 | 0.783 | -0.091 |
| ff_cold | 0.693 | 0.793 | -0.099 |

The measured sensitivity lies below the prediction at the corners shown. The prediction holds the tail currents in proportion to IBIAS and reads the pair at VDS = 0.6 V, while in the circuit the tails sit at a VDS other than the IBIAS diode's and the pair at about half the table's VDS, and the mirrors' excess phase moves with bias. Which of these carries the gap was not separated.
