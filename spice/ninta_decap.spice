* ninta_decap gated-rail decoupling
.subckt ninta_decap rail vss

* PMOS gate-oxide capacitor, about 0.2 pF
* PMOS rather than NMOS, because its gate current at ff_hot is a tenth of an NMOS capacitor's
XMC rail vss rail rail sg13_lv_pmos w=4u l=4u
.ends ninta_decap
