trip: rail trip point of every code against its nominal threshold
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/core.sp

.control
set num_threads=1
save v(flag) v(vdd) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)

* clock high for the first 0.1 ns, so that every operating point finds the latch in reset: with
* clk low it is regenerating, and one slow sample's operating point failed on code 2 that way
alter @vclkstart[pwl] = [ 0 1.2 0.1n 0 1u 0 ]

setplot const
let s_nominal = 1 + 0.15/7*vector(8)
let s_trip = vector(8)*0
let s_failed = 0

* tap ratios of this sample's own ladder
* code 0 is selected for it, because with no gate on the latch inputs float and the operating
* point failed in 11 of 30 slow samples
alter ven0 dc = 1.2
alter vrail dc = 1.1
alter vdrv dc = 1.1
op
let s_tap_ratio = v(xdut.t0)/v(vdd)
set s_ratio0 = "$&s_tap_ratio"
let s_tap_ratio = v(xdut.t1)/v(vdd)
set s_ratio1 = "$&s_tap_ratio"
let s_tap_ratio = v(xdut.t2)/v(vdd)
set s_ratio2 = "$&s_tap_ratio"
let s_tap_ratio = v(xdut.t3)/v(vdd)
set s_ratio3 = "$&s_tap_ratio"
let s_tap_ratio = v(xdut.t4)/v(vdd)
set s_ratio4 = "$&s_tap_ratio"
let s_tap_ratio = v(xdut.t5)/v(vdd)
set s_ratio5 = "$&s_tap_ratio"
let s_tap_ratio = v(xdut.t6)/v(vdd)
set s_ratio6 = "$&s_tap_ratio"
let s_tap_ratio = v(xdut.t7)/v(vdd)
set s_ratio7 = "$&s_tap_ratio"
destroy all
setplot const
let s_ratio = vector(8)
let s_ratio[0] = $s_ratio0
let s_ratio[1] = $s_ratio1
let s_ratio[2] = $s_ratio2
let s_ratio[3] = $s_ratio3
let s_ratio[4] = $s_ratio4
let s_ratio[5] = $s_ratio5
let s_ratio[6] = $s_ratio6
let s_ratio[7] = $s_ratio7

* code 0 over +-64 mv in a coarse and a fine pass. codes 1 to 7 in one pass within +-3.2 mv of code 0
* scaled by this sample's tap ratios, which already carry the ladder's mismatch. every code resolves
* 0.1 mv or finer from its own operating point.
let s_code = 0
while s_code lt 8
  alter ven$&s_code dc = 1.2
  if s_code eq 0
    let s_low = s_nominal[0] - 0.064
    let s_high = s_nominal[0] + 0.064
    let s_coarse = 5
    let s_fine = 6
  else
    let s_guess = s_trip[0]*s_ratio[0]/s_ratio[s_code]
    let s_low = s_guess - 0.0032
    let s_high = s_guess + 0.0032
    let s_coarse = 0
    let s_fine = 6
  end
.include benches/ctl/two_pass_search.ctl

  * with mismatch a code can lie a few mv off its scaled estimate (codes 6 and 7 of one tt sample
  * did), so a code that the narrow window missed is searched once more over +-12.8 mv
  if (s_code gt 0) & (s_converged eq 0)
    echo "code $&s_code lies outside +-3.2 mV of its scaled estimate, searched again over +-12.8 mV"
    let s_low = s_guess - 0.0128
    let s_high = s_guess + 0.0128
    let s_coarse = 3
    let s_fine = 6
.include benches/ctl/two_pass_search.ctl
  end
  let s_trip[s_code] = s_found
  if s_converged eq 0
    let s_failed = 1
  end
  echo "trip point of code $&s_code at $&s_found V"
  alter ven$&s_code dc = 0
  let s_code = s_code + 1
end

if s_failed
  echo "trip search did not converge for every code, so no figure is printed"
else
  let s_error = (s_trip - s_nominal)*1000
  let s_error_max = vecmax(s_error)
  let s_error_min = vecmin(s_error)
  echo "trip_err_max_mv = $&s_error_max"
  echo "trip_err_min_mv = $&s_error_min"
end
.endc
.end
