Ninta model bench, block runs: compare branch, keeper, sense, search-line driver, match-line charge
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* Wire loads per row (c_ml_wire, c_ml_sl, c_sl_wire, c_eval_wire, c_match_wire) are set by
* measure/model.py from the extracted row in the signoff netlist. c_ml_sl is the part of the
* match line's wire that couples to the 32 search lines.
Vdd vdd 0 {vdd}

* branch and keeper at a forced match-line level
* The gated rail comes through all 24 header slices and carries 15 branches, one for each
* row that rises when a key misses all but one row.
Vline line 0 0
Xdc_header0 0 dc_vddv vdd 0 ninta_header
Xdc_header1 0 dc_vddv vdd 0 ninta_header
Xdc_header2 0 dc_vddv vdd 0 ninta_header
Xdc_header3 0 dc_vddv vdd 0 ninta_header
Xdc_header4 0 dc_vddv vdd 0 ninta_header
Xdc_header5 0 dc_vddv vdd 0 ninta_header
Xdc_header6 0 dc_vddv vdd 0 ninta_header
Xdc_header7 0 dc_vddv vdd 0 ninta_header
Xdc_header8 0 dc_vddv vdd 0 ninta_header
Xdc_header9 0 dc_vddv vdd 0 ninta_header
Xdc_header10 0 dc_vddv vdd 0 ninta_header
Xdc_header11 0 dc_vddv vdd 0 ninta_header
Xdc_header12 0 dc_vddv vdd 0 ninta_header
Xdc_header13 0 dc_vddv vdd 0 ninta_header
Xdc_header14 0 dc_vddv vdd 0 ninta_header
Xdc_header15 0 dc_vddv vdd 0 ninta_header
Xdc_header16 0 dc_vddv vdd 0 ninta_header
Xdc_header17 0 dc_vddv vdd 0 ninta_header
Xdc_header18 0 dc_vddv vdd 0 ninta_header
Xdc_header19 0 dc_vddv vdd 0 ninta_header
Xdc_header20 0 dc_vddv vdd 0 ninta_header
Xdc_header21 0 dc_vddv vdd 0 ninta_header
Xdc_header22 0 dc_vddv vdd 0 ninta_header
Xdc_header23 0 dc_vddv vdd 0 ninta_header
Xdc_sense line vdd dc_match dc_vddv vdd 0 ninta_mlsa
Vbranch line branch 0
Xdc_branch0 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch1 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch2 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch3 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch4 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch5 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch6 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch7 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch8 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch9 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch10 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch11 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch12 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch13 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell
Xdc_branch14 vdd 0 vdd 0 vdd branch vdd dc_vddv 0 ninta_cell

* eval from the sequencer's output cell
Veval q_eval 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 40n)
Xbuf_eval eval q_eval vdd 0 sg13g2_buf_8
Ceval_wire eval 0 {16*c_eval_wire}

* search-line driver under test, key 1 so that SL1 falls
Vsl_vddv sl_vddv 0 {vdd}
Vload_vddv load_vddv 0 {vdd}
Xdrv vdd eval sl1 sl0 sl_vddv vdd 0 ninta_sldrv
Csl1_wire sl1 0 {16*c_sl_wire}
Csl0_wire sl0 0 {16*c_sl_wire}

