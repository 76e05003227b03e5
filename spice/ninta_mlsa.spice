* ninta_mlsa match-line discharge, half-keeper and sense
.subckt ninta_mlsa ml eval match vddv vdd vss

* delayed eval for a late discharge release
* long channels set about a nanosecond, so the discharge waits for the search lines to rise
XMDP1 e1 eval vddv vdd sg13_lv_pmos w=0.15u l=0.5u
XMDN1 e1 eval vss vss sg13_lv_nmos w=0.15u l=0.5u
XMDP2 e2 e1 vddv vdd sg13_lv_pmos w=0.15u l=0.5u
XMDN2 e2 e1 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMDP3 e3 e2 vddv vdd sg13_lv_pmos w=0.15u l=0.5u
XMDN3 e3 e2 vss vss sg13_lv_nmos w=0.15u l=0.5u
XMDP4 evd e3 vddv vdd sg13_lv_pmos w=0.15u l=0.5u
XMDN4 evd e3 vss vss sg13_lv_nmos w=0.15u l=0.5u

* discharge gate, falls at once with eval
XMGP1 g1 eval vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMGP2 dis evd g1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMGN1 dis eval vss vss sg13_lv_nmos w=0.3u l=0.13u
XMGN2 dis evd vss vss sg13_lv_nmos w=0.15u l=0.13u

* discharge device, clears the line well inside phase 1
XMDIS ml dis vss vss sg13_lv_nmos w=0.3u l=0.13u

* half-keeper, long and weak: about 190 mV of noise at ff_hot, under a tenth of one branch at the trip
XMK ml s vss vss sg13_lv_nmos w=0.15u l=2.5u

* low-skewed sense inverter, trips early on a rising line
XMSP s ml vddv vdd sg13_lv_pmos w=0.15u l=0.13u
XMSN s ml vss vss sg13_lv_nmos w=0.3u l=0.13u

* output buffer toward the sequencer
XMBP1 sb s vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMBN1 sb s vss vss sg13_lv_nmos w=0.15u l=0.13u
XMBP2 match sb vddv vdd sg13_lv_pmos w=0.6u l=0.13u
XMBN2 match sb vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends ninta_mlsa
