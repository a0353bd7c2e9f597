* tapmux: one-hot transmission gates from the ladder taps to the latch inputs
.subckt tapmux t0 t1 t2 t3 t4 t5 t6 t7 r0 r1 r2 r3 r4 r5 r6 r7 en0 en1 en2 en3 en4 en5 en6 en7 tap ref vdd vss

* code 0
* near 0.3 v only the nmos conducts, so its width sets ron (3.3 kohm worst, ref side, in the tapmux
* bench at slow, schematic). the pmos is kept at 1u because its junction and overlap to vdd are what a
* rail edge couples into the replica taps (1.2 mv rail-referred at 1u against 4.6 mv at 4u, scratch edge
* runs at tt). it still offsets part of the nmos overlap kick, and the tap and ref gates kick alike.
* the local inverter (0.6u/1u) only drives the two pmos gates of its code. it is drawn in two fingers
* with its drain on the slice's centre line, so that the tap and ref strips see the same neighbours.
* its nmos is 0.6u because two 0.25 um fingers from the kit's pcell failed drc (Gat.f, Cnt.f). the
* junction areas are those of the two-finger devices.
xmi0n enb0 en0 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=2.56u pd=1.36u
xmi0p enb0 en0 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmt0n t0 en0 tap vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt0p t0 enb0 tap vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr0n r0 en0 ref vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr0p r0 enb0 ref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code 1
xmi1n enb1 en1 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=2.56u pd=1.36u
xmi1p enb1 en1 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmt1n t1 en1 tap vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt1p t1 enb1 tap vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr1n r1 en1 ref vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr1p r1 enb1 ref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code 2
xmi2n enb2 en2 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=2.56u pd=1.36u
xmi2p enb2 en2 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmt2n t2 en2 tap vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt2p t2 enb2 tap vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr2n r2 en2 ref vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr2p r2 enb2 ref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code 3
xmi3n enb3 en3 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=2.56u pd=1.36u
xmi3p enb3 en3 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmt3n t3 en3 tap vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt3p t3 enb3 tap vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr3n r3 en3 ref vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr3p r3 enb3 ref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code 4
xmi4n enb4 en4 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=2.56u pd=1.36u
xmi4p enb4 en4 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmt4n t4 en4 tap vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt4p t4 enb4 tap vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr4n r4 en4 ref vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr4p r4 enb4 ref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code 5
xmi5n enb5 en5 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=2.56u pd=1.36u
xmi5p enb5 en5 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmt5n t5 en5 tap vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt5p t5 enb5 tap vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr5n r5 en5 ref vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr5p r5 enb5 ref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code 6
xmi6n enb6 en6 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=2.56u pd=1.36u
xmi6p enb6 en6 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmt6n t6 en6 tap vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt6p t6 enb6 tap vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr6n r6 en6 ref vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr6p r6 enb6 ref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* code 7
xmi7n enb7 en7 vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.114p ps=2.56u pd=1.36u
xmi7p enb7 en7 vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.19p ps=3.36u pd=1.76u
xmt7n t7 en7 tap vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmt7p t7 enb7 tap vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmr7n r7 en7 ref vss sg13_lv_nmos w=4u l=0.13u as=1.36p ad=1.36p ps=8.68u pd=8.68u
xmr7p r7 enb7 ref vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output capacitors
* the tap output carries about 60 ff to vss and 12 ff to vdd (eight gates' junctions, the latch input
* and its wire), which the selected ladder tap alone would have to move with the rail, so a 5 ns droop
* left it up to 5 mv behind (rail-referred) at the next decision. 28 ff to vdd holds the output at a
* ratio of 0.28, the middle of the codes' 0.261 to 0.300. ref gets the same capacitor to vss, so both
* outputs show the ladders the same impedance.
xcct tap vdd cap_cmim w=4.27u l=4.27u
xccr ref vss cap_cmim w=4.27u l=4.27u
.ends tapmux
