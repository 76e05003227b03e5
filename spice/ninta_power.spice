* ninta_power sleep, clamp and power-good control
.subckt ninta_power enable vddv vddl sleep clamp pg hit index0 index1 index2 index3 ready
+ clash vdd vss

* enable buffer
XMEP1 enb enable vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMEN1 enb enable vss vss sg13_lv_nmos w=0.15u l=0.13u
XMEP2 en enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMEN2 en enb vss vss sg13_lv_nmos w=0.3u l=0.13u

* sleep driver for the header gates of both rails
XMSP sleep en vdd vdd sg13_lv_pmos w=4u l=0.13u
XMSN sleep en vss vss sg13_lv_nmos w=2u l=0.13u

* rail detectors, low once each rail passes their trip
XMDVP lowv vddv vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMDVN lowv vddv vss vss sg13_lv_nmos w=0.3u l=0.13u
XMDLP lowl vddl vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMDLN lowl vddl vss vss sg13_lv_nmos w=0.3u l=0.13u

* both rails up: NOR of the detectors
XMOP1 ok1 lowv vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMOP2 ok lowl ok1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMON1 ok lowv vss vss sg13_lv_nmos w=0.15u l=0.13u
XMON2 ok lowl vss vss sg13_lv_nmos w=0.15u l=0.13u

* margin delay, slow rising output from long pull-ups
XMT1P t1 ok vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMT1N t1 ok vss vss sg13_lv_nmos w=0.15u l=1u
XMT2P t2 t1 vdd vdd sg13_lv_pmos w=0.15u l=1u
XMT2N t2 t1 vss vss sg13_lv_nmos w=0.15u l=0.13u
XMT3P t3 t2 vdd vdd sg13_lv_pmos w=0.15u l=0.13u
XMT3N t3 t2 vss vss sg13_lv_nmos w=0.15u l=1u
XMT4P t4 t3 vdd vdd sg13_lv_pmos w=0.15u l=1u
XMT4N t4 t3 vss vss sg13_lv_nmos w=0.15u l=0.13u

* pg = enable and rails good, falls at once with enable
XMGP1 pgb en vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMGP2 pgb t4 vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMGN1 pgb en pgs vss sg13_lv_nmos w=0.3u l=0.13u
XMGN2 pgs t4 vss vss sg13_lv_nmos w=0.3u l=0.13u
XMPP pg pgb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMPN pg pgb vss vss sg13_lv_nmos w=0.3u l=0.13u

* clamp = NOT pg, for the wordline and output clamps
XMCP clamp pg vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMCN clamp pg vss vss sg13_lv_nmos w=0.6u l=0.13u

* output clamps
XMOH hit clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMOI0 index0 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMOI1 index1 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMOI2 index2 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMOI3 index3 clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMOR ready clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
XMOC clash clamp vss vss sg13_lv_nmos w=0.3u l=0.13u
.ends ninta_power
