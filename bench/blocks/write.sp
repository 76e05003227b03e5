* ninta_write block testbench
.include ../../spice/ninta_write.spice
.include ../../spice/ninta_cell.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* model one entry of 16 cells with its wordline and bitline wire, holding 5555
* The wire loads are the extracted row's, 21 fF of wordline at the 3.25 um pitch of
* the binary cell, stretched to 28.4 fF for the 4.4 um ternary cell, and 1.3 fF on each
* of the four bitlines.
.subckt entry wl blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13
+ blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11
+ blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11
+ bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on vddv vss
Xc0 wl blx0 blxb0 bly0 blyb0 vddv vddv vss vdd_on vddv vss ninta_cell
Xc1 wl blx1 blxb1 bly1 blyb1 vddv vddv vss vdd_on vddv vss ninta_cell
Xc2 wl blx2 blxb2 bly2 blyb2 vddv vddv vss vdd_on vddv vss ninta_cell
Xc3 wl blx3 blxb3 bly3 blyb3 vddv vddv vss vdd_on vddv vss ninta_cell
Xc4 wl blx4 blxb4 bly4 blyb4 vddv vddv vss vdd_on vddv vss ninta_cell
Xc5 wl blx5 blxb5 bly5 blyb5 vddv vddv vss vdd_on vddv vss ninta_cell
Xc6 wl blx6 blxb6 bly6 blyb6 vddv vddv vss vdd_on vddv vss ninta_cell
Xc7 wl blx7 blxb7 bly7 blyb7 vddv vddv vss vdd_on vddv vss ninta_cell
Xc8 wl blx8 blxb8 bly8 blyb8 vddv vddv vss vdd_on vddv vss ninta_cell
Xc9 wl blx9 blxb9 bly9 blyb9 vddv vddv vss vdd_on vddv vss ninta_cell
Xc10 wl blx10 blxb10 bly10 blyb10 vddv vddv vss vdd_on vddv vss ninta_cell
Xc11 wl blx11 blxb11 bly11 blyb11 vddv vddv vss vdd_on vddv vss ninta_cell
Xc12 wl blx12 blxb12 bly12 blyb12 vddv vddv vss vdd_on vddv vss ninta_cell
Xc13 wl blx13 blxb13 bly13 blyb13 vddv vddv vss vdd_on vddv vss ninta_cell
Xc14 wl blx14 blxb14 bly14 blyb14 vddv vddv vss vdd_on vddv vss ninta_cell
Xc15 wl blx15 blxb15 bly15 blyb15 vddv vddv vss vdd_on vddv vss ninta_cell
Cwl wl vss 28.4f
Cblx0 blx0 vss 1.3f
Cblxb0 blxb0 vss 1.3f
Cbly0 bly0 vss 1.3f
Cblyb0 blyb0 vss 1.3f
Cblx1 blx1 vss 1.3f
Cblxb1 blxb1 vss 1.3f
Cbly1 bly1 vss 1.3f
Cblyb1 blyb1 vss 1.3f
Cblx2 blx2 vss 1.3f
Cblxb2 blxb2 vss 1.3f
Cbly2 bly2 vss 1.3f
Cblyb2 blyb2 vss 1.3f
Cblx3 blx3 vss 1.3f
Cblxb3 blxb3 vss 1.3f
Cbly3 bly3 vss 1.3f
Cblyb3 blyb3 vss 1.3f
Cblx4 blx4 vss 1.3f
Cblxb4 blxb4 vss 1.3f
Cbly4 bly4 vss 1.3f
Cblyb4 blyb4 vss 1.3f
Cblx5 blx5 vss 1.3f
Cblxb5 blxb5 vss 1.3f
Cbly5 bly5 vss 1.3f
Cblyb5 blyb5 vss 1.3f
Cblx6 blx6 vss 1.3f
Cblxb6 blxb6 vss 1.3f
Cbly6 bly6 vss 1.3f
Cblyb6 blyb6 vss 1.3f
Cblx7 blx7 vss 1.3f
Cblxb7 blxb7 vss 1.3f
Cbly7 bly7 vss 1.3f
Cblyb7 blyb7 vss 1.3f
Cblx8 blx8 vss 1.3f
Cblxb8 blxb8 vss 1.3f
Cbly8 bly8 vss 1.3f
Cblyb8 blyb8 vss 1.3f
Cblx9 blx9 vss 1.3f
Cblxb9 blxb9 vss 1.3f
Cbly9 bly9 vss 1.3f
Cblyb9 blyb9 vss 1.3f
Cblx10 blx10 vss 1.3f
Cblxb10 blxb10 vss 1.3f
Cbly10 bly10 vss 1.3f
Cblyb10 blyb10 vss 1.3f
Cblx11 blx11 vss 1.3f
Cblxb11 blxb11 vss 1.3f
Cbly11 bly11 vss 1.3f
Cblyb11 blyb11 vss 1.3f
Cblx12 blx12 vss 1.3f
Cblxb12 blxb12 vss 1.3f
Cbly12 bly12 vss 1.3f
Cblyb12 blyb12 vss 1.3f
Cblx13 blx13 vss 1.3f
Cblxb13 blxb13 vss 1.3f
Cbly13 bly13 vss 1.3f
Cblyb13 blyb13 vss 1.3f
Cblx14 blx14 vss 1.3f
Cblxb14 blxb14 vss 1.3f
Cbly14 bly14 vss 1.3f
Cblyb14 blyb14 vss 1.3f
Cblx15 blx15 vss 1.3f
Cblxb15 blxb15 vss 1.3f
Cbly15 bly15 vss 1.3f
Cblyb15 blyb15 vss 1.3f
.ic v(xc0.x)={vdd} v(xc0.xb)=0 v(xc0.y)=0 v(xc0.yb)={vdd} v(xc1.x)=0 v(xc1.xb)={vdd} v(xc1.y)={vdd} v(xc1.yb)=0
.ic v(xc2.x)={vdd} v(xc2.xb)=0 v(xc2.y)=0 v(xc2.yb)={vdd} v(xc3.x)=0 v(xc3.xb)={vdd} v(xc3.y)={vdd} v(xc3.yb)=0
.ic v(xc4.x)={vdd} v(xc4.xb)=0 v(xc4.y)=0 v(xc4.yb)={vdd} v(xc5.x)=0 v(xc5.xb)={vdd} v(xc5.y)={vdd} v(xc5.yb)=0
.ic v(xc6.x)={vdd} v(xc6.xb)=0 v(xc6.y)=0 v(xc6.yb)={vdd} v(xc7.x)=0 v(xc7.xb)={vdd} v(xc7.y)={vdd} v(xc7.yb)=0
.ic v(xc8.x)={vdd} v(xc8.xb)=0 v(xc8.y)=0 v(xc8.yb)={vdd} v(xc9.x)=0 v(xc9.xb)={vdd} v(xc9.y)={vdd} v(xc9.yb)=0
.ic v(xc10.x)={vdd} v(xc10.xb)=0 v(xc10.y)=0 v(xc10.yb)={vdd} v(xc11.x)=0 v(xc11.xb)={vdd} v(xc11.y)={vdd} v(xc11.yb)=0
.ic v(xc12.x)={vdd} v(xc12.xb)=0 v(xc12.y)=0 v(xc12.yb)={vdd} v(xc13.x)=0 v(xc13.xb)={vdd} v(xc13.y)={vdd} v(xc13.yb)=0
.ic v(xc14.x)={vdd} v(xc14.xb)=0 v(xc14.y)=0 v(xc14.yb)={vdd} v(xc15.x)=0 v(xc15.xb)={vdd} v(xc15.y)={vdd} v(xc15.yb)=0
.ends entry

