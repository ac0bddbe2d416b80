# Saturation margins

This report is written by `python3 -m ennet.design.headroom` (python3 -m ennet.design.headroom at a5320fc with the committed sizing, 2026-12-25). It reads VDS and VDSAT of every MOS of the schematic of `khn_biquad` from the model's operating point at every corner of the specification, at the lowest, nominal and highest IBIAS of the tuning list, with no input and with ±5 uA of DC current into IN at the nominal bias, which displaces node z by its full swing both ways. At the ends of the list the input scales with IBIAS. Dummies, whose gates sit on their bulk, are left out. Every margin VDS − VDSAT must be at least 50 mV.

42 of 118 devices fall below 50 mV somewhere.

| bias | least margin (mV) | device | corner | into IN (uA) |
|---|---|---|---|---|
| lowest | -20 | Xvdta/Xflip2a/XM1 | ff_hot | -0.7031 |
| nominal | 48 | Xvdta/Xflip2a/XM1 | ff_hot | -5 |
| highest | 54 | Xvdta/Xpair2/XM1 | fs_hot | +18.995 |

28 of them are diode-connected, so their VDS is their VGS. At their worst point (Xvdta/Xflip2a/XM1, ff_hot, lowest bias) VGS is 112 mV while the model's VDSAT is 132 mV, which in weak inversion stays near 4kT/q whatever the current. Only a higher current density raises VGS there.

14 of them are not diode-connected, so the node each one drives sets its VDS. The least is Xvdta/Xflip2a/XM3 at ff_hot, lowest bias, with -0.7031 uA into IN: VDS 130 mV against VDSAT 132 mV.

