# Saturation margins

This report is written by `python3 -m ennet.design.headroom` (python3 -m ennet.design.headroom on main at ea466d7 with the committed sizing, 2026-12-24). It reads VDS and VDSAT of every MOS of the schematic of `khn_biquad` from the model's operating point at every corner of the specification, at the lowest, nominal and highest IBIAS of the tuning list, with no input and with ±5 uA of DC current into IN at the nominal bias, which displaces node z by its full swing both ways. At the ends of the list the input scales with IBIAS. Dummies, whose gates sit on their bulk, are left out. Every margin VDS − VDSAT must be at least 50 mV.

64 of 118 devices fall below 50 mV somewhere.

| bias | least margin (mV) | device | corner | into IN (uA) |
|---|---|---|---|---|
| lowest | -33 | Xvdta/Xbias/XM3 | ff_hot | -0.5443 |
| nominal | 47 | Xvdta/Xflip2a/XM1 | ff_hot | -5 |
| highest | -37 | Xvdta/Xload2a/XM3 | ss_hot | +26.367 |

28 of them are diode-connected, so their VDS is their VGS. At their worst point (Xvdta/Xbias/XM3, ff_hot, lowest bias) VGS is 98 mV while the model's VDSAT is 131 mV, which in weak inversion stays near 4kT/q whatever the current. Only a higher current density raises VGS there.

36 of them are not diode-connected, so the node each one drives sets its VDS. The least is Xvdta/Xload2a/XM3 at ss_hot, highest bias, with +26.367 uA into IN: VDS 220 mV against VDSAT 256 mV.

