Ninta model bench, compare branch, keeper and sense at a forced match-line level

* The gated rail is held at rail, its mean level while the slice's missed rows rise,
* set by measure/model.py from slice.sp.
Vdd vdd 0 {vdd}
Vrail dc_vddv 0 {rail}

* one open compare branch, its data device written to 0 through the access devices
Vline line 0 0
Vbranch line branch 0
Xbranch vdd 0 vdd vdd 0 0 vdd branch vdd dc_vddv 0 ninta_cell

* keeper and sense on the same line
Xsense line vdd dc_match dc_vddv vdd 0 ninta_mlsa

.options klu

.control
set wr_singlescale
set wr_vecnames
op
let supply = v(vdd)
set supply = $&supply
echo "model dc: match-line sweep"
dc Vline 0 $supply 2m
rusage time
let branch = -i(vbranch)
let keeper = -(i(vline) + i(vbranch))
let sense = v(xsense.s)
let rail = v(dc_vddv)
wrdata model_dc.dat branch keeper sense rail
.endc
.end
