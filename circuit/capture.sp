* capture: set-reset latch on the comparator outputs
.subckt capture sn rn flag vdd vss

* nand set-reset pair: sn low sets q, rn low clears it
* set and clear devices at 1u: a set through three stages took 0.53 ns at slow with 0.5u (capture
* delay bench, schematic), over the 0.5 ns that the flag has after a decision. 1u gives 0.39 ns.
* the feedback pmos only hold the state and stay at 0.5u
xmp1 q sn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp2 q qb vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn1 q sn m1 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn2 m1 qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp3 qb rn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmp4 qb q vdd vdd sg13_lv_pmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmn3 qb rn m2 vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmn4 m2 q vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* output driver from qb, so the load never sits on the storing node q
* 2u/1u for the pin, the logic's flag input and about 15 ff of wiring
xmp5 flag qb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmn5 flag qb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
.ends capture