* one cell per row on the pair, alternate data, match lines held low
Xsl_cell0 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell1 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell2 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell3 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell4 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell5 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell6 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell7 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell8 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell9 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell10 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell11 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell12 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell13 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell14 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
Xsl_cell15 0 0 0 sl1 sl0 0 vdd load_vddv 0 ninta_cell
.ic v(xsl_cell0.d)=0 v(xsl_cell0.db)={vdd} v(xsl_cell1.d)={vdd} v(xsl_cell1.db)=0
.ic v(xsl_cell2.d)=0 v(xsl_cell2.db)={vdd} v(xsl_cell3.d)={vdd} v(xsl_cell3.db)=0
.ic v(xsl_cell4.d)=0 v(xsl_cell4.db)={vdd} v(xsl_cell5.d)={vdd} v(xsl_cell5.db)=0
.ic v(xsl_cell6.d)=0 v(xsl_cell6.db)={vdd} v(xsl_cell7.d)={vdd} v(xsl_cell7.db)=0
.ic v(xsl_cell8.d)=0 v(xsl_cell8.db)={vdd} v(xsl_cell9.d)={vdd} v(xsl_cell9.db)=0
.ic v(xsl_cell10.d)=0 v(xsl_cell10.db)={vdd} v(xsl_cell11.d)={vdd} v(xsl_cell11.db)=0
.ic v(xsl_cell12.d)=0 v(xsl_cell12.db)={vdd} v(xsl_cell13.d)={vdd} v(xsl_cell13.db)=0
.ic v(xsl_cell14.d)=0 v(xsl_cell14.db)={vdd} v(xsl_cell15.d)={vdd} v(xsl_cell15.db)=0

* the rest of the eval net: 15 drivers with key 0 and 16 match-line blocks
Xeval_drv1 0 eval eval_sl1_1 eval_sl0_1 load_vddv vdd 0 ninta_sldrv
Xeval_drv2 0 eval eval_sl1_2 eval_sl0_2 load_vddv vdd 0 ninta_sldrv
Xeval_drv3 0 eval eval_sl1_3 eval_sl0_3 load_vddv vdd 0 ninta_sldrv
Xeval_drv4 0 eval eval_sl1_4 eval_sl0_4 load_vddv vdd 0 ninta_sldrv
Xeval_drv5 0 eval eval_sl1_5 eval_sl0_5 load_vddv vdd 0 ninta_sldrv
Xeval_drv6 0 eval eval_sl1_6 eval_sl0_6 load_vddv vdd 0 ninta_sldrv
Xeval_drv7 0 eval eval_sl1_7 eval_sl0_7 load_vddv vdd 0 ninta_sldrv
Xeval_drv8 0 eval eval_sl1_8 eval_sl0_8 load_vddv vdd 0 ninta_sldrv
Xeval_drv9 0 eval eval_sl1_9 eval_sl0_9 load_vddv vdd 0 ninta_sldrv
Xeval_drv10 0 eval eval_sl1_10 eval_sl0_10 load_vddv vdd 0 ninta_sldrv
Xeval_drv11 0 eval eval_sl1_11 eval_sl0_11 load_vddv vdd 0 ninta_sldrv
Xeval_drv12 0 eval eval_sl1_12 eval_sl0_12 load_vddv vdd 0 ninta_sldrv
Xeval_drv13 0 eval eval_sl1_13 eval_sl0_13 load_vddv vdd 0 ninta_sldrv
Xeval_drv14 0 eval eval_sl1_14 eval_sl0_14 load_vddv vdd 0 ninta_sldrv
Xeval_drv15 0 eval eval_sl1_15 eval_sl0_15 load_vddv vdd 0 ninta_sldrv
Xeval_mlsa0 0 eval eval_match0 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa1 0 eval eval_match1 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa2 0 eval eval_match2 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa3 0 eval eval_match3 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa4 0 eval eval_match4 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa5 0 eval eval_match5 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa6 0 eval eval_match6 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa7 0 eval eval_match7 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa8 0 eval eval_match8 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa9 0 eval eval_match9 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa10 0 eval eval_match10 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa11 0 eval eval_match11 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa12 0 eval eval_match12 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa13 0 eval eval_match13 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa14 0 eval eval_match14 load_vddv vdd 0 ninta_mlsa
Xeval_mlsa15 0 eval eval_match15 load_vddv vdd 0 ninta_mlsa

