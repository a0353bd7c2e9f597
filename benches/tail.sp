integrated gain of the input pair with the narrow tail against a wide one
.csparam vddc={vdd}
.csparam vrefc={vref}

* bench supplies
vsup vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock: one settling decision, then the measured one at 22 ns
vclk clkin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 32n 0 32.1n {vdd})
xclkn clkn clkin vbuf 0 sg13g2_buf_4
xclkw clkw clkin vbuf 0 sg13g2_buf_4

* inputs through a tap-like impedance, one network per latch
vtap srcn 0 dc {vref}
vrefsrc srcp 0 dc {vref}
xrn1n srcn tapnn 0 rhigh w=2u l=86u
xcnn tapnn 0 cap_cmim w=18u l=18u
xrn2n tapnn innn 0 rhigh w=2u l=7u
xrp1n srcp tappn 0 rhigh w=2u l=86u
xcpn tappn 0 cap_cmim w=18u l=18u
xrp2n tappn inpn 0 rhigh w=2u l=7u
xrn1w srcn tapnw 0 rhigh w=2u l=86u
xcnw tapnw 0 cap_cmim w=18u l=18u
xrn2w tapnw innw 0 rhigh w=2u l=7u
xrp1w srcp tappw 0 rhigh w=2u l=86u
xcpw tappw 0 cap_cmim w=18u l=18u
xrp2w tappw inpw 0 rhigh w=2u l=7u

* design tail and an 8 um tail
xnarrow inpn innn clkn outpn outnn vdd 0 latch
xwide inpw innw clkw outpw outnw vdd 0 latch wt=8u
xcapn outnn outpn flagn vdd 0 capture
xcapw outnw outpw flagw vdd 0 capture
xcfn flagn 0 cparasitic c=10f
xcfw flagw 0 cparasitic c=10f

.control
set num_threads=1
save v(clkn) v(clkw) v(outnn) v(outpn) v(outnw) v(outpw) v(xnarrow.x1) v(xnarrow.x2) v(xnarrow.cs) v(xwide.x1) v(xwide.x2) v(xwide.cs)
let half = vddc/2
let vid = 0.001
let dn = vector(2)
let dw = vector(2)
let csn = 0
let csw = 0
let tn = 0
let tw = 0
let ok = 1

* inn 1 mv below and then above inp; the pair's gain is half the change of x2 - x1 when x reaches vdd/2
let k = 0
while k lt 2
  let x = vrefc - vid*(1 - 2*k)
  alter vtap dc = $&x
  tran 20p 32n
  let xmeann = (v(xnarrow.x1) + v(xnarrow.x2))/2
  let xdiffn = v(xnarrow.x2) - v(xnarrow.x1)
  let xmeanw = (v(xwide.x1) + v(xwide.x2))/2
  let xdiffw = v(xwide.x2) - v(xwide.x1)
  meas tran tmidn when xmeann=$&half rise=1 td=21n > /dev/null
  meas tran tmidw when xmeanw=$&half rise=1 td=21n > /dev/null
  meas tran diffn find xdiffn at=$&tmidn > /dev/null
  meas tran diffw find xdiffw at=$&tmidw > /dev/null
  meas tran csnarrow find v(xnarrow.cs) at=$&tmidn > /dev/null
  meas tran cswide find v(xwide.cs) at=$&tmidw > /dev/null
  if k = 0
    meas tran tdecn trig v(clkn) val=$&half td=21n fall=1 targ v(outnn) val=$&half td=21n fall=1 > /dev/null
    meas tran tdecw trig v(clkw) val=$&half td=21n fall=1 targ v(outnw) val=$&half td=21n fall=1 > /dev/null
    meas tran endn find v(outpn) at=31.5n > /dev/null
    meas tran endw find v(outpw) at=31.5n > /dev/null
    let tn = tdecn
    let tw = tdecw
    let csn = csnarrow
    let csw = cswide
    if (endn lt half) | (endw lt half)
      let ok = 0
    end
  end
  let dn[k] = diffn
  let dw[k] = diffw
  destroy all
  let k = k + 1
end

if ok = 1
  let gainn = (dn[0] - dn[1])/(2*vid)
  let gainw = (dw[0] - dw[1])/(2*vid)
  let ratio = gainn/gainw
  let tnn = 1e9*tn
  let twn = 1e9*tw
  echo "gain_narrow = $&gainn"
  echo "gain_wide = $&gainw"
  echo "gain_ratio = $&ratio"
  echo "vcs_narrow_v = $&csn"
  echo "vcs_wide_v = $&csw"
  echo "t_dec_1mv_narrow_ns = $&tnn"
  echo "t_dec_1mv_wide_ns = $&twn"
else
  echo "a latch decided the wrong way, no figure"
end
.endc
.end
