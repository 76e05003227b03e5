* ninta_cell 10T NOR-type binary CAM cell
.subckt ninta_cell wl bl blb sl1 sl0 ml vdd vddv vss

* storage latch on the always-on rail
* minimum-length NMOS leaks least in this kit (reverse short-channel effect)
XMND d db vss vss sg13_lv_nmos w=0.15u l=0.13u
XMNDB db d vss vss sg13_lv_nmos w=0.15u l=0.13u
* long pull-ups cut off-current and stay weak against the access devices
XMPD d db vdd vdd sg13_lv_pmos w=0.15u l=0.5u
XMPDB db d vdd vdd sg13_lv_pmos w=0.15u l=0.5u

* write access, no read port so no read-disturb ratio to keep
XMAD bl wl d vss sg13_lv_nmos w=0.15u l=0.13u
XMADB blb wl db vss sg13_lv_nmos w=0.15u l=0.13u

* compare branches on the gated rail, data device next to the match line
XMS1 n1 sl1 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMD1 ml d n1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMS0 n0 sl0 vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMD0 ml db n0 vdd sg13_lv_pmos w=0.3u l=0.13u
.ends ninta_cell