* match-line charge: 16 matched cells and the sense, line driven by a fast ramp
Vcharge charge 0 pwl(0 0 14n 0 14.2n {vdd})
Vcharge_vddv charge_vddv 0 {vdd}
Ccharge_wire charge 0 {c_ml_wire}
Xcharge_sense charge vdd charge_match charge_vddv vdd 0 ninta_mlsa
Xcharge_out charge_in charge_match vdd 0 sg13g2_buf_1
Ccharge_match charge_match 0 {c_match_wire}
Xcharge_cell0 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell1 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell2 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell3 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell4 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell5 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell6 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell7 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell8 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell9 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell10 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell11 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell12 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell13 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell14 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
Xcharge_cell15 0 0 0 vdd 0 charge vdd charge_vddv 0 ninta_cell
.ic v(xcharge_cell0.d)=0 v(xcharge_cell0.db)={vdd} v(xcharge_cell1.d)=0 v(xcharge_cell1.db)={vdd} v(xcharge_cell2.d)=0 v(xcharge_cell2.db)={vdd} v(xcharge_cell3.d)=0 v(xcharge_cell3.db)={vdd}
.ic v(xcharge_cell4.d)=0 v(xcharge_cell4.db)={vdd} v(xcharge_cell5.d)=0 v(xcharge_cell5.db)={vdd} v(xcharge_cell6.d)=0 v(xcharge_cell6.db)={vdd} v(xcharge_cell7.d)=0 v(xcharge_cell7.db)={vdd}
.ic v(xcharge_cell8.d)=0 v(xcharge_cell8.db)={vdd} v(xcharge_cell9.d)=0 v(xcharge_cell9.db)={vdd} v(xcharge_cell10.d)=0 v(xcharge_cell10.db)={vdd} v(xcharge_cell11.d)=0 v(xcharge_cell11.db)={vdd}
.ic v(xcharge_cell12.d)=0 v(xcharge_cell12.db)={vdd} v(xcharge_cell13.d)=0 v(xcharge_cell13.db)={vdd} v(xcharge_cell14.d)=0 v(xcharge_cell14.db)={vdd} v(xcharge_cell15.d)=0 v(xcharge_cell15.db)={vdd}

* sense: one mismatched bit, search lines stepped after the discharge is released
* A second block holds a matched line, so that its supply gives the fixed part of a row's energy.
Vsense_eval sense_eval 0 pulse(0 {vdd} 2n 0.1n 0.1n 9.9n 40n)
Vstep_low step_low 0 pulse({vdd} 0 2.4n 50p 50p 9.6n 40n)

* missed row, bit 15 stores 1
Vmiss_cells_vddv miss_cells_vddv 0 {vdd}
Vmiss_sense_vddv miss_sense_vddv 0 {vdd}
Cmiss_wire miss_ml 0 {c_ml_wire - c_ml_sl}
Cmiss_falling miss_ml step_low {c_ml_sl/2}
Cmiss_resting miss_ml vdd {c_ml_sl/2}
Xmiss_sense miss_ml sense_eval miss_match miss_sense_vddv vdd 0 ninta_mlsa
Xmiss_out miss_in miss_match vdd 0 sg13g2_buf_1
Cmiss_match miss_match 0 {c_match_wire}
Xmiss_cell0 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell1 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell2 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell3 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell4 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell5 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell6 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell7 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell8 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell9 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell10 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell11 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell12 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell13 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell14 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
Xmiss_cell15 0 0 0 vdd step_low miss_ml vdd miss_cells_vddv 0 ninta_cell
.ic v(xmiss_cell0.d)=0 v(xmiss_cell0.db)={vdd} v(xmiss_cell1.d)=0 v(xmiss_cell1.db)={vdd} v(xmiss_cell2.d)=0 v(xmiss_cell2.db)={vdd} v(xmiss_cell3.d)=0 v(xmiss_cell3.db)={vdd}
.ic v(xmiss_cell4.d)=0 v(xmiss_cell4.db)={vdd} v(xmiss_cell5.d)=0 v(xmiss_cell5.db)={vdd} v(xmiss_cell6.d)=0 v(xmiss_cell6.db)={vdd} v(xmiss_cell7.d)=0 v(xmiss_cell7.db)={vdd}
.ic v(xmiss_cell8.d)=0 v(xmiss_cell8.db)={vdd} v(xmiss_cell9.d)=0 v(xmiss_cell9.db)={vdd} v(xmiss_cell10.d)=0 v(xmiss_cell10.db)={vdd} v(xmiss_cell11.d)=0 v(xmiss_cell11.db)={vdd}
.ic v(xmiss_cell12.d)=0 v(xmiss_cell12.db)={vdd} v(xmiss_cell13.d)=0 v(xmiss_cell13.db)={vdd} v(xmiss_cell14.d)=0 v(xmiss_cell14.db)={vdd} v(xmiss_cell15.d)={vdd} v(xmiss_cell15.db)=0

