* ninta_array 16 rows abutted, alternate rows mirrored
.include ninta_row.spice

.subckt ninta_array wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
+ sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12 sl1_13
+ sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10 sl0_11
+ sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11
+ blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10
+ blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10
+ bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9
+ blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match0 match1 match2 match3 match4
+ match5 match6 match7 match8 match9 match10 match11 match12 match13 match14 match15 vdd
+ vddv vss

Xrow0 wl0 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match0 vdd vddv vss
+ ninta_row
Xrow1 wl1 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match1 vdd vddv vss
+ ninta_row
Xrow2 wl2 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match2 vdd vddv vss
+ ninta_row
Xrow3 wl3 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match3 vdd vddv vss
+ ninta_row
Xrow4 wl4 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match4 vdd vddv vss
+ ninta_row
Xrow5 wl5 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match5 vdd vddv vss
+ ninta_row
Xrow6 wl6 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match6 vdd vddv vss
+ ninta_row
Xrow7 wl7 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match7 vdd vddv vss
+ ninta_row
Xrow8 wl8 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match8 vdd vddv vss
+ ninta_row
Xrow9 wl9 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match9 vdd vddv vss
+ ninta_row
Xrow10 wl10 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match10 vdd vddv vss
+ ninta_row
Xrow11 wl11 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match11 vdd vddv vss
+ ninta_row
Xrow12 wl12 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match12 vdd vddv vss
+ ninta_row
Xrow13 wl13 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match13 vdd vddv vss
+ ninta_row
Xrow14 wl14 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match14 vdd vddv vss
+ ninta_row
Xrow15 wl15 sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10 sl1_11 sl1_12
+ sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8 sl0_9 sl0_10
+ sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10
+ blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9
+ blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8
+ bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7
+ blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 eval sleep match15 vdd vddv vss
+ ninta_row
.ends ninta_array