* reduce an entry that is never written to its access devices and wire, storing 1s
.subckt entry_load wl blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12
+ blx13 blx14 blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10
+ blxb11 blxb12 blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10
+ bly11 bly12 bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9
+ blyb10 blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on vss
XMAX0 blx0 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB0 blxb0 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY0 bly0 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB0 blyb0 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX1 blx1 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB1 blxb1 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY1 bly1 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB1 blyb1 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX2 blx2 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB2 blxb2 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY2 bly2 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB2 blyb2 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX3 blx3 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB3 blxb3 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY3 bly3 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB3 blyb3 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX4 blx4 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB4 blxb4 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY4 bly4 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB4 blyb4 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX5 blx5 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB5 blxb5 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY5 bly5 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB5 blyb5 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX6 blx6 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB6 blxb6 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY6 bly6 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB6 blyb6 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX7 blx7 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB7 blxb7 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY7 bly7 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB7 blyb7 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX8 blx8 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB8 blxb8 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY8 bly8 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB8 blyb8 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX9 blx9 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB9 blxb9 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY9 bly9 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB9 blyb9 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX10 blx10 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB10 blxb10 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY10 bly10 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB10 blyb10 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX11 blx11 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB11 blxb11 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY11 bly11 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB11 blyb11 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX12 blx12 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB12 blxb12 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY12 bly12 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB12 blyb12 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX13 blx13 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB13 blxb13 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY13 bly13 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB13 blyb13 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX14 blx14 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB14 blxb14 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY14 bly14 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB14 blyb14 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAX15 blx15 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
XMAXB15 blxb15 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAY15 bly15 wl vss vss sg13_lv_nmos w=0.15u l=0.13u
XMAYB15 blyb15 wl vdd_on vss sg13_lv_nmos w=0.15u l=0.13u
Cwl wl vss 28.4f
Cblx0 blx0 vss 1.3f
Cblxb0 blxb0 vss 1.3f
Cbly0 bly0 vss 1.3f
Cblyb0 blyb0 vss 1.3f
Cblx1 blx1 vss 1.3f
Cblxb1 blxb1 vss 1.3f
Cbly1 bly1 vss 1.3f
Cblyb1 blyb1 vss 1.3f
Cblx2 blx2 vss 1.3f
Cblxb2 blxb2 vss 1.3f
Cbly2 bly2 vss 1.3f
Cblyb2 blyb2 vss 1.3f
Cblx3 blx3 vss 1.3f
Cblxb3 blxb3 vss 1.3f
Cbly3 bly3 vss 1.3f
Cblyb3 blyb3 vss 1.3f
Cblx4 blx4 vss 1.3f
Cblxb4 blxb4 vss 1.3f
Cbly4 bly4 vss 1.3f
Cblyb4 blyb4 vss 1.3f
Cblx5 blx5 vss 1.3f
Cblxb5 blxb5 vss 1.3f
Cbly5 bly5 vss 1.3f
Cblyb5 blyb5 vss 1.3f
Cblx6 blx6 vss 1.3f
Cblxb6 blxb6 vss 1.3f
Cbly6 bly6 vss 1.3f
Cblyb6 blyb6 vss 1.3f
Cblx7 blx7 vss 1.3f
Cblxb7 blxb7 vss 1.3f
Cbly7 bly7 vss 1.3f
Cblyb7 blyb7 vss 1.3f
Cblx8 blx8 vss 1.3f
Cblxb8 blxb8 vss 1.3f
Cbly8 bly8 vss 1.3f
Cblyb8 blyb8 vss 1.3f
Cblx9 blx9 vss 1.3f
Cblxb9 blxb9 vss 1.3f
Cbly9 bly9 vss 1.3f
Cblyb9 blyb9 vss 1.3f
Cblx10 blx10 vss 1.3f
Cblxb10 blxb10 vss 1.3f
Cbly10 bly10 vss 1.3f
Cblyb10 blyb10 vss 1.3f
Cblx11 blx11 vss 1.3f
Cblxb11 blxb11 vss 1.3f
Cbly11 bly11 vss 1.3f
Cblyb11 blyb11 vss 1.3f
Cblx12 blx12 vss 1.3f
Cblxb12 blxb12 vss 1.3f
Cbly12 bly12 vss 1.3f
Cblyb12 blyb12 vss 1.3f
Cblx13 blx13 vss 1.3f
Cblxb13 blxb13 vss 1.3f
Cbly13 bly13 vss 1.3f
Cblyb13 blyb13 vss 1.3f
Cblx14 blx14 vss 1.3f
Cblxb14 blxb14 vss 1.3f
Cbly14 bly14 vss 1.3f
Cblyb14 blyb14 vss 1.3f
Cblx15 blx15 vss 1.3f
Cblxb15 blxb15 vss 1.3f
Cbly15 bly15 vss 1.3f
Cblyb15 blyb15 vss 1.3f
.ends entry_load

