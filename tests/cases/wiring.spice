* two nets and a coupling capacitor, written for the wiring test
.subckt pair a b vss
X0 a b vss vss sg13_lv_nmos w=0.15u l=0.13u
C0 a vss 1.5f
C1 a b 0.25f
C2 b vss 2e-15
.ends pair