| device | least margin (mV) | VDS (mV) | VDSAT (mV) | corner | bias | into IN (uA) |
|---|---|---|---|---|---|---|
| Xvdta/Xload2a/XM3 | -37 | 220 | 256 | ss_hot | highest | +26.367 |
| Xvdta/Xload2a/XM4 | -37 | 220 | 256 | ss_hot | highest | +26.367 |
| Xvdta/Xload2a/XM9 | -37 | 220 | 256 | ss_hot | highest | +26.367 |
| Xvdta/Xload2a/XM10 | -37 | 220 | 256 | ss_hot | highest | +26.367 |
| Xvdta/Xbias/XM3 | -33 | 98 | 131 | ff_hot | lowest | -0.5443 |
| Xvdta/Xbias/XM4 | -33 | 98 | 131 | ff_hot | lowest | -0.5443 |
| Xvdta/Xbias/XM13 | -33 | 98 | 131 | ff_hot | lowest | -0.5443 |
| Xvdta/Xbias/XM14 | -33 | 98 | 131 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM1 | -25 | 107 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM2 | -25 | 107 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM7 | -25 | 107 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM8 | -25 | 107 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2b/XM1 | -21 | 112 | 132 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2b/XM2 | -21 | 112 | 132 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2b/XM7 | -21 | 112 | 132 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2b/XM8 | -21 | 112 | 132 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2a/XM11 | -19 | 112 | 130 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM12 | -19 | 112 | 130 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM19 | -19 | 112 | 130 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM20 | -19 | 112 | 130 | ff_hot | lowest | -0.5443 |
| Xvdta/Xload2b/XM3 | -14 | 235 | 250 | ss_hot | highest | -26.367 |
| Xvdta/Xload2b/XM4 | -14 | 235 | 250 | ss_hot | highest | -26.367 |
| Xvdta/Xload2b/XM9 | -14 | 235 | 250 | ss_hot | highest | -26.367 |
| Xvdta/Xload2b/XM10 | -14 | 235 | 250 | ss_hot | highest | -26.367 |
| Xvdta/Xflip2b/XM11 | -14 | 117 | 131 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2b/XM12 | -14 | 117 | 131 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2b/XM19 | -14 | 117 | 131 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2b/XM20 | -14 | 117 | 131 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip1b/XM1 | -11 | 122 | 133 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip1b/XM2 | -11 | 122 | 133 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip1a/XM1 | -10 | 124 | 134 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip1a/XM2 | -10 | 124 | 134 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM3 | -9 | 123 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM4 | -9 | 123 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM5 | -9 | 123 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM6 | -9 | 123 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xpair2/XM1 | -5 | 184 | 189 | fs_hot | highest | +26.367 |
| Xvdta/Xpair2/XM4 | -5 | 184 | 189 | fs_hot | highest | +26.367 |
| Xvdta/Xpair2/XM5 | -5 | 184 | 189 | fs_hot | highest | +26.367 |
| Xvdta/Xpair2/XM8 | -5 | 184 | 189 | fs_hot | highest | +26.367 |
| Xvdta/Xflip2b/XM3 | -5 | 128 | 132 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2b/XM4 | -5 | 128 | 132 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2b/XM5 | -5 | 128 | 132 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip2b/XM6 | -5 | 128 | 132 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip1b/XM12 | -5 | 190 | 194 | ss_hot | highest | -26.367 |
| Xvdta/Xflip1b/XM13 | -5 | 190 | 194 | ss_hot | highest | -26.367 |
| Xvdta/Xflip1b/XM9 | -3 | 128 | 131 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip1b/XM10 | -3 | 128 | 131 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip1a/XM7 | -2 | 130 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip1a/XM8 | -2 | 130 | 132 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip1b/XM3 | 4 | 137 | 133 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip1b/XM4 | 4 | 137 | 133 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip1b/XM5 | 4 | 138 | 133 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip1b/XM6 | 4 | 138 | 133 | ff_hot | lowest | +0.5443 |
| Xvdta/Xflip1a/XM3 | 6 | 139 | 134 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip1a/XM4 | 6 | 139 | 134 | ff_hot | lowest | -0.5443 |
| Xvdta/Xflip2a/XM14 | 6 | 220 | 214 | ss_hot | highest | +26.367 |
| Xvdta/Xflip2a/XM15 | 6 | 220 | 214 | ss_hot | highest | +26.367 |
| Xvdta/Xflip2a/XM16 | 6 | 220 | 214 | ss_hot | highest | +26.367 |
| Xvdta/Xflip2a/XM17 | 6 | 220 | 214 | ss_hot | highest | +26.367 |
| Xvdta/Xflip2b/XM14 | 19 | 229 | 209 | ss_hot | highest | -26.367 |
| Xvdta/Xflip2b/XM15 | 19 | 229 | 209 | ss_hot | highest | -26.367 |
| Xvdta/Xflip2b/XM16 | 19 | 229 | 209 | ss_hot | highest | -26.367 |
| Xvdta/Xflip2b/XM17 | 19 | 229 | 209 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM1 | 65 | 286 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM2 | 65 | 286 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM7 | 65 | 286 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM8 | 65 | 286 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM9 | 65 | 286 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM10 | 65 | 286 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM15 | 65 | 286 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM16 | 65 | 286 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xpair2/XM2 | 70 | 255 | 185 | fs_hot | highest | -26.367 |
| Xvdta/Xpair2/XM3 | 70 | 255 | 185 | fs_hot | highest | -26.367 |
| Xvdta/Xpair2/XM6 | 70 | 255 | 185 | fs_hot | highest | -26.367 |
| Xvdta/Xpair2/XM7 | 70 | 255 | 185 | fs_hot | highest | -26.367 |
| Xvdta/Xflip1b/XM15 | 72 | 264 | 192 | ss_hot | highest | -26.367 |
| Xvdta/Xflip1b/XM16 | 72 | 264 | 192 | ss_hot | highest | -26.367 |
| Xvdta/Xflip1a/XM10 | 75 | 265 | 190 | ss_hot | highest | -26.367 |
| Xvdta/Xflip1a/XM11 | 75 | 265 | 190 | ss_hot | highest | -26.367 |
| Xvdta/Xload1b/XM3 | 83 | 307 | 224 | ss_hot | highest | -26.367 |
| Xvdta/Xload1b/XM4 | 83 | 307 | 224 | ss_hot | highest | -26.367 |
| Xvdta/Xload1a/XM3 | 91 | 313 | 222 | ss_hot | highest | +26.367 |
| Xvdta/Xload1a/XM4 | 91 | 313 | 222 | ss_hot | highest | +26.367 |
| Xvdta/Xload2a/XM1 | 91 | 218 | 127 | ff_hot | lowest | -0.5443 |
| Xvdta/Xload2a/XM2 | 91 | 218 | 127 | ff_hot | lowest | -0.5443 |
| Xvdta/Xload2a/XM11 | 91 | 218 | 127 | ff_hot | lowest | -0.5443 |
| Xvdta/Xload2a/XM12 | 91 | 218 | 127 | ff_hot | lowest | -0.5443 |
| Xvdta/Xbias/XM5 | 92 | 312 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM6 | 92 | 312 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM11 | 92 | 312 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xbias/XM12 | 92 | 312 | 220 | ss_hot | highest | -26.367 |
| Xvdta/Xload2b/XM1 | 96 | 223 | 128 | ff_hot | lowest | +0.5443 |
| Xvdta/Xload2b/XM2 | 96 | 223 | 128 | ff_hot | lowest | +0.5443 |
| Xvdta/Xload2b/XM11 | 96 | 223 | 128 | ff_hot | lowest | +0.5443 |
| Xvdta/Xload2b/XM12 | 96 | 223 | 128 | ff_hot | lowest | +0.5443 |
| Xvdta/Xpair1/XM2 | 103 | 274 | 171 | fs_hot | highest | -26.367 |
| Xvdta/Xpair1/XM3 | 103 | 274 | 171 | fs_hot | highest | -26.367 |
| Xvdta/Xpair1/XM1 | 103 | 274 | 171 | fs_hot | highest | +26.367 |
| Xvdta/Xpair1/XM4 | 103 | 274 | 171 | fs_hot | highest | +26.367 |
| Xvdta/Xload1b/XM1 | 106 | 235 | 129 | ff_hot | lowest | +0.5443 |
| Xvdta/Xload1b/XM2 | 106 | 235 | 129 | ff_hot | lowest | +0.5443 |
| Xvdta/Xload1a/XM1 | 107 | 236 | 129 | ff_hot | lowest | -0.5443 |
| Xvdta/Xload1a/XM2 | 107 | 236 | 129 | ff_hot | lowest | -0.5443 |
| Xvdta/Xload1a/XM5 | 182 | 404 | 222 | ss_hot | highest | +26.367 |
| Xvdta/Xload1a/XM6 | 182 | 404 | 222 | ss_hot | highest | +26.367 |
| Xvdta/Xload2a/XM5 | 244 | 500 | 256 | ss_hot | highest | +26.367 |
| Xvdta/Xload2a/XM6 | 244 | 500 | 256 | ss_hot | highest | +26.367 |
| Xvdta/Xload2a/XM7 | 244 | 500 | 256 | ss_hot | highest | +26.367 |
| Xvdta/Xload2a/XM8 | 244 | 500 | 256 | ss_hot | highest | +26.367 |
| Xvdta/Xload2b/XM5 | 250 | 501 | 251 | fs_hot | highest | -26.367 |
| Xvdta/Xload2b/XM6 | 250 | 501 | 251 | fs_hot | highest | -26.367 |
| Xvdta/Xload2b/XM7 | 250 | 501 | 251 | fs_hot | highest | -26.367 |
| Xvdta/Xload2b/XM8 | 250 | 501 | 251 | fs_hot | highest | -26.367 |
| Xvdta/Xload1b/XM5 | 276 | 500 | 224 | fs_hot | highest | +26.367 |
| Xvdta/Xload1b/XM6 | 276 | 500 | 224 | fs_hot | highest | +26.367 |
| Xvdta/Xload1a/XM7 | 276 | 500 | 224 | fs_hot | highest | +26.367 |
| Xvdta/Xload1a/XM8 | 276 | 500 | 224 | fs_hot | highest | +26.367 |
