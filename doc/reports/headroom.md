# Saturation margins

This report is written by `python3 -m ennet.design.headroom` (python3 -m ennet.design.headroom on main at bdd6e24 with the committed sizing, 2026-12-24). It reads VDS and VDSAT of every MOS of the schematic of `khn_biquad` from the model's operating point at every corner of the specification, at the lowest, nominal and highest IBIAS of the tuning list, with no input and with ±5 uA of DC current into IN at the nominal bias, which displaces node z by its full swing both ways. At the ends of the list the input scales with IBIAS. Dummies, whose gates sit on their bulk, are left out. Every margin VDS − VDSAT must be at least 50 mV.

42 of 118 devices fall below 50 mV somewhere.

| bias | least margin (mV) | device | corner | into IN (uA) |
|---|---|---|---|---|
| lowest | -21 | Xvdta/Xflip2a/XM1 | ff_hot | -0.7017 |
| nominal | 48 | Xvdta/Xflip2a/XM1 | ff_hot | -5 |
| highest | 52 | Xvdta/Xpair2/XM1 | fs_hot | +19.4322 |

28 of them are diode-connected, so their VDS is their VGS. At their worst point (Xvdta/Xflip2a/XM1, ff_hot, lowest bias) VGS is 111 mV while the model's VDSAT is 132 mV, which in weak inversion stays near 4kT/q whatever the current. Only a higher current density raises VGS there.

14 of them are not diode-connected, so the node each one drives sets its VDS. The least is Xvdta/Xflip2a/XM3 at ff_hot, lowest bias, with -0.7017 uA into IN: VDS 130 mV against VDSAT 132 mV.

