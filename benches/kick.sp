kick: residual of the latch kick at the decision instant, code 7, clock running against clock held in reset
.include circuit/ledtrip.sp
.include benches/fixture.sp
.include benches/core.sp

.control
set num_threads=1
save v(xdut.tap) v(xdut.ref)

* rail at code 7's nominal threshold
setplot const
let s_rail = 1.15
let s_ratio = 0.3/s_rail
alter ven7 dc = 1.2
alter vrail dc = $&s_rail
alter vdrv dc = $&s_rail

* 60 cycles, five times the ladder's slowest time constant; read just before the falling edge at 1215.1 ns
tran 0.5n 1216n
let s_diff = v(xdut.tap) - v(xdut.ref)
meas tran s_running find s_diff at=1215n > /dev/null
set s_kick_running = "$&s_running"
destroy all
setplot const

alter @vclk[pulse] = [ 1.2 1.2 5n 100p 100p 9.9n 20n ]
tran 0.5n 1216n
let s_diff = v(xdut.tap) - v(xdut.ref)
meas tran s_stopped find s_diff at=1215n > /dev/null
set s_kick_stopped = "$&s_stopped"
destroy all
setplot const

let s_kick = ($s_kick_running - $s_kick_stopped)/s_ratio*1000
let s_kick_size = abs(s_kick)
echo "kick_signed_mv = $&s_kick"
echo "kick_residual_mv = $&s_kick_size"
.endc
.end
