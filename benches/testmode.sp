testmode: trip code read by the test sequence against a direct sel sweep, rail held between thresholds
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/whole.sp

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en) v(code0) v(code1) v(code2) v(done) v(hit)

* direct sweep of sel 0 to 7, two cycles each, then sel 1 and test mode
alter @vsel0[pwl] = [ 0 0 50n 0 50.1n 1.2 90n 1.2 90.1n 0 130n 0 130.1n 1.2 170n 1.2 170.1n 0 210n 0 210.1n 1.2 250n 1.2 250.1n 0 290n 0 290.1n 1.2 ]
alter @vsel1[pwl] = [ 0 0 90n 0 90.1n 1.2 170n 1.2 170.1n 0 250n 0 250.1n 1.2 330n 1.2 330.1n 0 ]
alter @vsel2[pwl] = [ 0 0 170n 0 170.1n 1.2 330n 1.2 330.1n 0 ]

* levels below code 0, between codes 1 and 2, 3 and 4, 5 and 6, and above code 7.
* each test stretch lasts long enough for a trip one code later than the nominal one.
* between 3 and 4 the run goes on with an exit, a mid-sequence exit and a second entry, and sel 1
* gives the opposite flag to the result, so each exit shows whether the mux followed sel again.
let s_index = 0
while s_index lt 5
  let s_level = 1 + 0.15/7*(2*s_index - 0.5)
  alter vrail dc = $&s_level
  alter vdrv dc = $&s_level
  if s_index eq 0
    alter @vtest[pwl] = [ 0 0 340n 0 340.1n 1.2 580n 1.2 580.1n 0 ]
    tran 0.5n 600n
  end
  if s_index eq 1
    alter @vtest[pwl] = [ 0 0 340n 0 340.1n 1.2 740n 1.2 740.1n 0 ]
    tran 0.5n 760n
  end
  if s_index eq 2
    alter @vtest[pwl] = [ 0 0 340n 0 340.1n 1.2 900n 1.2 900.1n 0 960n 0 960.1n 1.2 1160n 1.2 1160.1n 0 1220n 0 1220.1n 1.2 1780n 1.2 1780.1n 0 ]
    tran 0.5n 1800n
  end
  if s_index eq 3
    alter @vtest[pwl] = [ 0 0 340n 0 340.1n 1.2 1060n 1.2 1060.1n 0 ]
    tran 0.5n 1080n
  end
  if s_index eq 4
    alter @vtest[pwl] = [ 0 0 340n 0 340.1n 1.2 1060n 1.2 1060.1n 0 ]
    tran 0.5n 1080n
  end
  linearize v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en) v(code0) v(code1) v(code2) v(done) v(hit)
  set s_name = "$&s_index"
  wrdata testmode_level{$s_name}.txt v(vdd) v(clk) v(flag) v(sel0) v(sel1) v(sel2) v(test_en) v(code0) v(code1) v(code2) v(done) v(hit)
  destroy all
  setplot const
  let s_index = s_index + 1
end
.endc
.end
