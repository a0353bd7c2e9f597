decision_overdrive: latch decision time against overdrive, threshold searched first
.csparam vddc={vdd}
.csparam vrefc={vref}

* bench supplies
vsup vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock: one settling decision, then the counted one at 22 ns
vclk clkin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 32n 0 32.1n {vdd})
xclk clk clkin vbuf 0 sg13g2_buf_4

* inputs through a tap-like impedance: ladder 60k, 0.5 pf, mux 5k
* the rhigh units are 2 um wide to keep their own mismatch near the ladder's and the mux's. narrow
* units turn the common-mode kick into several mV of differential error.
vtap srcn 0 dc {vref}
xrn1 srcn tapn 0 rhigh w=2u l=86u
xcn tapn 0 cap_cmim w=18u l=18u
xrn2 tapn inn 0 rhigh w=2u l=7u
vrefsrc srcp 0 dc {vref}
xrp1 srcp tapp 0 rhigh w=2u l=86u
xcp tapp 0 cap_cmim w=18u l=18u
xrp2 tapp inp 0 rhigh w=2u l=7u

xdut inp inn clk outp outn vdd 0 latch
xcap outn outp flag vdd 0 capture
xcf flag 0 cparasitic c=10f

.control
set num_threads=1
save v(clk) v(outn) v(outp)
let half = vddc/2
let lo = vrefc - 0.03
let hi = vrefc + 0.03
let x = lo
let vn = 0
let vp = 0
let ok = 1
let step = 0
let below = 0
let above = 0
let threshold = 0

* threshold search: both ends must decide their own way, then bisect
* a step that leaves both outputs high is taken as the threshold itself, because the latch stays
* undecided only within a fraction of a millivolt of it (slow corner, 0.9 V); both low is a failure.
while step lt 12
  if step = 1
    let x = hi
  end
  if step gt 1
    let x = (lo + hi)/2
  end
  alter vtap dc = $&x
  tran 20p 32n
  meas tran vnend find v(outn) at=31.5n > /dev/null
  meas tran vpend find v(outp) at=31.5n > /dev/null
  let vn = vnend
  let vp = vpend
  destroy all
  let below = (vn lt half) & (vp gt half)
  let above = (vp lt half) & (vn gt half)
  if (vn lt half) & (vp lt half)
    let ok = 0
  end
  if (step = 0) & (below = 0)
    let ok = 0
  end
  if (step = 1) & (above = 0)
    let ok = 0
  end
  if ok = 0
    break
  end
  if (below = 0) & (above = 0)
    let lo = x
    let hi = x
    break
  end
  if (step gt 1) & (below = 1)
    let lo = x
  end
  if (step gt 1) & (above = 1)
    let hi = x
  end
  let step = step + 1
end
let threshold = (lo + hi)/2

* each overdrive both ways, clk pin fall to the falling output
let tlow = 0
let thigh = 0
foreach overdrive 0.5 1 2 5 10 20
  if ok = 1
    let x = threshold - $overdrive*1e-3
    alter vtap dc = $&x
    tran 20p 32n
    meas tran tdn trig v(clk) val=$&half td=21n fall=1 targ v(outn) val=$&half td=21n fall=1 > /dev/null
    meas tran vpend find v(outp) at=31.5n > /dev/null
    let tlow = 1e9*tdn
    let vp = vpend
    destroy all
    if vp lt half
      let ok = 0
    end
  end
  if ok = 1
    let x = threshold + $overdrive*1e-3
    alter vtap dc = $&x
    tran 20p 32n
    meas tran tdp trig v(clk) val=$&half td=21n fall=1 targ v(outp) val=$&half td=21n fall=1 > /dev/null
    meas tran vnend find v(outn) at=31.5n > /dev/null
    let thigh = 1e9*tdp
    let vn = vnend
    destroy all
    if vn lt half
      let ok = 0
    end
  end
  if ok = 1
    echo "overdrive $overdrive mV: $&tlow ns below, $&thigh ns above"
  else
    echo "overdrive $overdrive mV: decision failed"
  end
end

if ok = 1
  let thrmv = 1000*(threshold - vrefc)
  echo "threshold_offset_mv = $&thrmv"
else
  echo "threshold search or a timed decision failed, no figure"
end
.endc
.end
