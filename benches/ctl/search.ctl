* bisection of the rail between s_low and s_high in s_steps steps
* one step: a settling cycle, then two decisions; tripped if either flags
let s_start_low = s_low
let s_start_high = s_high
let s_step = 0
while s_step lt s_steps
  let s_rail = (s_low + s_high)/2
  alter vrail dc = $&s_rail
  alter vdrv dc = $&s_rail
  tran 0.5n 65n
  meas tran s_flag2 find v(flag) at=44.5n > /dev/null
  meas tran s_flag3 find v(flag) at=64.5n > /dev/null
  let s_tripped = (s_flag2 gt s_rail/2) | (s_flag3 gt s_rail/2)
  set s_result = "$&s_tripped"
  destroy all
  setplot const
  if $s_result
    let s_low = s_rail
  else
    let s_high = s_rail
  end
  let s_step = s_step + 1
end

* a result pinned at either end of the window was never bracketed
let s_found = (s_low + s_high)/2
let s_converged = 1
if (s_found - s_start_low) lt 0.0002
  let s_converged = 0
end
if (s_start_high - s_found) lt 0.0002
  let s_converged = 0
end
