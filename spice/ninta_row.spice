* ninta_row one CAM entry with its sense and header slice
.include ninta_cell.spice
.include ninta_mlsa.spice
.include ninta_header.spice

.subckt ninta_row wl sl1_0 sl1_1 sl1_2 sl1_3 sl1_4 sl1_5 sl1_6 sl1_7 sl1_8 sl1_9 sl1_10
+ sl1_11 sl1_12 sl1_13 sl1_14 sl1_15 sl0_0 sl0_1 sl0_2 sl0_3 sl0_4 sl0_5 sl0_6 sl0_7 sl0_8
+ sl0_9 sl0_10 sl0_11 sl0_12 sl0_13 sl0_14 sl0_15 bl0 bl1 bl2 bl3 bl4 bl5 bl6 bl7 bl8 bl9
+ bl10 bl11 bl12 bl13 bl14 bl15 blb0 blb1 blb2 blb3 blb4 blb5 blb6 blb7 blb8 blb9 blb10
+ blb11 blb12 blb13 blb14 blb15 eval sleep match vdd vddv vss

* cells, bit 0 nearest the sense
Xcell0 wl bl0 blb0 sl1_0 sl0_0 ml vdd vddv vss ninta_cell
Xcell1 wl bl1 blb1 sl1_1 sl0_1 ml vdd vddv vss ninta_cell
Xcell2 wl bl2 blb2 sl1_2 sl0_2 ml vdd vddv vss ninta_cell
Xcell3 wl bl3 blb3 sl1_3 sl0_3 ml vdd vddv vss ninta_cell
Xcell4 wl bl4 blb4 sl1_4 sl0_4 ml vdd vddv vss ninta_cell
Xcell5 wl bl5 blb5 sl1_5 sl0_5 ml vdd vddv vss ninta_cell
Xcell6 wl bl6 blb6 sl1_6 sl0_6 ml vdd vddv vss ninta_cell
Xcell7 wl bl7 blb7 sl1_7 sl0_7 ml vdd vddv vss ninta_cell
Xcell8 wl bl8 blb8 sl1_8 sl0_8 ml vdd vddv vss ninta_cell
Xcell9 wl bl9 blb9 sl1_9 sl0_9 ml vdd vddv vss ninta_cell
Xcell10 wl bl10 blb10 sl1_10 sl0_10 ml vdd vddv vss ninta_cell
Xcell11 wl bl11 blb11 sl1_11 sl0_11 ml vdd vddv vss ninta_cell
Xcell12 wl bl12 blb12 sl1_12 sl0_12 ml vdd vddv vss ninta_cell
Xcell13 wl bl13 blb13 sl1_13 sl0_13 ml vdd vddv vss ninta_cell
Xcell14 wl bl14 blb14 sl1_14 sl0_14 ml vdd vddv vss ninta_cell
Xcell15 wl bl15 blb15 sl1_15 sl0_15 ml vdd vddv vss ninta_cell

* sense and header slice
Xmlsa ml eval match vddv vdd vss ninta_mlsa
Xheader sleep vddv vdd vss ninta_header
.ends ninta_row
