ladder_op: tap ratios of the ladder alone at the operating point, referred to the rail
.include circuit/ladder.sp
.include circuit/tapmux.sp

vsup vdd 0 {vdd}
vgnd vss 0 0

* reference through its source impedance
vrsrc vrsrc 0 {vref}
rref vrsrc vref 5k
cref vref 0 1p

xdut vdd vss vref t0 t1 t2 t3 t4 t5 t6 t7 r0 r1 r2 r3 r4 r5 r6 r7 ladder

* the mux as load with every gate off; the selected gate adds only the latch gate, which draws no dc current
xmux t0 t1 t2 t3 t4 t5 t6 t7 r0 r1 r2 r3 r4 r5 r6 r7 vss vss vss vss vss vss vss vss tap ref vdd vss tapmux

.control
set num_threads=1
op
let worst = 0
foreach c 0 1 2 3 4 5 6 7
  let trip = 0.3*v(vdd)/v(t$c)
  let error = (trip - 1 - $c*0.15/7)*1e3
  echo "tap_err_mv_$c = $&error"
  if abs(error) > abs(worst)
    let worst = error
  end
  let replica = (v(r$c) - v(vref))*1e6
  echo "replica_uv_$c = $&replica"
end
echo "tap_err_mv = $&worst"
.endc
.end
