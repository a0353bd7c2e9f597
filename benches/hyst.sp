hyst: trip hysteresis from slow falling and rising rail ramps, code 7
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/core.sp

* truncation-error bound of gear's steps tightened from 7 to 2 (trtol), as in the trip bench: the
* ramp holds the latch within a few tenths of a millivolt of balance for dozens of decisions, and with
* the default bound one such decision stopped ngspice with a timestep too small (fast, extracted core)
.option trtol=2

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(flag) v(vdd) v(clk)

setplot const
alter ven7 dc = 1.2
let s_nominal = 1.15
let s_low = s_nominal - 0.016
let s_high = s_nominal + 0.016
let s_coarse = 3
let s_fine = 5
.include benches/ctl/two_pass_search.ctl
echo "trip point of code 7 at $&s_found V"
alter vrail dc = $&s_found
alter vdrv dc = $&s_found

* 0.1 mv a cycle: 1 mv above, down to 1 mv below in 20 cycles, back up in 20
alter @vstep[pwl] = [ 0 0.001 40n 0.001 440n -0.001 840n 0.001 ]
if s_converged
  tran 0.5n 860n
  linearize v(flag) v(vdd) v(clk)
  wrdata hyst.txt v(flag) v(vdd) v(clk)
else
  echo "trip search did not converge, so no ramp is run"
end
.endc
.end
