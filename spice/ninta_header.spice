* ninta_header gated-rail header slice
.subckt ninta_header sleep vddv vdd vss

* header, long channel for low off-current at ff_hot, 25 slices stay within 100 um
XMH vddv sleep vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2
.ends ninta_header