| device | least margin (mV) | VDS (mV) | VDSAT (mV) | corner | bias | into IN (uA) |
|---|---|---|---|---|---|---|
| Xvdta/Xflip2a/XM1 | -20 | 112 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2a/XM2 | -20 | 112 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2a/XM7 | -20 | 112 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2a/XM8 | -20 | 112 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2b/XM1 | -16 | 117 | 133 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2b/XM2 | -16 | 117 | 133 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2b/XM7 | -16 | 117 | 133 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2b/XM8 | -16 | 117 | 133 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2a/XM11 | -14 | 117 | 131 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2a/XM12 | -14 | 117 | 131 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2a/XM19 | -14 | 117 | 131 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2a/XM20 | -14 | 117 | 131 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2b/XM11 | -9 | 123 | 131 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2b/XM12 | -9 | 123 | 131 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2b/XM19 | -9 | 123 | 131 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2b/XM20 | -9 | 123 | 131 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip1b/XM1 | -3 | 132 | 135 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip1b/XM2 | -3 | 132 | 135 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2a/XM3 | -2 | 130 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2a/XM4 | -2 | 130 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2a/XM5 | -2 | 130 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2a/XM6 | -2 | 130 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip1a/XM1 | -1 | 133 | 135 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip1a/XM2 | -1 | 133 | 135 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip2b/XM3 | 3 | 135 | 133 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2b/XM4 | 3 | 135 | 133 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2b/XM5 | 3 | 135 | 133 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip2b/XM6 | 3 | 135 | 133 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip1b/XM9 | 6 | 138 | 132 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip1b/XM10 | 6 | 138 | 132 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip1a/XM7 | 7 | 139 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip1a/XM8 | 7 | 139 | 132 | ff_hot | lowest | -0.7031 |
| Xvdta/Xbias/XM13 | 10 | 154 | 144 | ff_hot | lowest | -0.7031 |
| Xvdta/Xbias/XM14 | 10 | 154 | 144 | ff_hot | lowest | -0.7031 |
| Xvdta/Xbias/XM17 | 10 | 154 | 144 | ff_hot | lowest | -0.7031 |
| Xvdta/Xbias/XM18 | 10 | 154 | 144 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip1b/XM3 | 14 | 148 | 135 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip1b/XM4 | 14 | 148 | 135 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip1b/XM5 | 15 | 149 | 135 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip1b/XM6 | 15 | 149 | 135 | ff_hot | lowest | +0.7031 |
| Xvdta/Xflip1a/XM3 | 16 | 151 | 135 | ff_hot | lowest | -0.7031 |
| Xvdta/Xflip1a/XM4 | 16 | 151 | 135 | ff_hot | lowest | -0.7031 |
| Xvdta/Xpair2/XM1 | 54 | 198 | 144 | fs_hot | highest | +18.995 |
| Xvdta/Xpair2/XM4 | 54 | 198 | 144 | fs_hot | highest | +18.995 |
| Xvdta/Xpair2/XM5 | 54 | 198 | 144 | fs_hot | highest | +18.995 |
| Xvdta/Xpair2/XM8 | 54 | 198 | 144 | fs_hot | highest | +18.995 |
| Xvdta/Xbias/XM1 | 60 | 385 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM2 | 60 | 385 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM9 | 60 | 385 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM10 | 60 | 385 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM21 | 60 | 385 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM22 | 60 | 385 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM29 | 60 | 385 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM30 | 60 | 385 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xflip2a/XM14 | 61 | 240 | 179 | ss_hot | highest | +18.995 |
| Xvdta/Xflip2a/XM15 | 61 | 240 | 179 | ss_hot | highest | +18.995 |
| Xvdta/Xflip2a/XM16 | 61 | 240 | 179 | ss_hot | highest | +18.995 |
| Xvdta/Xflip2a/XM17 | 61 | 240 | 179 | ss_hot | highest | +18.995 |
| Xvdta/Xflip1b/XM12 | 67 | 233 | 166 | ss_hot | highest | -18.995 |
| Xvdta/Xflip1b/XM13 | 67 | 233 | 166 | ss_hot | highest | -18.995 |
| Xvdta/Xflip2b/XM14 | 68 | 245 | 177 | ss_hot | highest | -18.995 |
| Xvdta/Xflip2b/XM15 | 68 | 245 | 177 | ss_hot | highest | -18.995 |
| Xvdta/Xflip2b/XM16 | 68 | 245 | 177 | ss_hot | highest | -18.995 |
| Xvdta/Xflip2b/XM17 | 68 | 245 | 177 | ss_hot | highest | -18.995 |
| Xvdta/Xload2a/XM3 | 69 | 227 | 158 | ss_cold | highest | +18.995 |
| Xvdta/Xload2a/XM4 | 69 | 227 | 158 | ss_cold | highest | +18.995 |
| Xvdta/Xload2a/XM9 | 69 | 227 | 158 | ss_cold | highest | +18.995 |
| Xvdta/Xload2a/XM10 | 69 | 227 | 158 | ss_cold | highest | +18.995 |
| Xvdta/Xload2a/XM1 | 75 | 202 | 127 | ff_hot | lowest | -0.7031 |
| Xvdta/Xload2a/XM2 | 75 | 202 | 127 | ff_hot | lowest | -0.7031 |
| Xvdta/Xload2a/XM11 | 75 | 202 | 127 | ff_hot | lowest | -0.7031 |
| Xvdta/Xload2a/XM12 | 75 | 202 | 127 | ff_hot | lowest | -0.7031 |
| Xvdta/Xbias/XM5 | 77 | 402 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM6 | 77 | 402 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM25 | 77 | 402 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xbias/XM26 | 77 | 402 | 325 | ss_hot | highest | -18.995 |
| Xvdta/Xload2b/XM1 | 80 | 207 | 127 | ff_hot | lowest | +0.7031 |
| Xvdta/Xload2b/XM2 | 80 | 207 | 127 | ff_hot | lowest | +0.7031 |
| Xvdta/Xload2b/XM11 | 80 | 207 | 127 | ff_hot | lowest | +0.7031 |
| Xvdta/Xload2b/XM12 | 80 | 207 | 127 | ff_hot | lowest | +0.7031 |
| Xvdta/Xload2b/XM3 | 84 | 239 | 155 | ss_cold | highest | -18.995 |
| Xvdta/Xload2b/XM4 | 84 | 239 | 155 | ss_cold | highest | -18.995 |
| Xvdta/Xload2b/XM9 | 84 | 239 | 155 | ss_cold | highest | -18.995 |
| Xvdta/Xload2b/XM10 | 84 | 239 | 155 | ss_cold | highest | -18.995 |
| Xvdta/Xload1b/XM1 | 93 | 222 | 128 | ff_hot | lowest | +0.7031 |
| Xvdta/Xload1b/XM2 | 93 | 222 | 128 | ff_hot | lowest | +0.7031 |
| Xvdta/Xload1a/XM1 | 95 | 223 | 128 | ff_hot | lowest | -0.7031 |
| Xvdta/Xload1a/XM2 | 95 | 223 | 128 | ff_hot | lowest | -0.7031 |
| Xvdta/Xpair2/XM2 | 99 | 242 | 143 | fs_hot | highest | -18.995 |
| Xvdta/Xpair2/XM3 | 99 | 242 | 143 | fs_hot | highest | -18.995 |
| Xvdta/Xpair2/XM6 | 99 | 242 | 143 | fs_hot | highest | -18.995 |
| Xvdta/Xpair2/XM7 | 99 | 242 | 143 | fs_hot | highest | -18.995 |
| Xvdta/Xflip1b/XM15 | 116 | 281 | 165 | ss_hot | highest | -18.995 |
| Xvdta/Xflip1b/XM16 | 116 | 281 | 165 | ss_hot | highest | -18.995 |
| Xvdta/Xflip1a/XM10 | 118 | 282 | 164 | ss_hot | highest | +18.995 |
| Xvdta/Xflip1a/XM11 | 118 | 282 | 164 | ss_hot | highest | +18.995 |
| Xvdta/Xpair1/XM1 | 120 | 258 | 139 | fs_hot | highest | +18.995 |
| Xvdta/Xpair1/XM4 | 120 | 258 | 139 | fs_hot | highest | +18.995 |
| Xvdta/Xpair1/XM2 | 120 | 259 | 139 | fs_hot | highest | -18.995 |
| Xvdta/Xpair1/XM3 | 120 | 259 | 139 | fs_hot | highest | -18.995 |
| Xvdta/Xload1b/XM3 | 144 | 285 | 141 | ss_cold | highest | -18.995 |
| Xvdta/Xload1b/XM4 | 144 | 285 | 141 | ss_cold | highest | -18.995 |
| Xvdta/Xload1a/XM3 | 152 | 291 | 140 | ss_cold | highest | +18.995 |
| Xvdta/Xload1a/XM4 | 152 | 291 | 140 | ss_cold | highest | +18.995 |
| Xvdta/Xload1a/XM5 | 262 | 443 | 181 | ss_hot | highest | +18.995 |
| Xvdta/Xload1a/XM6 | 262 | 443 | 181 | ss_hot | highest | +18.995 |
| Xvdta/Xload2a/XM5 | 299 | 500 | 201 | ss_hot | highest | +18.995 |
| Xvdta/Xload2a/XM6 | 299 | 500 | 201 | ss_hot | highest | +18.995 |
| Xvdta/Xload2a/XM7 | 299 | 500 | 201 | ss_hot | highest | +18.995 |
| Xvdta/Xload2a/XM8 | 299 | 500 | 201 | ss_hot | highest | +18.995 |
| Xvdta/Xload2b/XM5 | 302 | 500 | 199 | fs_hot | highest | -18.995 |
| Xvdta/Xload2b/XM6 | 302 | 500 | 199 | fs_hot | highest | -18.995 |
| Xvdta/Xload2b/XM7 | 302 | 500 | 199 | fs_hot | highest | -18.995 |
| Xvdta/Xload2b/XM8 | 302 | 500 | 199 | fs_hot | highest | -18.995 |
| Xvdta/Xload1b/XM5 | 318 | 500 | 181 | fs_hot | highest | +18.995 |
| Xvdta/Xload1b/XM6 | 318 | 500 | 181 | fs_hot | highest | +18.995 |
| Xvdta/Xload1a/XM7 | 318 | 500 | 182 | fs_hot | highest | +18.995 |
| Xvdta/Xload1a/XM8 | 318 | 500 | 182 | fs_hot | highest | +18.995 |