* supply vdd_on, and let vddv collapse and ramp back twice at the end
* The supply node is not named vdd, because ngspice 45 wraps a node named like a parameter
* in braces once it stands past the hundredth node of a subcircuit call, as it does on
* the write block.
Vvdd vdd_on 0 {vdd}
Vvddv vddv 0 pwl(0 {vdd} 35n {vdd} 36n 0 40n 0 45n {vdd} 50n {vdd} 51n 0 55n 0 60n {vdd})

* drive wl_en and clamp through kit buffers as sequencer outputs
* raise clamp at 34 ns and hold wl_en high through the first vddv ramp
Vwl_en wl_en_in 0 pwl(0 0 4n 0 4.05n {vdd} 9n {vdd} 9.05n 0 15n 0 15.05n {vdd} 20n {vdd}
+ 20.05n 0 26n 0 26.05n {vdd} 31n {vdd} 31.05n 0 37n 0 37.05n {vdd} 52n {vdd} 52.05n 0)
Xbwl_en wl_en wl_en_in vdd_on 0 sg13g2_buf_2
Vclamp clamp_in 0 pwl(0 0 34n 0 34.05n {vdd})
Xbclamp clamp clamp_in vdd_on 0 sg13g2_buf_2

* address entry 5, then 10, then 5 again
Va02 a02_in 0 pwl(0 0 1n 0 1.05n {vdd} 12n {vdd} 12.05n 0 23n 0 23.05n {vdd})
Va13 a13_in 0 pwl(0 0 12n 0 12.05n {vdd} 23n {vdd} 23.05n 0)
Xba0 a0 a02_in vdd_on 0 sg13g2_buf_1
Xba1 a1 a13_in vdd_on 0 sg13g2_buf_1
Xba2 a2 a02_in vdd_on 0 sg13g2_buf_1
Xba3 a3 a13_in vdd_on 0 sg13g2_buf_1