* matched row
Vhit_cells_vddv hit_cells_vddv 0 {vdd}
Vhit_sense_vddv hit_sense_vddv 0 {vdd}
Chit_wire hit_ml 0 {c_ml_wire - c_ml_sl}
Chit_falling hit_ml step_low {c_ml_sl/2}
Chit_resting hit_ml vdd {c_ml_sl/2}
Xhit_sense hit_ml sense_eval hit_match hit_sense_vddv vdd 0 ninta_mlsa
Xhit_out hit_in hit_match vdd 0 sg13g2_buf_1
Chit_match hit_match 0 {c_match_wire}
Xhit_cell0 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell1 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell2 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell3 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell4 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell5 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell6 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell7 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell8 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell9 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell10 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell11 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell12 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell13 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell14 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
Xhit_cell15 0 0 0 vdd step_low hit_ml vdd hit_cells_vddv 0 ninta_cell
.ic v(xhit_cell0.d)=0 v(xhit_cell0.db)={vdd} v(xhit_cell1.d)=0 v(xhit_cell1.db)={vdd} v(xhit_cell2.d)=0 v(xhit_cell2.db)={vdd} v(xhit_cell3.d)=0 v(xhit_cell3.db)={vdd}
.ic v(xhit_cell4.d)=0 v(xhit_cell4.db)={vdd} v(xhit_cell5.d)=0 v(xhit_cell5.db)={vdd} v(xhit_cell6.d)=0 v(xhit_cell6.db)={vdd} v(xhit_cell7.d)=0 v(xhit_cell7.db)={vdd}
.ic v(xhit_cell8.d)=0 v(xhit_cell8.db)={vdd} v(xhit_cell9.d)=0 v(xhit_cell9.db)={vdd} v(xhit_cell10.d)=0 v(xhit_cell10.db)={vdd} v(xhit_cell11.d)=0 v(xhit_cell11.db)={vdd}
.ic v(xhit_cell12.d)=0 v(xhit_cell12.db)={vdd} v(xhit_cell13.d)=0 v(xhit_cell13.db)={vdd} v(xhit_cell14.d)=0 v(xhit_cell14.db)={vdd} v(xhit_cell15.d)=0 v(xhit_cell15.db)={vdd}

.options klu

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply

* sweep the line for the branch, the keeper and the sense trip
echo "model blocks: match-line sweep"
dc Vline 0 $supply 2m
let branch = -i(vbranch) / 15
let keeper = -(i(vline) + i(vbranch))
let sense = v(xdc_sense.s)
let rail = v(dc_vddv)
wrdata model_dc.dat branch keeper sense rail

* run the sense blocks on the rail as it stands at the trip
let half = $supply / 2
meas dc rail_at_trip find v(dc_vddv) when v(xdc_sense.s)=$&half fall=1
alter vmiss_cells_vddv dc = rail_at_trip
alter vmiss_sense_vddv dc = rail_at_trip
alter vhit_cells_vddv dc = rail_at_trip
alter vhit_sense_vddv dc = rail_at_trip

* one search cycle for the driver, then the match-line ramp
echo "model blocks: transient"
tran 2p 16n 0 20p
rusage time
let sl_supply = -i(vsl_vddv)
let charge_current = -i(vcharge)
let miss_cells = -i(vmiss_cells_vddv)
let miss_sense = -i(vmiss_sense_vddv)
let hit_cells = -i(vhit_cells_vddv)
let hit_sense = -i(vhit_sense_vddv)
wrdata model_blocks.dat v(q_eval) v(eval) v(xdrv.n1) v(sl1) sl_supply v(charge) charge_current v(sense_eval) v(miss_ml) v(miss_match) v(hit_ml) v(hit_match) miss_cells miss_sense hit_cells hit_sense
.endc
.end
