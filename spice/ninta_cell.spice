* ninta_cell 16T ternary CAM cell
.subckt ninta_cell wl blx blxb bly blyb sl1 sl0 ml vdd vddv vss

* X latch on the always-on rail
* minimum-length NMOS leaks least in this kit (reverse short-channel effect)
XMNX x xb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNXB xb x vss vss sg13_lv_nmos w=0.15u l=0.13u
* long pull-ups cut off-current and stay weak against the access devices
XMPX x xb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMPXB xb x vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* Y latch, the same
XMNY y yb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNYB yb y vss vss sg13_lv_nmos w=0.15u l=0.13u
XMPY y yb vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMPYB yb y vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* write access from two bitline pairs on one wordline
XMAX blx wl x vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB blxb wl xb vss sg13_lv_nmos w=0.15u l=0.13u
XMAY bly wl y vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB blyb wl yb vss sg13_lv_nmos w=0.15u l=0.13u

* compare branches on the gated rail, data device next to the match line
XMS1 n1 sl1 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMD1 ml x n1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMS0 n0 sl0 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMD0 ml y n0 vdd sg13_lv_pmos w=0.3u l=0.13u
.ends ninta_cell