* write aaaa to entry 5, the ternary word to entry 10, then 5555 back to entry 5
* Entry 10 gets data abA0 under mask 010f: bits 0 to 3 don't care, bit 8 with data and
* mask both set, which matches no key, and the rest binary.
Vd0 d0_in 0 pwl(0 0 1n 0 1.05n {vdd} 12n {vdd} 12.05n 0)
Vd1 d1_in 0 pwl(0 0 1n 0 1.05n {vdd} 23n {vdd} 23.05n 0)
Vd2 d2_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 23n 0 23.05n {vdd})
Vd3 d3_in 0 pwl(0 {vdd} 1n {vdd} 1.05n 0 12n 0 12.05n {vdd})
Xbd0 d0 d2_in vdd_on 0 sg13g2_buf_1
Xbd1 d1 d0_in vdd_on 0 sg13g2_buf_1
Xbd2 d2 d2_in vdd_on 0 sg13g2_buf_1
Xbd3 d3 d0_in vdd_on 0 sg13g2_buf_1
Xbd4 d4 d2_in vdd_on 0 sg13g2_buf_1
Xbd5 d5 d1_in vdd_on 0 sg13g2_buf_1
Xbd6 d6 d2_in vdd_on 0 sg13g2_buf_1
Xbd7 d7 d1_in vdd_on 0 sg13g2_buf_1
Xbd8 d8 d3_in vdd_on 0 sg13g2_buf_1
Xbd9 d9 d1_in vdd_on 0 sg13g2_buf_1
Xbd10 d10 d2_in vdd_on 0 sg13g2_buf_1
Xbd11 d11 d1_in vdd_on 0 sg13g2_buf_1
Xbd12 d12 d2_in vdd_on 0 sg13g2_buf_1
Xbd13 d13 d1_in vdd_on 0 sg13g2_buf_1
Xbd14 d14 d2_in vdd_on 0 sg13g2_buf_1
Xbd15 d15 d1_in vdd_on 0 sg13g2_buf_1
Vm1 m1_in 0 pwl(0 0 12n 0 12.05n {vdd} 23n {vdd} 23.05n 0)
Xbmask0 mask0 m1_in vdd_on 0 sg13g2_buf_1
Xbmask1 mask1 m1_in vdd_on 0 sg13g2_buf_1
Xbmask2 mask2 m1_in vdd_on 0 sg13g2_buf_1
Xbmask3 mask3 m1_in vdd_on 0 sg13g2_buf_1
Xbmask4 mask4 0 vdd_on 0 sg13g2_buf_1
Xbmask5 mask5 0 vdd_on 0 sg13g2_buf_1
Xbmask6 mask6 0 vdd_on 0 sg13g2_buf_1
Xbmask7 mask7 0 vdd_on 0 sg13g2_buf_1
Xbmask8 mask8 m1_in vdd_on 0 sg13g2_buf_1
Xbmask9 mask9 0 vdd_on 0 sg13g2_buf_1
Xbmask10 mask10 0 vdd_on 0 sg13g2_buf_1
Xbmask11 mask11 0 vdd_on 0 sg13g2_buf_1
Xbmask12 mask12 0 vdd_on 0 sg13g2_buf_1
Xbmask13 mask13 0 vdd_on 0 sg13g2_buf_1
Xbmask14 mask14 0 vdd_on 0 sg13g2_buf_1
Xbmask15 mask15 0 vdd_on 0 sg13g2_buf_1

