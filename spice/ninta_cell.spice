* ninta_cell 20T ternary CAM cell
.subckt ninta_cell wl blx blxb bly blyb sl1 sl0 ml vdd vddv vss

* X latch on the always-on rail
* Each pull-down is a stack of two, which cuts the off-current of the high side to under
* a third. A longer NMOS would leak more in this kit (reverse short-channel effect), and
* 0.18 um is the width with the least off-current (narrow-width effect).
XMNX1 x xb sx vss sg13_lv_nmos w=0.18u l=0.13u
XMNX2 sx xb vss vss sg13_lv_nmos w=0.18u l=0.13u
XMNXB1 xb x sxb vss sg13_lv_nmos w=0.18u l=0.13u
XMNXB2 sxb x vss vss sg13_lv_nmos w=0.18u l=0.13u
* Past 0.8 um the pull-up's gate current grows faster than its off-current falls.
XMPX x xb vdd vdd sg13_lv_pmos w=0.15u l=0.8u
XMPXB xb x vdd vdd sg13_lv_pmos w=0.15u l=0.8u

* Y latch, the same
XMNY1 y yb sy vss sg13_lv_nmos w=0.18u l=0.13u
XMNY2 sy yb vss vss sg13_lv_nmos w=0.18u l=0.13u
XMNYB1 yb y syb vss sg13_lv_nmos w=0.18u l=0.13u
XMNYB2 syb y vss vss sg13_lv_nmos w=0.18u l=0.13u
XMPY y yb vdd vdd sg13_lv_pmos w=0.15u l=0.8u
XMPYB yb y vdd vdd sg13_lv_pmos w=0.15u l=0.8u

* write access from two bitline pairs on one wordline, at the least-leaking width
XMAX blx wl x vss sg13_lv_nmos w=0.18u l=0.13u
XMAXB blxb wl xb vss sg13_lv_nmos w=0.18u l=0.13u
XMAY bly wl y vss sg13_lv_nmos w=0.18u l=0.13u
XMAYB blyb wl yb vss sg13_lv_nmos w=0.18u l=0.13u

* compare branches on the gated rail, data device next to the match line
XMS1 n1 sl1 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMD1 ml x n1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMS0 n0 sl0 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMD0 ml y n0 vdd sg13_lv_pmos w=0.3u l=0.13u
.ends ninta_cell