| device | least margin (mV) | VDS (mV) | VDSAT (mV) | corner | bias | into IN (uA) |
|---|---|---|---|---|---|---|
| Xvdta/Xflip2a/XM1 | -21 | 111 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2a/XM2 | -21 | 111 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2a/XM7 | -21 | 111 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2a/XM8 | -21 | 111 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2b/XM1 | -16 | 116 | 133 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2b/XM2 | -16 | 116 | 133 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2b/XM7 | -16 | 116 | 133 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2b/XM8 | -16 | 116 | 133 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2a/XM11 | -15 | 116 | 131 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2a/XM12 | -15 | 116 | 131 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2a/XM19 | -15 | 116 | 131 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2a/XM20 | -15 | 116 | 131 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2b/XM11 | -9 | 122 | 131 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2b/XM12 | -9 | 122 | 131 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2b/XM19 | -9 | 122 | 131 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2b/XM20 | -9 | 122 | 131 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip1b/XM1 | -3 | 131 | 135 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip1b/XM2 | -3 | 131 | 135 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2a/XM3 | -2 | 130 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2a/XM4 | -2 | 130 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2a/XM5 | -2 | 130 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2a/XM6 | -2 | 130 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip1a/XM1 | -2 | 133 | 135 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip1a/XM2 | -2 | 133 | 135 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip2b/XM3 | 2 | 135 | 133 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2b/XM4 | 2 | 135 | 133 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2b/XM5 | 2 | 135 | 133 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip2b/XM6 | 2 | 135 | 133 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip1b/XM9 | 5 | 137 | 132 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip1b/XM10 | 5 | 137 | 132 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip1a/XM7 | 7 | 139 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip1a/XM8 | 7 | 139 | 132 | ff_hot | lowest | -0.7017 |
| Xvdta/Xbias/XM3 | 10 | 154 | 144 | ff_hot | lowest | -0.7017 |
| Xvdta/Xbias/XM4 | 10 | 154 | 144 | ff_hot | lowest | -0.7017 |
| Xvdta/Xbias/XM13 | 10 | 154 | 144 | ff_hot | lowest | -0.7017 |
| Xvdta/Xbias/XM14 | 10 | 154 | 144 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip1b/XM3 | 13 | 148 | 135 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip1b/XM4 | 13 | 148 | 135 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip1b/XM5 | 14 | 149 | 135 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip1b/XM6 | 14 | 149 | 135 | ff_hot | lowest | +0.7017 |
| Xvdta/Xflip1a/XM3 | 16 | 150 | 135 | ff_hot | lowest | -0.7017 |
| Xvdta/Xflip1a/XM4 | 16 | 150 | 135 | ff_hot | lowest | -0.7017 |
| Xvdta/Xpair2/XM1 | 52 | 196 | 144 | fs_hot | highest | +19.4322 |
| Xvdta/Xpair2/XM4 | 52 | 196 | 144 | fs_hot | highest | +19.4322 |
| Xvdta/Xpair2/XM5 | 52 | 196 | 144 | fs_hot | highest | +19.4322 |
| Xvdta/Xpair2/XM8 | 52 | 196 | 144 | fs_hot | highest | +19.4322 |
| Xvdta/Xflip2a/XM14 | 58 | 238 | 180 | ss_hot | highest | +19.4322 |
| Xvdta/Xflip2a/XM15 | 58 | 238 | 180 | ss_hot | highest | +19.4322 |
| Xvdta/Xflip2a/XM16 | 58 | 238 | 180 | ss_hot | highest | +19.4322 |
| Xvdta/Xflip2a/XM17 | 58 | 238 | 180 | ss_hot | highest | +19.4322 |
| Xvdta/Xbias/XM1 | 58 | 385 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM2 | 58 | 385 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM7 | 58 | 385 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM8 | 58 | 385 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM9 | 58 | 385 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM10 | 58 | 385 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM15 | 58 | 385 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM16 | 58 | 385 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xflip1b/XM12 | 65 | 231 | 166 | ss_hot | highest | -19.4322 |
| Xvdta/Xflip1b/XM13 | 65 | 231 | 166 | ss_hot | highest | -19.4322 |
| Xvdta/Xflip2b/XM14 | 65 | 243 | 178 | ss_hot | highest | -19.4322 |
| Xvdta/Xflip2b/XM15 | 65 | 243 | 178 | ss_hot | highest | -19.4322 |
| Xvdta/Xflip2b/XM16 | 65 | 243 | 178 | ss_hot | highest | -19.4322 |
| Xvdta/Xflip2b/XM17 | 65 | 243 | 178 | ss_hot | highest | -19.4322 |
| Xvdta/Xload2a/XM3 | 66 | 225 | 159 | ss_cold | highest | +19.4322 |
| Xvdta/Xload2a/XM4 | 66 | 225 | 159 | ss_cold | highest | +19.4322 |
| Xvdta/Xload2a/XM9 | 66 | 225 | 159 | ss_cold | highest | +19.4322 |
| Xvdta/Xload2a/XM10 | 66 | 225 | 159 | ss_cold | highest | +19.4322 |
| Xvdta/Xload2a/XM1 | 74 | 201 | 127 | ff_hot | lowest | -0.7017 |
| Xvdta/Xload2a/XM2 | 74 | 201 | 127 | ff_hot | lowest | -0.7017 |
| Xvdta/Xload2a/XM11 | 74 | 201 | 127 | ff_hot | lowest | -0.7017 |
| Xvdta/Xload2a/XM12 | 74 | 201 | 127 | ff_hot | lowest | -0.7017 |
| Xvdta/Xbias/XM5 | 75 | 402 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM6 | 75 | 402 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM11 | 75 | 402 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xbias/XM12 | 75 | 402 | 327 | ss_hot | highest | -19.4322 |
| Xvdta/Xload2b/XM1 | 79 | 206 | 127 | ff_hot | lowest | +0.7017 |
| Xvdta/Xload2b/XM2 | 79 | 206 | 127 | ff_hot | lowest | +0.7017 |
| Xvdta/Xload2b/XM11 | 79 | 206 | 127 | ff_hot | lowest | +0.7017 |
| Xvdta/Xload2b/XM12 | 79 | 206 | 127 | ff_hot | lowest | +0.7017 |
| Xvdta/Xload2b/XM3 | 81 | 236 | 155 | ss_cold | highest | -19.4322 |
| Xvdta/Xload2b/XM4 | 81 | 236 | 155 | ss_cold | highest | -19.4322 |
| Xvdta/Xload2b/XM9 | 81 | 236 | 155 | ss_cold | highest | -19.4322 |
| Xvdta/Xload2b/XM10 | 81 | 236 | 155 | ss_cold | highest | -19.4322 |
| Xvdta/Xload1b/XM1 | 93 | 221 | 128 | ff_hot | lowest | +0.7017 |
| Xvdta/Xload1b/XM2 | 93 | 221 | 128 | ff_hot | lowest | +0.7017 |
| Xvdta/Xload1a/XM1 | 94 | 222 | 128 | ff_hot | lowest | -0.7017 |
| Xvdta/Xload1a/XM2 | 94 | 222 | 128 | ff_hot | lowest | -0.7017 |
| Xvdta/Xpair2/XM2 | 98 | 241 | 143 | fs_hot | highest | -19.4322 |
| Xvdta/Xpair2/XM3 | 98 | 241 | 143 | fs_hot | highest | -19.4322 |
| Xvdta/Xpair2/XM6 | 98 | 241 | 143 | fs_hot | highest | -19.4322 |
| Xvdta/Xpair2/XM7 | 98 | 241 | 143 | fs_hot | highest | -19.4322 |
| Xvdta/Xflip1b/XM15 | 114 | 279 | 165 | ss_hot | highest | -19.4322 |
| Xvdta/Xflip1b/XM16 | 114 | 279 | 165 | ss_hot | highest | -19.4322 |
| Xvdta/Xflip1a/XM10 | 116 | 280 | 164 | ss_hot | highest | +19.4322 |
| Xvdta/Xflip1a/XM11 | 116 | 280 | 164 | ss_hot | highest | +19.4322 |
| Xvdta/Xpair1/XM1 | 119 | 258 | 139 | fs_hot | highest | +19.4322 |
| Xvdta/Xpair1/XM4 | 119 | 258 | 139 | fs_hot | highest | +19.4322 |
| Xvdta/Xpair1/XM2 | 119 | 258 | 139 | fs_hot | highest | -19.4322 |
| Xvdta/Xpair1/XM3 | 119 | 258 | 139 | fs_hot | highest | -19.4322 |
| Xvdta/Xload1b/XM3 | 142 | 283 | 141 | ss_cold | highest | -19.4322 |
| Xvdta/Xload1b/XM4 | 142 | 283 | 141 | ss_cold | highest | -19.4322 |
| Xvdta/Xload1a/XM3 | 150 | 289 | 140 | ss_cold | highest | +19.4322 |
| Xvdta/Xload1a/XM4 | 150 | 289 | 140 | ss_cold | highest | +19.4322 |
| Xvdta/Xload1a/XM5 | 261 | 442 | 181 | ss_hot | highest | +19.4322 |
| Xvdta/Xload1a/XM6 | 261 | 442 | 181 | ss_hot | highest | +19.4322 |
| Xvdta/Xload2a/XM5 | 299 | 500 | 201 | ss_hot | highest | +19.4322 |
| Xvdta/Xload2a/XM6 | 299 | 500 | 201 | ss_hot | highest | +19.4322 |
| Xvdta/Xload2a/XM7 | 299 | 500 | 201 | ss_hot | highest | +19.4322 |
| Xvdta/Xload2a/XM8 | 299 | 500 | 201 | ss_hot | highest | +19.4322 |
| Xvdta/Xload2b/XM5 | 301 | 500 | 199 | fs_hot | highest | -19.4322 |
| Xvdta/Xload2b/XM6 | 301 | 500 | 199 | fs_hot | highest | -19.4322 |
| Xvdta/Xload2b/XM7 | 301 | 500 | 199 | fs_hot | highest | -19.4322 |
| Xvdta/Xload2b/XM8 | 301 | 500 | 199 | fs_hot | highest | -19.4322 |
| Xvdta/Xload1b/XM5 | 318 | 500 | 182 | fs_hot | highest | +19.4322 |
| Xvdta/Xload1b/XM6 | 318 | 500 | 182 | fs_hot | highest | +19.4322 |
| Xvdta/Xload1a/XM7 | 318 | 500 | 182 | fs_hot | highest | +19.4322 |
| Xvdta/Xload1a/XM8 | 318 | 500 | 182 | fs_hot | highest | +19.4322 |