* connect the block under test
Xdut wl_en a0 a1 a2 a3 d0 d1 d2 d3 d4 d5 d6 d7 d8 d9 d10 d11 d12 d13 d14 d15 mask0 mask1
+ mask2 mask3 mask4 mask5 mask6 mask7 mask8 mask9 mask10 mask11 mask12 mask13 mask14 mask15
+ clamp wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15 blx0 blx1 blx2
+ blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14 blx15 blxb0 blxb1 blxb2
+ blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12 blxb13 blxb14 blxb15 bly0
+ bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12 bly13 bly14 bly15 blyb0
+ blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10 blyb11 blyb12 blyb13 blyb14
+ blyb15 vddv vdd_on 0 ninta_write

* load it with the array, entries 5 and 10 in full
Xr0 wl0 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr1 wl1 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr2 wl2 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr3 wl3 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr4 wl4 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr5 wl5 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on vddv 0 entry
Xr6 wl6 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr7 wl7 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr8 wl8 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr9 wl9 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr10 wl10 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on vddv 0 entry
Xr11 wl11 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr12 wl12 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr13 wl13 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr14 wl14 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load
Xr15 wl15 blx0 blx1 blx2 blx3 blx4 blx5 blx6 blx7 blx8 blx9 blx10 blx11 blx12 blx13 blx14
+ blx15 blxb0 blxb1 blxb2 blxb3 blxb4 blxb5 blxb6 blxb7 blxb8 blxb9 blxb10 blxb11 blxb12
+ blxb13 blxb14 blxb15 bly0 bly1 bly2 bly3 bly4 bly5 bly6 bly7 bly8 bly9 bly10 bly11 bly12
+ bly13 bly14 bly15 blyb0 blyb1 blyb2 blyb3 blyb4 blyb5 blyb6 blyb7 blyb8 blyb9 blyb10
+ blyb11 blyb12 blyb13 blyb14 blyb15 vdd_on 0 entry_load

.options method=gear reltol=1e-4 noinit

