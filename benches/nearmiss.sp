nearmiss: 5 ns droops that stop 5 mV above the trip point of codes 0 and 7, no flag, taps' error at the rail
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/core.sp

.control
set num_threads=1
save v(flag) v(vdd) v(xdut.t0) v(xdut.r0) v(xdut.t7) v(xdut.r7)

setplot const
let s_nominal = 1 + 0.15/7*vector(8)
compose s_codes values 0 7
let s_false_flags = 0
let s_tap_error = 0
let s_failed = 0

* six droops a code, the edge's end at -4, -2, -1, -0.5, 0 and +0.5 ns from decision 2, 8, 14, 20,
* 26 and 32, where the clock source starts to fall (15 ns + 20 ns a decision). each droop holds for
* four decisions, rises in 5 ns and recovers for two more before the next. the rail source sits 5 mv
* above the trip point, the step adds the other 95 mv.
compose s_droop_decisions values 2 8 14 20 26 32
compose s_droop_ends values 51n 173n 294n 414.5n 535n 655.5n
set s_droops = "0 0.095 46n 0.095 51n 0 120n 0 125n 0.095 168n 0.095 173n 0 240n 0 245n 0.095 289n 0.095 294n 0 360n 0 365n 0.095 409.5n 0.095 414.5n 0 480n 0 485n 0.095 530n 0.095 535n 0 600n 0 605n 0.095 650.5n 0.095 655.5n 0 720n 0 725n 0.095 1u 0.095"

let s_index = 0
while s_index lt 2
  let s_code = s_codes[s_index]
  alter ven$&s_code dc = 1.2
  alter @vstep[pwl] = [ 0 0 1u 0 ]

  * trip point, rail static
  * the search runs with gear's truncation bound tightened from 7 to 2, as the trip bench does,
  * because a decision balanced on the threshold can stop ngspice with a timestep too small. the
  * droops, 5 mv clear of it, run at the default.
  let s_low = s_nominal[s_code] - 0.008
  let s_high = s_nominal[s_code] + 0.008
  let s_steps = 6
  option trtol=2
.include benches/ctl/step_search.ctl
  option trtol=7
  if s_converged eq 0
    let s_failed = 1
  end
  let s_trip = s_found
  echo "trip point of code $&s_code at $&s_trip V"

  * tap and replica levels with the rail held 100 mv above it
  let s_base = s_trip + 0.005
  let s_top = s_trip + 0.1
  alter vrail dc = $&s_top
  alter vdrv dc = $&s_top
  op
  let s_ratio = v(xdut.t$&s_code)/v(vdd)
  let s_replica = v(xdut.r$&s_code)
  set s_ratio_level = "$&s_ratio"
  set s_replica_level = "$&s_replica"
  destroy all
  setplot const

  alter vrail dc = $&s_base
  alter @vstep[pwl] = [ $s_droops ]
  tran 0.5n 735n
  let s_error = ((v(xdut.t$&s_code) - v(xdut.r$&s_code)) - ($s_ratio_level*v(vdd) - $s_replica_level))/$s_ratio_level

  * the counts live in shell variables, because vectors set while the transient's plot is current
  * vanish with it
  set s_largest = 0
  set s_flags = 0

  * error at each decision instant from the edge's end on, over the four decisions of every droop,
  * against the error at the decision before the edge. the latch's kick, which depends on the
  * decisions, holds tap minus ref off by up to a millivolt that relaxes over microseconds; the trip
  * search sees the same offset, so only the change counts. a decision taken before the end still
  * counts for the flags.
  let s_droop = 0
  while s_droop lt 6
    let s_decision = s_droop_decisions[s_droop]
    let s_before = 15n + 20n*(s_decision - 1)
    meas tran s_base_error find s_error at=$&s_before > /dev/null
    let s_last = s_decision + 4
    while s_decision lt s_last
      let s_at = 15n + 20n*s_decision
      if s_at ge s_droop_ends[s_droop] - 1p
        meas tran s_sample find s_error at=$&s_at > /dev/null
        let s_signed = (s_sample - s_base_error)*1000
        echo "droop $&s_droop decision $&s_decision: tap error $&s_signed mV"
        let s_magnitude = abs(s_signed)
        if s_magnitude gt $s_largest
          set s_largest = "$&s_magnitude"
        end
      end
      let s_decision = s_decision + 1
    end
    let s_droop = s_droop + 1
  end

  * flag read just before every falling edge from decision 1 on
  let s_decision = 1
  while s_decision lt 36
    let s_at = 34.05n + 20n*s_decision
    meas tran s_flag find v(flag) at=$&s_at > /dev/null
    if s_flag gt 0.5*s_top
      let s_count = $s_flags + 1
      set s_flags = "$&s_count"
    end
    let s_decision = s_decision + 1
  end
  destroy all
  setplot const

  echo "code $&s_code: $s_flags flags, largest tap error $s_largest mV at the rail"
  let s_false_flags = s_false_flags + $s_flags
  if $s_largest gt s_tap_error
    let s_tap_error = $s_largest
  end
  alter ven$&s_code dc = 0
  let s_index = s_index + 1
end

if s_failed
  echo "trip search did not converge, so no figure is printed"
else
  echo "false_flags = $&s_false_flags"
  echo "tap_err_mv = $&s_tap_error"
end
.endc
.end
