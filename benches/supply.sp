supply: flag for all eight codes with the rail at the corner's supply
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/whole.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en)

* sel 0 to 7, two cycles each
alter @vsel0[pwl] = [ 0 0 50n 0 50.1n 1.2 90n 1.2 90.1n 0 130n 0 130.1n 1.2 170n 1.2 170.1n 0 210n 0 210.1n 1.2 250n 1.2 250.1n 0 290n 0 290.1n 1.2 ]
alter @vsel1[pwl] = [ 0 0 90n 0 90.1n 1.2 170n 1.2 170.1n 0 250n 0 250.1n 1.2 ]
alter @vsel2[pwl] = [ 0 0 170n 0 170.1n 1.2 ]
tran 0.5n 335n
linearize v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en)
wrdata supply.txt v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en)
.endc
.end
