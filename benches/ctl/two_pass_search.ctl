* trip point between s_low and s_high: s_coarse steps in one transient, then s_fine steps in a fresh one
* a rail step leaves about 1 % of itself on the taps for the ladder's slow time constant (about
* 250 ns), which biased single-transient searches of code 0 by up to 0.25 mV. the fine pass starts
* from its own operating point, on the coarse bracket widened by 1 mv each way.
* with s_coarse = 0 the fine pass runs alone on the window
let s_pass_coarse = s_coarse
let s_pass_fine = s_fine
let s_coarse_converged = 1
let s_pass_stuck = 0
if s_pass_coarse gt 0
  let s_steps = s_pass_coarse
.include benches/ctl/step_search.ctl
  let s_coarse_converged = s_converged
  let s_pass_stuck = s_stuck
  let s_low = s_found_low - 0.001
  let s_high = s_found_high + 0.001
end
if s_pass_stuck eq 0
  let s_steps = s_pass_fine
.include benches/ctl/step_search.ctl
  let s_pass_stuck = s_stuck
end
let s_stuck = s_pass_stuck
let s_converged = s_converged*s_coarse_converged*(1 - s_pass_stuck)
