capture latch alone: set and clear delay from its inputs to flag
.csparam vddc={vdd}

* supplies
vsup vdd 0 {vdd}
vss vss 0 0
vbuf vbuf 0 {vdd}

* inputs from kit buffers with 100 ps edges: a clear to start from a known state, then the
* measured set at 8 ns and the measured clear at 14 ns, each 2 ns long
vsn snin 0 pwl(0 {vdd} 8n {vdd} 8.1n 0 10n 0 10.1n {vdd})
vrn rnin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 4n 0 4.1n {vdd} 14n {vdd} 14.1n 0 16n 0 16.1n {vdd})
xbsn sn snin vbuf vss sg13g2_buf_1
xbrn rn rnin vbuf vss sg13g2_buf_1

xdut sn rn flag vdd vss capture

* flag load: a kit buffer input and 10 ff
xload flagout flag vbuf vss sg13g2_buf_1
xcf flag vss cparasitic c=10f

.control
set num_threads=1
save v(sn) v(rn) v(flag)
tran 5p 20n
let half = vddc/2
let tset = -1
let tclear = -1
meas tran tset trig v(sn) val=$&half td=7n fall=1 targ v(flag) val=$&half td=7n rise=1
meas tran tclear trig v(rn) val=$&half td=13n fall=1 targ v(flag) val=$&half td=13n fall=1
if tset <= 0 | tclear <= 0
  echo "error: set or clear delay not measured"
else
  let set_ns = tset*1e9
  let clear_ns = tclear*1e9
  echo "set_ns = $&set_ns"
  echo "clear_ns = $&clear_ns"
  let delay_ns = set_ns
  if clear_ns > set_ns
    let delay_ns = clear_ns
  end
  echo "delay_ns = $&delay_ns"
end
.endc
.end
