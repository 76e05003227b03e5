Ninta model bench, sleep current of each block

* Every gated rail is held at VSS, which bounds the current of the off headers from above.
Vdd vdd 0 {vdd}

* two cells of a column, one storing 1 and one storing 0, on floating bitlines
* The operating point settles the bitlines where their leakage balances, as in a column.
Vcells cells_vdd 0 {vdd}
Xcell_one 0 blx blxb bly blyb 0 0 0 cells_vdd 0 0 ninta_cell
Xcell_zero 0 blx blxb bly blyb 0 0 0 cells_vdd 0 0 ninta_cell
.ic v(xcell_one.x)={vdd} v(xcell_one.xb)=0 v(xcell_one.y)=0 v(xcell_one.yb)={vdd}
.ic v(xcell_zero.x)=0 v(xcell_zero.xb)={vdd} v(xcell_zero.y)={vdd} v(xcell_zero.yb)=0

* power controller asleep, driving the gates of all 39 header slices and the wordline clamps
Vpower power_vdd 0 {vdd}
Xpower 0 0 0 sleep clamp pg 0 0 0 0 0 0 0 power_vdd 0 ninta_power

* gated-rail header slices, 16 in the rows and 8 in the periphery
Vvddv_headers vddv_headers_vdd 0 {vdd}
Xvddv_header0 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header1 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header2 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header3 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header4 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header5 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header6 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header7 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header8 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header9 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header10 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header11 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header12 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header13 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header14 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header15 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header16 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header17 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header18 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header19 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header20 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header21 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header22 sleep 0 vddv_headers_vdd 0 ninta_header
Xvddv_header23 sleep 0 vddv_headers_vdd 0 ninta_header

* sequencer-rail header slices
Vvddl_headers vddl_headers_vdd 0 {vdd}
Xvddl_header0 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header1 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header2 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header3 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header4 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header5 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header6 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header7 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header8 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header9 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header10 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header11 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header12 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header13 sleep 0 vddl_headers_vdd 0 ninta_header
Xvddl_header14 sleep 0 vddl_headers_vdd 0 ninta_header

* unpowered periphery on the always-on wells: write block with its clamps, one driver, one sense
Vwrite write_vdd 0 {vdd}
Xwrite 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clamp
+ write_wl0 write_wl1 write_wl2 write_wl3 write_wl4 write_wl5 write_wl6 write_wl7 write_wl8
+ write_wl9 write_wl10 write_wl11 write_wl12 write_wl13 write_wl14 write_wl15 write_blx0
+ write_blx1 write_blx2 write_blx3 write_blx4 write_blx5 write_blx6 write_blx7 write_blx8
+ write_blx9 write_blx10 write_blx11 write_blx12 write_blx13 write_blx14 write_blx15
+ write_blxb0 write_blxb1 write_blxb2 write_blxb3 write_blxb4 write_blxb5 write_blxb6
+ write_blxb7 write_blxb8 write_blxb9 write_blxb10 write_blxb11 write_blxb12 write_blxb13
+ write_blxb14 write_blxb15 write_bly0 write_bly1 write_bly2 write_bly3 write_bly4
+ write_bly5 write_bly6 write_bly7 write_bly8 write_bly9 write_bly10 write_bly11 write_bly12
+ write_bly13 write_bly14 write_bly15 write_blyb0 write_blyb1 write_blyb2 write_blyb3
+ write_blyb4 write_blyb5 write_blyb6 write_blyb7 write_blyb8 write_blyb9 write_blyb10
+ write_blyb11 write_blyb12 write_blyb13 write_blyb14 write_blyb15 0 write_vdd 0 ninta_write
Vsldrv sldrv_vdd 0 {vdd}
Xsldrv 0 0 sleep_sl1 sleep_sl0 0 sldrv_vdd 0 ninta_sldrv
Vmlsa mlsa_vdd 0 {vdd}
Xmlsa 0 0 sleep_match 0 mlsa_vdd 0 ninta_mlsa

.options klu

.control
set wr_singlescale
set wr_vecnames
echo "model sleep: transient from the stored contents"
tran 20p 4n 0 0.1n
rusage time
let cells = -i(vcells)
let power = -i(vpower)
let vddv_headers = -i(vvddv_headers)
let vddl_headers = -i(vvddl_headers)
let write = -i(vwrite)
let sldrv = -i(vsldrv)
let mlsa = -i(vmlsa)
wrdata model_sleep.dat cells power vddv_headers vddl_headers write sldrv mlsa v(sleep) v(clamp) v(xcell_one.x) v(xcell_one.yb)
+ v(xcell_zero.xb) v(xcell_zero.y) v(blx) v(blxb) v(bly) v(blyb)
.endc
.end
