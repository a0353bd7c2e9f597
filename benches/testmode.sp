testmode: trip code read by the test sequence against a direct sel sweep, rail held between thresholds
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/whole.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en) v(code0) v(code1) v(code2) v(done) v(hit)

* levels: below code 0, midway between neighbouring thresholds, above code 7
let s_levels = 1 + 0.15/7*(vector(9) - 0.5)

* direct sweep of sel 0 to 7, three cycles each, then 36 cycles of test mode
alter @vsel0[pwl] = [ 0 0 70n 0 70.1n 1.2 130n 1.2 130.1n 0 190n 0 190.1n 1.2 250n 1.2 250.1n 0 310n 0 310.1n 1.2 370n 1.2 370.1n 0 430n 0 430.1n 1.2 ]
alter @vsel1[pwl] = [ 0 0 130n 0 130.1n 1.2 250n 1.2 250.1n 0 370n 0 370.1n 1.2 ]
alter @vsel2[pwl] = [ 0 0 250n 0 250.1n 1.2 ]
alter @vtest[pwl] = [ 0 0 500n 0 500.1n 1.2 1220n 1.2 1220.1n 0 ]

let s_index = 0
while s_index lt 9
  let s_level = s_levels[s_index]
  alter vrail dc = $&s_level
  alter vdrv dc = $&s_level
  tran 0.5n 1240n
  linearize v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en) v(code0) v(code1) v(code2) v(done) v(hit)
  set s_name = "$&s_index"
  wrdata testmode_level{$s_name}.txt v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en) v(code0) v(code1) v(code2) v(done) v(hit)
  destroy all
  setplot const
  let s_index = s_index + 1
end

* re-entry and a mid-sequence exit between codes 3 and 4, sel held at 1
let s_level = s_levels[4]
alter vrail dc = $&s_level
alter vdrv dc = $&s_level
alter @vsel0[pwl] = [ 0 1.2 1u 1.2 ]
alter @vsel1[pwl] = [ 0 0 1u 0 ]
alter @vsel2[pwl] = [ 0 0 1u 0 ]
alter @vtest[pwl] = [ 0 0 100n 0 100.1n 1.2 820n 1.2 820.1n 0 880n 0 880.1n 1.2 1080n 1.2 1080.1n 0 1140n 0 1140.1n 1.2 1860n 1.2 1860.1n 0 ]
tran 0.5n 1880n
linearize v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en) v(code0) v(code1) v(code2) v(done) v(hit)
wrdata testmode_reentry.txt v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en) v(code0) v(code1) v(code2) v(done) v(hit)
.endc
.end
