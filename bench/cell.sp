Ninta cell leakage bench: a column of cells asleep
.include ../spice/ninta_cell.spice

Vdd vdd 0 {vdd}

* sleep levels: wordlines clamped, gated rail and search lines discharged
Vwl wl 0 0
Vvddv vddv 0 0
Vsl1 sl1 0 0
Vsl0 sl0 0 0
Vml ml 0 0

* a column of 16 cells on floating bitlines, half holding a one
Xcell0 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell1 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell2 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell3 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell4 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell5 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell6 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell7 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell8 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell9 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell10 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell11 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell12 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell13 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell14 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Xcell15 wl bl blb sl1 sl0 ml vdd vddv 0 ninta_cell
Cbl bl 0 11f
Cblb blb 0 11f
.ic v(xcell0.d)={vdd} v(xcell0.db)=0 v(xcell1.d)={vdd} v(xcell1.db)=0
.ic v(xcell2.d)={vdd} v(xcell2.db)=0 v(xcell3.d)={vdd} v(xcell3.db)=0
.ic v(xcell4.d)={vdd} v(xcell4.db)=0 v(xcell5.d)={vdd} v(xcell5.db)=0
.ic v(xcell6.d)={vdd} v(xcell6.db)=0 v(xcell7.d)={vdd} v(xcell7.db)=0
.ic v(xcell8.d)=0 v(xcell8.db)={vdd} v(xcell9.d)=0 v(xcell9.db)={vdd}
.ic v(xcell10.d)=0 v(xcell10.db)={vdd} v(xcell11.d)=0 v(xcell11.db)={vdd}
.ic v(xcell12.d)=0 v(xcell12.db)={vdd} v(xcell13.d)=0 v(xcell13.db)={vdd}
.ic v(xcell14.d)=0 v(xcell14.db)={vdd} v(xcell15.d)=0 v(xcell15.db)={vdd}

* one more cell with its bitlines held at VSS, the worst bias for its access devices
Vbl_low bl_low 0 0
Vdd_low vdd_low 0 {vdd}
Xlow wl bl_low bl_low sl1 sl0 ml vdd_low vddv 0 ninta_cell
.ic v(xlow.d)={vdd} v(xlow.db)=0

.tran 1n 400n 0 10n

.control
run
rusage time
meas tran column avg i(vdd) from=200n to=400n
meas tran low avg i(vdd_low) from=200n to=400n
let leakage_na = -column * 1e9 / 16
let low_bitline_na = -low * 1e9
echo "leakage_na = $&leakage_na"
echo "low_bitline_na = $&low_bitline_na"
.endc
.end
