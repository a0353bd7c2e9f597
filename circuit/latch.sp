* latch: pmos-input strongarm comparator with clock buffer and output inverters
.subckt latch inp inn clk outp outn vdd vss wt=0.8u

* clock buffer, ck follows clk
* first stage small to keep the load on the clk pin light, second 2u/1u for the tail and four reset gates
xmb1p clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1n clkb clk vss vss sg13_lv_nmos w=0.5u l=0.13u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xmb2p ck clkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2n ck clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, on while clk is low
* kept narrow on purpose: the current it allows while the pair integrates holds cs well below vdd,
* so the pair runs at high gm/id and its integrated gain divides the mismatch of the latch pair.
* the wide tail of the tail bench shows the loss (wt=8u).
xmt cs ck vdd vdd sg13_lv_pmos w={wt} l=0.13u as={wt*0.34e-6} ad={wt*0.34e-6} ps={2*(wt+0.34e-6)} pd={2*(wt+0.34e-6)}

* input pair, inp on the o1 side
* 10 um rather than 12 um to trim the kick into the tap and the supply current
xm1 x1 inp cs vdd sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2 x2 inn cs vdd sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* cross-coupled pair at 2x (pmos) and 3x (nmos) the area of "StrongARM latch comparator, PMOS input", for the offset budget
xm3 o1 o2 x1 vdd sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm4 o2 o1 x2 vdd sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm5 o1 o2 vss vss sg13_lv_nmos w=9u l=0.2u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xm6 o2 o1 vss vss sg13_lv_nmos w=9u l=0.2u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* reset to ground while clk is high
* 0.5u as in "StrongARM latch comparator, PMOS input". a 10 mv threshold shift on one reset device left
* the offset unchanged to the search's resolution (scratch runs at tt), and wider ones would load the nodes
xm7 o1 ck vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm8 o2 ck vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm9 x1 ck vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm10 x2 ck vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u

* output inverters, high in reset, the losing side falls
* sizes of the same design: a light load on o1 and o2, enough for the capture latch's nand inputs
xm11 outp o1 vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm12 outp o1 vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13 outn o2 vss vss sg13_lv_nmos w=0.5u l=0.2u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xm14 outn o2 vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* estimated wire loads
xcw1 x1 vss cparasitic c=3f
xcw2 x2 vss cparasitic c=3f
xcw3 o1 vss cparasitic c=3f
xcw4 o2 vss cparasitic c=3f
xcw5 cs vss cparasitic c=2f
xcw6 ck vss cparasitic c=3f
xcw7 clkb vss cparasitic c=1f
xcw8 outp vss cparasitic c=2f
xcw9 outn vss cparasitic c=2f
.ends latch
