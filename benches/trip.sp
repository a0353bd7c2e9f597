trip: rail trip point of every code against its nominal threshold
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/core.sp

.control
set num_threads=1
save v(flag) v(xdut.tap) v(xdut.ref)

setplot const
let s_nominal = 1 + 0.15/7*vector(8)
let s_ratio = 0.3/s_nominal
let s_trip = vector(8)*0
let s_failed = 0

* code 0 over +-64 mv, the rest within +-12.8 mv of code 0 scaled by the ratio, all to 0.1 mv or finer.
* the window is that wide because ladder ratio mismatch alone can move one code about 7 mv from code 0 at 3 sigma.
let s_code = 0
while s_code lt 8
  alter ven$&s_code dc = 1.2
  if s_code eq 0
    let s_low = s_nominal[0] - 0.064
    let s_high = s_nominal[0] + 0.064
    let s_steps = 11
  else
    let s_guess = s_trip[0]*s_ratio[0]/s_ratio[s_code]
    let s_low = s_guess - 0.0128
    let s_high = s_guess + 0.0128
    let s_steps = 8
  end
.include benches/ctl/search.ctl
  let s_trip[s_code] = s_found
  if s_converged eq 0
    let s_failed = 1
  end
  echo "trip point of code $&s_code at $&s_found V"
  alter ven$&s_code dc = 0
  let s_code = s_code + 1
end

* kick residual at code 7: tap - ref just before the third decision, clock running against clock stopped
alter ven7 dc = 1.2
let s_rail = s_trip[7]
alter vrail dc = $&s_rail
alter vdrv dc = $&s_rail
tran 0.5n 45n
let s_diff = v(xdut.tap) - v(xdut.ref)
meas tran s_running find s_diff at=44.9n > /dev/null
set s_kick_running = "$&s_running"
destroy all
alter @vclk[pulse] = [ 1.2 1.2 5n 100p 100p 9.9n 20n ]
tran 0.5n 45n
let s_diff = v(xdut.tap) - v(xdut.ref)
meas tran s_stopped find s_diff at=44.9n > /dev/null
set s_kick_stopped = "$&s_stopped"
destroy all
setplot const
let s_kick = abs($s_kick_running - $s_kick_stopped)/s_ratio[7]*1000

if s_failed
  echo "trip search did not converge for every code, so no figure is printed"
else
  let s_error = (s_trip - s_nominal)*1000
  let s_error_max = vecmax(s_error)
  let s_error_min = vecmin(s_error)
  echo "trip_err_max_mv = $&s_error_max"
  echo "trip_err_min_mv = $&s_error_min"
  echo "kick_residual_mv = $&s_kick"
end
.endc
.end
