latch decision time at 2 mV overdrive, latch alone, threshold searched first
.csparam vddc={vdd}
.csparam vrefc={vref}

* bench supplies
vsup vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock: one settling decision, then the counted one at 22 ns
vclk clkin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 32n 0 32.1n {vdd})
xclk clk clkin vbuf 0 sg13g2_buf_4

* inputs through a tap-like impedance: ladder 60k, 0.5 pf, mux 5k
vtap srcn 0 dc {vref}
xrn1 srcn tapn 0 rhigh w=2u l=86u
xcn tapn 0 cap_cmim w=18u l=18u
xrn2 tapn inn 0 rhigh w=2u l=7u
vrefsrc srcp 0 dc {vref}
xrp1 srcp tapp 0 rhigh w=2u l=86u
xcp tapp 0 cap_cmim w=18u l=18u
xrp2 tapp inp 0 rhigh w=2u l=7u

xdut inp inn clk outp outn vdd 0 latch

* capture latch inputs, estimated: each output sees the gates of one 1/0.13 pmos and one
* 1/0.13 nmos of a nand input, and about 2 ff of wiring to the capture latch
xlpp vdd outp vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnp 0 outp 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlpn vdd outn vdd vdd sg13_lv_pmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xlnn 0 outn 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xcwp outp 0 cparasitic c=2f
xcwn outn 0 cparasitic c=2f

.control
set num_threads=1
save v(clk) v(outn) v(outp)
let half = vddc/2
let lo = vrefc - 0.03
let hi = vrefc + 0.03
let ok = 1
let step = 0

* threshold search: both ends must decide their own way, then bisect on the sign of outp - outn
* at the end of the low phase, which holds even where the outputs have not yet crossed half the supply
while step lt 14
  let x = (lo + hi)/2
  if step = 0
    let x = lo
  end
  if step = 1
    let x = hi
  end
  alter vtap dc = $&x
  let vn = -1
  let vp = -1
  tran 20p 32n
  meas tran vnend find v(outn) at=31.5n > /dev/null
  meas tran vpend find v(outp) at=31.5n > /dev/null
  let vn = vnend
  let vp = vpend
  destroy all
  if (step = 0) & ((vn gt half) | (vp lt half))
    let ok = 0
  end
  if (step = 1) & ((vp gt half) | (vn lt half))
    let ok = 0
  end
  if vp = vn
    let ok = 0
  end
  if ok = 0
    break
  end
  if (step gt 1) & (vp gt vn)
    let lo = x
  end
  if (step gt 1) & (vp lt vn)
    let hi = x
  end
  let step = step + 1
end
let threshold = (lo + hi)/2

* 2 mv each way, clk pin fall to the falling output
let tlow = 0
let thigh = 0
if ok = 1
  let x = threshold - 0.002
  alter vtap dc = $&x
  let vp = -1
  tran 20p 32n
  meas tran tdn trig v(clk) val=$&half td=21n fall=1 targ v(outn) val=$&half td=21n fall=1 > /dev/null
  meas tran vpend find v(outp) at=31.5n > /dev/null
  let tlow = tdn
  let vp = vpend
  destroy all
  if vp lt half
    let ok = 0
  end
end
if ok = 1
  let x = threshold + 0.002
  alter vtap dc = $&x
  let vn = -1
  tran 20p 32n
  meas tran tdp trig v(clk) val=$&half td=21n fall=1 targ v(outp) val=$&half td=21n fall=1 > /dev/null
  meas tran vnend find v(outn) at=31.5n > /dev/null
  let thigh = tdp
  let vn = vnend
  destroy all
  if vn lt half
    let ok = 0
  end
end

if ok = 1
  let worst = 1e9*max(tlow, thigh)
  let lown = 1e9*tlow
  let highn = 1e9*thigh
  let thrmv = 1000*(threshold - vrefc)
  echo "t_dec_2mv_ns = $&worst"
  echo "t_dec_2mv_below_ns = $&lown"
  echo "t_dec_2mv_above_ns = $&highn"
  echo "threshold_offset_mv = $&thrmv"
else
  echo "threshold search or a timed decision failed, no figure"
end
.endc
.end
