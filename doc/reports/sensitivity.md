# f0 sensitivity to IBIAS

This report is written by `python3 -m ennet.design.sensitivity` from signoff run signoff/khn.toml on the tree of 069b830 on six cores, with signoff sim signoff/khn.toml tune --schematic --corner tt and the op and gm/ID runs in build/sensitivity/ on the same tree. The measured S = d ln f0 / d ln IBIAS is the `tune` bench's `s_f0_ib`, the BP centre frequency at 0.95 and 1.05 times the nominal IBIAS on the extracted biquad. The predicted S is the pair's d ln gm / d ln ID over the same steps, from the gm/ID tables at VDS = 0.6 V, since f0 goes as sqrt(gm1·gm2) and gm2 = 2·gm1 at one density. The tuning row binds at ss_hot (highest f0) and at ff_cold (lowest f0).

| corner | measured | predicted | measured − predicted |
|---|---|---|---|
| tt | 0.831 | 0.915 | -0.084 |
| ss_hot | 0.826 | 0.910 | -0.083 |
| ff_cold | 0.830 | 0.915 | -0.085 |

The measured sensitivity lies below the prediction at the corners shown.

## Where the gap at tt comes from

The schematic was run at tt and 27 C with IBIAS at 0.95 and 1.05 times the nominal, and each tail's current and each pair side's gm were read from the operating point (`op` decks in `build/sensitivity/`). f0 goes as sqrt(gm1·gm2), so the sensitivity that the transconductances carry is the mean of the two gm sensitivities, each the product of its tail's sensitivity to IBIAS and its gm's sensitivity to its tail.

| quantity | gm1 stage | gm2 stage |
|---|---|---|
| d ln tail / d ln IBIAS | 0.9634 | 0.9636 |
| d ln gm / d ln tail | 0.8932 | 0.9126 |
| d ln gm / d ln IBIAS | 0.8604 | 0.8793 |

The gm1 pair sits at VDS = 0.347 V and VSB = 0.454 V with 5.94 uA in its tail. One more sweep of the pair's device at that VDS and VSB (tt, 27 C) predicts d ln gm / d ln ID = 0.9046, against 0.9150 from the table at VDS = 0.6 V and VSB = 0.

| step | S | share of the gap |
|---|---|---|
| prediction at VDS = 0.6 V, VSB = 0 | 0.9150 |  |
| prediction at the pair's own VDS and VSB | 0.9046 | 12 % |
| the pairs' gm against their tails, as read from the circuit | 0.9029 | 2 % |
| times the tails' sensitivity to IBIAS (the transconductances' S) | 0.8699 | 39 % |
| measured on the schematic (excess phase and the rest) | 0.8341 | 42 % |
| measured on the extracted biquad (the layout) | 0.8307 | 4 % |

The tails follow IBIAS at 0.963 on average, so the bias mirror itself gives up 0.037 of S. The step from the pairs' own gm to the measured schematic figure is what the transconductances do not explain, and is charged to the excess phase of the mirror poles, which moves with the bias. The step from the schematic to the extracted biquad is charged to the layout.
