* latch: pmos-input strongarm comparator with clock buffer and output inverters
.subckt latch inp inn clk outp outn vdd vss

* clock buffer, ck follows clk
* first stage small to keep the load on the clk pin light, second 2u/1u for the tail and eight reset
* halves. every buffer device and the tail are drawn as two fingers, drain in the middle, on the axis.
* xmb1n is 0.6u so that each finger is 0.3u, the narrowest with the pcell's plain contact rows.
xmb1p clkb clk vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xmb1n clkb clk vss vss sg13_lv_nmos w=0.6u l=0.13u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xmb2p ck clkb vdd vdd sg13_lv_pmos w=2u l=0.13u as=0.68p ad=0.68p ps=4.68u pd=4.68u
xmb2n ck clkb vss vss sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* tail, on while clk is low
* kept narrow on purpose: the current it allows while the pair integrates holds cs well below vdd,
* so the pair runs at high gm/id and its integrated gain divides the mismatch of the latch pair.
* 0.8/0.13 is the weakest tail that keeps the decision at 2 mv, slow, 1.0 v within the 4 ns budget
* on the schematic (3.79 ns). 0.8/0.26, 0.5/0.13 and two 0.8/0.13 in series divide more at tt and
* fast but took 4.78, 4.76 and 5.40 ns (tail and decision benches, schematic with estimated wire loads).
xmt cs ck vdd vdd sg13_lv_pmos w=0.8u l=0.13u as=0.272p ad=0.272p ps=2.28u pd=2.28u

* input pair, inp on the o1 side
* 10 um rather than 12 um to trim the kick into the tap and the supply current. drawn as two
* two-finger units a side, interleaved abba across the axis
xm1 x1 inp cs vdd sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xm2 x2 inn cs vdd sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u

* dummies at both ends of the pair row, every terminal on vdd as drawn
xmd1 vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u
xmd2 vdd vdd vdd vdd sg13_lv_pmos w=5u l=0.4u as=1.7p ad=1.7p ps=10.68u pd=10.68u

* cross-coupled pair at 2x (pmos) and 3x (nmos) the area of "StrongARM latch comparator, PMOS input", for the offset budget
* each drawn as two two-finger units a side, interleaved like the pair
xm3 o1 o2 x1 vdd sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm4 o2 o1 x2 vdd sg13_lv_pmos w=12u l=0.2u as=4.08p ad=4.08p ps=24.68u pd=24.68u
xm5 o1 o2 vss vss sg13_lv_nmos w=9u l=0.2u as=3.06p ad=3.06p ps=18.68u pd=18.68u
xm6 o2 o1 vss vss sg13_lv_nmos w=9u l=0.2u as=3.06p ad=3.06p ps=18.68u pd=18.68u

* reset to ground while clk is high
* 0.6u, drawn as two 0.3u halves, one in each mirrored slice; 0.5u in "StrongARM latch comparator,
* PMOS input". a 10 mv threshold shift on one 0.5u reset device left the offset unchanged to the
* search's resolution (scratch runs at tt, schematic), and wider ones would load the nodes
xm7 o1 ck vss vss sg13_lv_nmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm8 o2 ck vss vss sg13_lv_nmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm9 x1 ck vss vss sg13_lv_nmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm10 x2 ck vss vss sg13_lv_nmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u

* output inverters, high in reset, the losing side falls
* a light load on o1 and o2, enough for the capture latch's nand inputs. drawn as halves like the
* reset devices, so the nmos is 0.6u rather than the reference design's 0.5u
xm11 outp o1 vss vss sg13_lv_nmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm12 outp o1 vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xm13 outn o2 vss vss sg13_lv_nmos w=0.6u l=0.2u as=0.204p ad=0.204p ps=1.88u pd=1.88u
xm14 outn o2 vdd vdd sg13_lv_pmos w=1u l=0.2u as=0.34p ad=0.34p ps=2.68u pd=2.68u

.ends latch