.control
save vdd_on wl_en wl0 wl1 wl2 wl3 wl4 wl5 wl6 wl7 wl8 wl9 wl10 wl11 wl12 wl13 wl14 wl15
save xr5.xc0.x xr5.xc0.xb xr5.xc0.y xr5.xc0.yb xr5.xc1.x xr5.xc1.xb xr5.xc1.y xr5.xc1.yb
save xr5.xc2.x xr5.xc2.xb xr5.xc2.y xr5.xc2.yb xr5.xc3.x xr5.xc3.xb xr5.xc3.y xr5.xc3.yb
save xr5.xc4.x xr5.xc4.xb xr5.xc4.y xr5.xc4.yb xr5.xc5.x xr5.xc5.xb xr5.xc5.y xr5.xc5.yb
save xr5.xc6.x xr5.xc6.xb xr5.xc6.y xr5.xc6.yb xr5.xc7.x xr5.xc7.xb xr5.xc7.y xr5.xc7.yb
save xr5.xc8.x xr5.xc8.xb xr5.xc8.y xr5.xc8.yb xr5.xc9.x xr5.xc9.xb xr5.xc9.y xr5.xc9.yb
save xr5.xc10.x xr5.xc10.xb xr5.xc10.y xr5.xc10.yb xr5.xc11.x xr5.xc11.xb xr5.xc11.y
save xr5.xc11.yb xr5.xc12.x xr5.xc12.xb xr5.xc12.y xr5.xc12.yb xr5.xc13.x xr5.xc13.xb
save xr5.xc13.y xr5.xc13.yb xr5.xc14.x xr5.xc14.xb xr5.xc14.y xr5.xc14.yb xr5.xc15.x
save xr5.xc15.xb xr5.xc15.y xr5.xc15.yb xr10.xc0.x xr10.xc0.xb xr10.xc0.y xr10.xc0.yb
save xr10.xc1.x xr10.xc1.xb xr10.xc1.y xr10.xc1.yb xr10.xc2.x xr10.xc2.xb xr10.xc2.y
save xr10.xc2.yb xr10.xc3.x xr10.xc3.xb xr10.xc3.y xr10.xc3.yb xr10.xc4.x xr10.xc4.xb
save xr10.xc4.y xr10.xc4.yb xr10.xc5.x xr10.xc5.xb xr10.xc5.y xr10.xc5.yb xr10.xc6.x
save xr10.xc6.xb xr10.xc6.y xr10.xc6.yb xr10.xc7.x xr10.xc7.xb xr10.xc7.y xr10.xc7.yb
save xr10.xc8.x xr10.xc8.xb xr10.xc8.y xr10.xc8.yb xr10.xc9.x xr10.xc9.xb xr10.xc9.y
save xr10.xc9.yb xr10.xc10.x xr10.xc10.xb xr10.xc10.y xr10.xc10.yb xr10.xc11.x xr10.xc11.xb
save xr10.xc11.y xr10.xc11.yb xr10.xc12.x xr10.xc12.xb xr10.xc12.y xr10.xc12.yb xr10.xc13.x
save xr10.xc13.xb xr10.xc13.y xr10.xc13.yb xr10.xc14.x xr10.xc14.xb xr10.xc14.y xr10.xc14.yb
save xr10.xc15.x xr10.xc15.xb xr10.xc15.y xr10.xc15.yb
echo "running write bench: three writes, one of them ternary, two vddv ramps under the clamp"
* A step limit of 0.1 ns gave every figure within 0.3% of a run with 20 ps steps at
* ss_cold, in a third of the time
tran 20p 65n 0 0.1n
rusage time
echo "measuring"
let supply = v(vdd_on)[0]
let half = supply/2

* X and Y of entries 5 and 10, bit 0 first, at the start and after each write
compose c0_x5 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose c0_y5 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose c0_x10 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose c0_y10 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose c1_x5 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose c1_y5 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose c1_x10 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose c1_y10 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose c2_x5 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose c2_y5 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose c2_x10 values 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1
compose c2_y10 values 1 1 1 1 1 0 1 0 0 0 1 0 1 0 1 0
compose c3_x5 values 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0
compose c3_y5 values 0 1 0 1 0 1 0 1 0 1 0 1 0 1 0 1
compose c3_x10 values 1 1 1 1 0 1 0 1 0 1 0 1 0 1 0 1
compose c3_y10 values 1 1 1 1 1 0 1 0 0 0 1 0 1 0 1 0

* preset each figure to a failing value, because a failed measure keeps the old one
let rise1 = 1
let rise2 = 1
let rise3 = 1
let fall_wl = 1

