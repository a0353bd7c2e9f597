trip: rail trip point of every code against its nominal threshold
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/core.sp

* truncation-error bound of gear's steps tightened from 7 to 2 (trtol). with the default, a latch
* balanced on the threshold stopped ngspice with a timestep too small in about one run of 50 despite
* the search's nudge, which voided the run. the tighter bound also moves the trip points by 0.1 mV to
* 0.4 mV, to within 0.1 mV of backward euler at the same bound.
.option trtol=2

.control
set num_threads=1
save v(flag) v(vdd) v(xdut.t0) v(xdut.t1) v(xdut.t2) v(xdut.t3) v(xdut.t4) v(xdut.t5) v(xdut.t6) v(xdut.t7)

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

  * a pass is run again, four passes at most: over +-12.8 mv once when the narrow window missed
  * the code (codes 6 and 7 of one tt sample lay 3.8 mv and 3.9 mv off their estimates), and with
  * its window moved 0.37 mv up when its transient stopped converging on a decision
  let s_window_low = s_low
  let s_window_high = s_high
  let s_window_coarse = s_coarse
  let s_attempt = 0
  let s_wide = 0
  let s_done = 0
  while s_done eq 0
.include benches/ctl/two_pass_search.ctl
    let s_attempt = s_attempt + 1
    if (s_converged eq 1) | (s_attempt ge 4)
      let s_done = 1
    else
      if s_stuck eq 1
        echo "code $&s_code: the transient stopped converging on a decision, so the pass runs again 0.37 mV up"
        let s_window_low = s_window_low + 0.00037
        let s_window_high = s_window_high + 0.00037
      else
        if (s_code gt 0) & (s_wide eq 0)
          echo "code $&s_code lies outside +-3.2 mV of its scaled estimate, searched again over +-12.8 mV"
          let s_wide = 1
          let s_window_low = s_guess - 0.0128
          let s_window_high = s_guess + 0.0128
          let s_window_coarse = 3
        else
          let s_done = 1
        end
      end
      let s_low = s_window_low
      let s_high = s_window_high
      let s_coarse = s_window_coarse
      let s_fine = 6
    end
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
