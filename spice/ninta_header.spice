* ninta_header gated-rail header slice with decoupling
.subckt ninta_header sleep vddv vdd vss

* header, long channel for low off-current at ff_hot, 25 slices stay within 100 um
XMH vddv sleep vdd vdd sg13_lv_pmos w=4u l=0.3u ng=2

* gate-oxide decoupling behind the header, cut off with it in sleep
* A PMOS across the row's VDD well, inverted by its gate on VSS, with the capacitance of the
* 4u/4u NMOS that it replaces (0.20 pF at ss_cold). The sequencer rail's slices are this
* subcircuit too and droop 9.2% against 10%, so the capacitance is kept although the gated
* rail droops only 38 mV against 100 mV. Its gate current at ff_hot is a tenth of the NMOS's.
XMC vddv vss vddv vdd sg13_lv_pmos w=5.66u l=2.6u ng=2
.ends ninta_header