* measure the wordline edges of entry 5, entry 10 and entry 5
meas tran rise1 trig v(wl_en) val=$&half rise=1 targ v(wl5) val=$&half rise=1
meas tran rise2 trig v(wl_en) val=$&half rise=2 targ v(wl10) val=$&half rise=1
meas tran rise3 trig v(wl_en) val=$&half rise=3 targ v(wl5) val=$&half rise=2
meas tran fall_wl trig v(wl_en) val=$&half fall=1 targ v(wl5) val=$&half fall=1
let wl_rise_ns = 1e9*max(max(rise1, rise2), rise3)
let wl_fall_ns = 1e9*fall_wl

* time each latch that a write flips, from wl_en rising until both its nodes pass
* mid-rail, 0 over 1 and 1 over 0
let slowest = 0
let flips = 0
foreach write 1 2 3
  let start = 1
  meas tran start when v(wl_en)=$&half rise=$write
  let previous = $write - 1
  set previous = "$&previous"
  foreach entry 5 10
    foreach latch x y
      let before = c$previous``_$latch$entry
      let after = c$write``_$latch$entry
      foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        if before[$cell] <> after[$cell]
          let node = 1
          let inverse = 1
          meas tran node when v(xr$entry``.xc$cell``.$latch)=$&half cross=1 td=$&start
          meas tran inverse when v(xr$entry``.xc$cell``.$latch``b)=$&half cross=1 td=$&start
          let slowest = max(slowest, max(node, inverse) - start)
          let flips = flips + 1
        end
      end
    end
  end
end
let write_ns = 1e9*slowest

* check both latches of every cell of both entries after each write, and at the end
* once vddv has ramped twice under the clamp
compose check_at values 11n 22n 33n 64.9n
compose check_state values 1 2 3 3
let wrong = 0
foreach check 0 1 2 3
  let when = check_at[$check]
  let state = check_state[$check]
  set state = "$&state"
  foreach entry 5 10
    foreach latch x y
      let expected = c$state``_$latch$entry
      foreach cell 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
        let level = -1
        let inverse = -1
        meas tran level find v(xr$entry``.xc$cell``.$latch) at=$&when
        meas tran inverse find v(xr$entry``.xc$cell``.$latch``b) at=$&when
        if expected[$cell] > 0.5
          let bad = (level lt 0.9*supply) or (inverse gt 0.1*supply)
        else
          let bad = (level gt 0.1*supply) or (inverse lt 0.9*supply)
        end
        if bad
          echo "entry $entry cell $cell latch $latch wrong at $&when s"
          let wrong = wrong + 1
        end
      end
    end
  end
end

* fail the write figure on a wrong latch or a write that flipped too few
if (wrong > 0) | (flips <> 91)
  echo "$&wrong latches wrong, $&flips flips timed"
  let write_ns = 99
end

* watch the unselected wordlines through the writes and address changes
let other_wl = 0
foreach row 0 1 2 3 4 6 7 8 9 11 12 13 14 15
  let peak = 1
  meas tran peak max v(wl$row) from=0 to=33n
  let other_wl = max(other_wl, peak)
end
let peak = 1
meas tran peak max v(wl5) from=11n to=23n
let other_wl = max(other_wl, peak)
let peak = 1
meas tran peak max v(wl10) from=0 to=12n
let other_wl = max(other_wl, peak)
let peak = 1
meas tran peak max v(wl10) from=22n to=33n
let other_wl = max(other_wl, peak)
let other_wl_mv = 1e3*other_wl

* watch every wordline while vddv ramps under the clamp, wl_en high then low
let clamped = 0
foreach row 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  let peak = 1
  meas tran peak max v(wl$row) from=34n to=65n
  let clamped = max(clamped, peak)
end
let wl_clamp_mv = 1e3*clamped

* fail every figure if the transient stopped short, because max over a missing window reads 0
if vecmax(time) < 64.9e-9
  echo "transient stopped short"
  let wl_rise_ns = 1e9
  let wl_fall_ns = 1e9
  let write_ns = 99
  let other_wl_mv = 1e3
  let wl_clamp_mv = 1e3
end

print wl_rise_ns
print wl_fall_ns
print write_ns
print other_wl_mv
print wl_clamp_mv
.endc
.end
