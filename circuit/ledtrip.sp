* ledtrip top: ladder, tap mux, latch and capture, with the test logic

.subckt ledtrip_core vdd vss vref clk en0 en1 en2 en3 en4 en5 en6 en7 flag
xladder vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 r0 r1 r2 r3 r4 r5 r6 r7 ladder
xmux t0 t1 t2 t3 t4 t5 t6 t7 r0 r1 r2 r3 r4 r5 r6 r7 en0 en1 en2 en3 en4 en5 en6 en7 tap ref vdd vss tapmux
xlatch ref tap clk outp outn vdd vss latch
xcapture outn outp flag vdd vss capture

* estimated wire loads
* the ladder's own tap wiring is not estimated here: it comes with the ladder's extraction, which
* every configuration that runs this core reads, so a run with the ladder's schematic
* (signoff sim --schematic) leaves it out

* tap bus, ladder to mux, about 40 um each
xcwt0 t0 vss cparasitic c=4f
xcwt1 t1 vss cparasitic c=4f
xcwt2 t2 vss cparasitic c=4f
xcwt3 t3 vss cparasitic c=4f
xcwt4 t4 vss cparasitic c=4f
xcwt5 t5 vss cparasitic c=4f
xcwt6 t6 vss cparasitic c=4f
xcwt7 t7 vss cparasitic c=4f
xcwr0 r0 vss cparasitic c=4f
xcwr1 r1 vss cparasitic c=4f
xcwr2 r2 vss cparasitic c=4f
xcwr3 r3 vss cparasitic c=4f
xcwr4 r4 vss cparasitic c=4f
xcwr5 r5 vss cparasitic c=4f
xcwr6 r6 vss cparasitic c=4f
xcwr7 r7 vss cparasitic c=4f

* mux to latch inputs, routed as a matched pair
xcwtap tap vss cparasitic c=3f
xcwref ref vss cparasitic c=3f

* latch to capture
xcwoutp outp vss cparasitic c=2f
xcwoutn outn vss cparasitic c=2f

* clock and flag spines
xcwclk clk vss cparasitic c=6f
xcwflag flag vss cparasitic c=5f
.ends ledtrip_core

.subckt ledtrip vdd vss vref clk sel0 sel1 sel2 test_en rst_n flag code0 code1 code2 done hit
xcore vdd vss vref clk en0 en1 en2 en3 en4 en5 en6 en7 flag ledtrip_core
xctrl clk rst_n test_en sel0 sel1 sel2 flag en0 en1 en2 en3 en4 en5 en6 en7 code0 code1 code2 done hit vdd vss ledtrip_ctrl

* enable bus, logic to mux, about 60 um each
xcwen0 en0 vss cparasitic c=5f
xcwen1 en1 vss cparasitic c=5f
xcwen2 en2 vss cparasitic c=5f
xcwen3 en3 vss cparasitic c=5f
xcwen4 en4 vss cparasitic c=5f
xcwen5 en5 vss cparasitic c=5f
xcwen6 en6 vss cparasitic c=5f
xcwen7 en7 vss cparasitic c=5f
.ends ledtrip
