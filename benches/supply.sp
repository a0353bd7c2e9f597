supply: flag for all eight codes with the rail at the corner's supply
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/whole.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en)

* sel 0 to 7, three cycles each
alter @vsel0[pwl] = [ 0 0 70n 0 70.1n 1.2 130n 1.2 130.1n 0 190n 0 190.1n 1.2 250n 1.2 250.1n 0 310n 0 310.1n 1.2 370n 1.2 370.1n 0 430n 0 430.1n 1.2 ]
alter @vsel1[pwl] = [ 0 0 130n 0 130.1n 1.2 250n 1.2 250.1n 0 370n 0 370.1n 1.2 ]
alter @vsel2[pwl] = [ 0 0 250n 0 250.1n 1.2 ]
tran 0.5n 495n
linearize v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en)
wrdata supply.txt v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en)
.endc
.end
