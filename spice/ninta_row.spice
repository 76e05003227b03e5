* ninta_row one CAM entry with its sense and header slice
.include ninta_cell.spice
.include ninta_mlsa.spice
.include ninta_header.spice

.subckt ninta_row wl sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10
+ sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8
+ sl0_9 sl0_10 sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7
+ blx8 blx9 blx10 blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6
+ blxb7 blxb8 blxb9 blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5
+ bly6 bly7 bly8 bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4
+ blyb5 blyb6 blyb7 blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match
+ vdd vddv vss

* cells, bit 0 nearest the sense
Xcell0 wl blx0 blxb0 bly0 blyb0 sl1_0 sl0_0 ml vdd vddv vss ninta_cell
Xcell1 wl blx1 blxb1 bly1 blyb1 sl1_1 sl0_1 ml vdd vddv vss ninta_cell
Xcell2 wl blx2 blxb2 bly2 blyb2 sl1_2 sl0_2 ml vdd vddv vss ninta_cell
Xcell3 wl blx3 blxb3 bly3 blyb3 sl1_3 sl0_3 ml vdd vddv vss ninta_cell
Xcell4 wl blx4 blxb4 bly4 blyb4 sl1_4 sl0_4 ml vdd vddv vss ninta_cell
Xcell5 wl blx5 blxb5 bly5 blyb5 sl1_5 sl0_5 ml vdd vddv vss ninta_cell
Xcell6 wl blx6 blxb6 bly6 blyb6 sl1_6 sl0_6 ml vdd vddv vss ninta_cell
Xcell7 wl blx7 blxb7 bly7 blyb7 sl1_7 sl0_7 ml vdd vddv vss ninta_cell
Xcell8 wl blx8 blxb8 bly8 blyb8 sl1_8 sl0_8 ml vdd vddv vss ninta_cell
Xcell9 wl blx9 blxb9 bly9 blyb9 sl1_9 sl0_9 ml vdd vddv vss ninta_cell
Xcell10 wl blx10 blxb10 bly10 blyb10 sl1_10 sl0_10 ml vdd vddv vss ninta_cell
Xcell11 wl blx11 blxb11 bly11 blyb11 sl1_11 sl0_11 ml vdd vddv vss ninta_cell
Xcell12 wl blx12 blxb12 bly12 blyb12 sl1_12 sl0_12 ml vdd vddv vss ninta_cell
Xcell13 wl blx13 blxb13 bly13 blyb13 sl1_13 sl0_13 ml vdd vddv vss ninta_cell
Xcell14 wl blx14 blxb14 bly14 blyb14 sl1_14 sl0_14 ml vdd vddv vss ninta_cell
Xcell15 wl blx15 blxb15 bly15 blyb15 sl1_15 sl0_15 ml vdd vddv vss ninta_cell

* sense and header slice
Xmlsa ml eval match vddv vdd vss ninta_mlsa
Xheader sleep vddv vdd vss ninta_header

.ends ninta_row
