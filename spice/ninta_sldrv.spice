* ninta_sldrv search-line driver
.subckt ninta_sldrv key eval sl1 sl0 vddv vdd vss

* key complement, settled in phase 1
XMKP keyb key vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XMKN keyb key vss vss sg13_lv_nmos w=0.15u l=0.13u

* SL1 NAND, eval device next to the output because eval arrives last
XM1PK n1 key vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XM1PE n1 eval vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XM1NE n1 eval s1 vss sg13_lv_nmos w=0.3u l=0.13u
XM1NK s1 key vss vss sg13_lv_nmos w=0.3u l=0.13u

* SL0 NAND
XM0PK n0 keyb vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XM0PE n0 eval vddv vdd sg13_lv_pmos w=0.3u l=0.13u
XM0NE n0 eval s0 vss sg13_lv_nmos w=0.3u l=0.13u
XM0NK s0 keyb vss vss sg13_lv_nmos w=0.3u l=0.13u

* SL1 buffer, 16 rows of gate and wire, 0.26 ns fall and rise at ss_cold
XM1P2 m1 n1 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XM1N2 m1 n1 vss vss sg13_lv_nmos w=0.4u l=0.13u
XM1P3 sl1 m1 vddv vdd sg13_lv_pmos w=2u l=0.13u
XM1N3 sl1 m1 vss vss sg13_lv_nmos w=1u l=0.13u

* SL0 buffer
XM0P2 m0 n0 vddv vdd sg13_lv_pmos w=0.8u l=0.13u
XM0N2 m0 n0 vss vss sg13_lv_nmos w=0.4u l=0.13u
XM0P3 sl0 m0 vddv vdd sg13_lv_pmos w=2u l=0.13u
XM0N3 sl0 m0 vss vss sg13_lv_nmos w=1u l=0.13u
.ends ninta_sldrv
