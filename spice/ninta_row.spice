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

* estimated wire loads of one row, about 64 um long and 3.2 um tall
Cml ml vss 13f
Cwl wl vss 13f
Cmatch match vss 3f
Ceval eval vss 0.7f
Csl1_0 sl1_0 vss 0.7f
Csl0_0 sl0_0 vss 0.7f
Csl1_1 sl1_1 vss 0.7f
Csl0_1 sl0_1 vss 0.7f
Csl1_2 sl1_2 vss 0.7f
Csl0_2 sl0_2 vss 0.7f
Csl1_3 sl1_3 vss 0.7f
Csl0_3 sl0_3 vss 0.7f
Csl1_4 sl1_4 vss 0.7f
Csl0_4 sl0_4 vss 0.7f
Csl1_5 sl1_5 vss 0.7f
Csl0_5 sl0_5 vss 0.7f
Csl1_6 sl1_6 vss 0.7f
Csl0_6 sl0_6 vss 0.7f
Csl1_7 sl1_7 vss 0.7f
Csl0_7 sl0_7 vss 0.7f
Csl1_8 sl1_8 vss 0.7f
Csl0_8 sl0_8 vss 0.7f
Csl1_9 sl1_9 vss 0.7f
Csl0_9 sl0_9 vss 0.7f
Csl1_10 sl1_10 vss 0.7f
Csl0_10 sl0_10 vss 0.7f
Csl1_11 sl1_11 vss 0.7f
Csl0_11 sl0_11 vss 0.7f
Csl1_12 sl1_12 vss 0.7f
Csl0_12 sl0_12 vss 0.7f
Csl1_13 sl1_13 vss 0.7f
Csl0_13 sl0_13 vss 0.7f
Csl1_14 sl1_14 vss 0.7f
Csl0_14 sl0_14 vss 0.7f
Csl1_15 sl1_15 vss 0.7f
Csl0_15 sl0_15 vss 0.7f
Cbl0 bl0 vss 0.7f
Cblb0 blb0 vss 0.7f
Cbl1 bl1 vss 0.7f
Cblb1 blb1 vss 0.7f
Cbl2 bl2 vss 0.7f
Cblb2 blb2 vss 0.7f
Cbl3 bl3 vss 0.7f
Cblb3 blb3 vss 0.7f
Cbl4 bl4 vss 0.7f
Cblb4 blb4 vss 0.7f
Cbl5 bl5 vss 0.7f
Cblb5 blb5 vss 0.7f
Cbl6 bl6 vss 0.7f
Cblb6 blb6 vss 0.7f
Cbl7 bl7 vss 0.7f
Cblb7 blb7 vss 0.7f
Cbl8 bl8 vss 0.7f
Cblb8 blb8 vss 0.7f
Cbl9 bl9 vss 0.7f
Cblb9 blb9 vss 0.7f
Cbl10 bl10 vss 0.7f
Cblb10 blb10 vss 0.7f
Cbl11 bl11 vss 0.7f
Cblb11 blb11 vss 0.7f
Cbl12 bl12 vss 0.7f
Cblb12 blb12 vss 0.7f
Cbl13 bl13 vss 0.7f
Cblb13 blb13 vss 0.7f
Cbl14 bl14 vss 0.7f
Cblb14 blb14 vss 0.7f
Cbl15 bl15 vss 0.7f
Cblb15 blb15 vss 0.7f
.ends ninta_row
