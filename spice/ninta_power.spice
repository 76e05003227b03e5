* ninta_power sleep, clamp and power-good control
.subckt ninta_power enable vddv vddl sleep clamp pg hit index0 index1 index2 index3 ready
+ clash vdd vss

* sleep driver, straight from the enable pin
* The pull-up lifts the gates of all 39 header slices to 90% in about 0.5 ns at ss_cold.
XMSP sleep enable vdd vdd sg13_lv_pmos w=8u l=0.13u
* Two stacked 4 um devices leak 2.2 nA at ff_hot, under a third of one 4 um device, and
* still take sleep through half the supply 0.3 ns after enable at ss_cold.
XMSN1 sleep enable sn vss sg13_lv_nmos w=4u l=0.13u
XMSN2 sn enable vss vss sg13_lv_nmos w=4u l=0.13u

* rail pull-downs in sleep
* A floating rail takes microseconds to milliseconds to leak away, and the rail detectors
* below conduct through both halves while it passes mid-supply (36 uA at 0.92 V at ff_hot).
* Their gate current (0.7 nA at ff_hot together) flows all through sleep, so they are only
* as wide as settling both rails within tens of nanoseconds needs.
XMPV vddv sleep vss vss sg13_lv_nmos w=1.5u l=0.13u
XMPL vddl sleep vss vss sg13_lv_nmos w=0.75u l=0.13u

* enable complement
* The pull-down is off in sleep and stacked, because one 0.15 um device leaks 0.5 nA at
* ff_hot and the rail pull-downs leave little of the block's 15 nA.
XMEP enb enable vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMEN1 enb enable ens vss sg13_lv_nmos w=0.15u l=0.13u
XMEN2 ens enable vss vss sg13_lv_nmos w=0.15u l=0.13u

* rail detectors, trip at 57 to 70% of the supply
* A high trip leaves less of the ramp for the delay below to cover. The trip stays far
* above the 10% that either rail may droop once awake. The stacked NMOS are the only
* devices off in sleep.
XMDVP lowv vddv vdd vdd sg13_lv_pmos w=4u l=0.13u
XMDVN0 lowv vddv lowvs1 vss sg13_lv_nmos w=0.15u l=0.13u
XMDVN1 lowvs1 vddv lowvs2 vss sg13_lv_nmos w=0.15u l=0.13u
XMDVN2 lowvs2 vddv vss vss sg13_lv_nmos w=0.15u l=0.13u
XMDLP lowl vddl vdd vdd sg13_lv_pmos w=4u l=0.13u
XMDLN0 lowl vddl lowls1 vss sg13_lv_nmos w=0.15u l=0.13u
XMDLN1 lowls1 vddl lowls2 vss sg13_lv_nmos w=0.15u l=0.13u
XMDLN2 lowls2 vddl vss vss sg13_lv_nmos w=0.15u l=0.13u

* both rails past the trip while enabled
* Enable is an input here so that every wake restarts the delay below, also after a sleep
* too short for the rails to fall through the trip.
XMOP0 ok0 enb vdd vdd sg13_lv_pmos w=0.6u l=0.13u
XMOP1 ok1 lowv ok0 vdd sg13_lv_pmos w=0.6u l=0.13u
XMOP2 ok lowl ok1 vdd sg13_lv_pmos w=0.6u l=0.13u
XMON0 ok enb vss vss sg13_lv_nmos w=0.15u l=0.13u
XMON1 ok lowv vss vss sg13_lv_nmos w=0.15u l=0.13u
XMON2 ok lowl vss vss sg13_lv_nmos w=0.15u l=0.13u
* okb pull-down stacked, off in sleep
XMKP okb ok vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMKN1 okb ok okbs vss sg13_lv_nmos w=0.15u l=0.13u
XMKN2 okbs ok vss vss sg13_lv_nmos w=0.15u l=0.13u

* margin delay
* A poly resistor charges the capacitor. With a PMOS pull-up of the header's length, pg came
* 3.8 ns after enable at ff 1.32 V -40 C and 8.4 ns at ss 1.08 V 85 C, past the 8 ns limit,
* because the pull-up's current moves with the MOS corner. The resistor moves by 10% each
* way with the passive corner. It is fed from VDDL, so slow cannot rise before the rail
* does, and in sleep both ends sit at VSS and it draws nothing. About 69 kOhm with the
* capacitor below puts pg 1.6 to 2.7 ns after the later rail at 95%, over the sign-off
* corners and their crossings.
XRT vddl slow vss rppd w=0.5u l=132u
* Twice minimum width, to hold slow near VSS against the resistor while VDDL rises
XMTN slow okb vss vss sg13_lv_nmos w=0.3u l=0.13u
* 6.25 um2 of gate oxide, with no bias in sleep
XMTC vss slow vss vss sg13_lv_nmos w=2.5u l=2.5u
XMYP late slow vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMYN late slow vss vss sg13_lv_nmos w=0.15u l=0.13u

* pg = enable and not late, falls at once with enable
XMGP1 pg1 enb vdd vdd sg13_lv_pmos w=0.3u l=0.13u
XMGP2 pg late pg1 vdd sg13_lv_pmos w=0.3u l=0.13u
XMGN1 pg enb vss vss sg13_lv_nmos w=0.3u l=0.13u
XMGN2 pg late vss vss sg13_lv_nmos w=0.3u l=0.13u

* clamp = NOT pg, onto 16 wordline clamps and the output clamps
* The gate current of the 16 wordline clamps (6 nA at ff_hot) is nearly half of this
* block's sleep current, so the pull-down, off in sleep, is small and stacked.
XMCP clamp pg vdd vdd sg13_lv_pmos w=1.2u l=0.13u
XMCN1 clamp pg clamps vss sg13_lv_nmos w=0.3u l=0.13u
XMCN2 clamps pg vss vss sg13_lv_nmos w=0.3u l=0.13u

* output clamps, for the pins that the unpowered sequencer leaves floating
* Minimum width, because pg low clears these pins through the sequencer's own reset before
* its rail falls, and a clamp then only holds a floating pin.
XMOH hit clamp vss vss sg13_lv_nmos w=0.15u l=0.13u
XMOI0 index0 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u
XMOI1 index1 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u
XMOI2 index2 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u
XMOI3 index3 clamp vss vss sg13_lv_nmos w=0.15u l=0.13u
XMOR ready clamp vss vss sg13_lv_nmos w=0.15u l=0.13u
XMOC clash clamp vss vss sg13_lv_nmos w=0.15u l=0.13u
.ends ninta_power
