Ninta model bench, sleep current of each block

* Every gated rail is held at VSS, which bounds the current of the off headers from above.
Vdd vdd 0 {vdd}

* two cells of a column, one storing 1 and one storing 0, on floating bitlines
* The operating point settles the bitlines where their leakage balances, as in a column.
Vcells cells_vdd 0 {vdd}
Xcell_one 0 bl blb 0 0 0 cells_vdd 0 0 ninta_cell
Xcell_zero 0 bl blb 0 0 0 cells_vdd 0 0 ninta_cell
.ic v(xcell_one.d)={vdd} v(xcell_one.db)=0 v(xcell_zero.d)=0 v(xcell_zero.db)={vdd}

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
Xwrite 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 0 clamp write_wl0 write_wl1 write_wl2 write_wl3 write_wl4 write_wl5 write_wl6 write_wl7 write_wl8 write_wl9 write_wl10 write_wl11 write_wl12 write_wl13 write_wl14 write_wl15 write_bl0 write_bl1 write_bl2 write_bl3 write_bl4 write_bl5 write_bl6 write_bl7 write_bl8 write_bl9 write_bl10 write_bl11 write_bl12 write_bl13 write_bl14 write_bl15 write_blb0 write_blb1 write_blb2 write_blb3 write_blb4 write_blb5 write_blb6 write_blb7 write_blb8 write_blb9 write_blb10 write_blb11 write_blb12 write_blb13 write_blb14 write_blb15 0 write_vdd 0 ninta_write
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
wrdata model_sleep.dat cells power vddv_headers vddl_headers write sldrv mlsa v(sleep) v(clamp) v(xcell_one.d) v(xcell_zero.db) v(bl) v(blb)
.endc
.end
