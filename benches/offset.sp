latch input offset from a threshold search, one mismatch sample a run
.csparam vddc={vdd}
.csparam vrefc={vref}

* bench supplies
vsup vdd 0 {vdd}
vbuf vbuf 0 {vdd}

* clock: one settling decision, then the counted one at 22 ns
vclk clkin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 32n 0 32.1n {vdd})
xclk clk clkin vbuf 0 sg13g2_buf_4

* code 7 through the real tap mux, each side from its own source network
* the network matches tap 7 of the ladder: 14 of its rhigh units (57.7 kohm against a thevenin
* resistance of 57.9 kohm) and its two compensation capacitors, the upper one to vdd
vtap srctap 0 dc {vref}
xrt1 srctap nt1 0 rhigh w=2.6u l=7.52u
xrt2 nt1 nt2 0 rhigh w=2.6u l=7.52u
xrt3 nt2 nt3 0 rhigh w=2.6u l=7.52u
xrt4 nt3 nt4 0 rhigh w=2.6u l=7.52u
xrt5 nt4 nt5 0 rhigh w=2.6u l=7.52u
xrt6 nt5 nt6 0 rhigh w=2.6u l=7.52u
xrt7 nt6 nt7 0 rhigh w=2.6u l=7.52u
xrt8 nt7 nt8 0 rhigh w=2.6u l=7.52u
xrt9 nt8 nt9 0 rhigh w=2.6u l=7.52u
xrt10 nt9 nt10 0 rhigh w=2.6u l=7.52u
xrt11 nt10 nt11 0 rhigh w=2.6u l=7.52u
xrt12 nt11 nt12 0 rhigh w=2.6u l=7.52u
xrt13 nt12 nt13 0 rhigh w=2.6u l=7.52u
xrt14 nt13 t7 0 rhigh w=2.6u l=7.52u
xcut t7 vdd cap_cmim w=9.73u l=9.73u
xcdt t7 0 cap_cmim w=16.11u l=16.11u

* replica side, both capacitors to vss as in the replica ladder
vrefsrc srcref 0 dc {vref}
xrr1 srcref nr1 0 rhigh w=2.6u l=7.52u
xrr2 nr1 nr2 0 rhigh w=2.6u l=7.52u
xrr3 nr2 nr3 0 rhigh w=2.6u l=7.52u
xrr4 nr3 nr4 0 rhigh w=2.6u l=7.52u
xrr5 nr4 nr5 0 rhigh w=2.6u l=7.52u
xrr6 nr5 nr6 0 rhigh w=2.6u l=7.52u
xrr7 nr6 nr7 0 rhigh w=2.6u l=7.52u
xrr8 nr7 nr8 0 rhigh w=2.6u l=7.52u
xrr9 nr8 nr9 0 rhigh w=2.6u l=7.52u
xrr10 nr9 nr10 0 rhigh w=2.6u l=7.52u
xrr11 nr10 nr11 0 rhigh w=2.6u l=7.52u
xrr12 nr11 nr12 0 rhigh w=2.6u l=7.52u
xrr13 nr12 nr13 0 rhigh w=2.6u l=7.52u
xrr14 nr13 r7 0 rhigh w=2.6u l=7.52u
xcur r7 0 cap_cmim w=9.73u l=9.73u
xcdr r7 0 cap_cmim w=16.11u l=16.11u

* unselected gates on a tap-like node at each source level; straight on the ideal source, one
* mismatch sample stopped with a timestep too small on that source's branch
xrtoff srctap tapoff 0 rhigh w=2.6u l=7.52u
xctoff tapoff 0 cap_cmim w=18u l=18u
xrroff srcref refoff 0 rhigh w=2.6u l=7.52u
xcroff refoff 0 cap_cmim w=18u l=18u

* en7 from a kit buffer, the others held low by one
vsel selin 0 dc {vdd}
xsel en7 selin vbuf 0 sg13g2_buf_1
xoff enoff 0 vbuf 0 sg13g2_buf_1
xmux tapoff tapoff tapoff tapoff tapoff tapoff tapoff t7 refoff refoff refoff refoff refoff refoff refoff r7
+ enoff enoff enoff enoff enoff enoff enoff en7 inn inp vdd 0 tapmux

xdut inp inn clk outp outn vdd 0 latch
xcap outn outp flag vdd 0 capture
xcf flag 0 cparasitic c=10f

* gear's truncation-error bound at 2, as in the trip bench, with the step capped at 0.5 ns. at tt
* the 30 samples read within 0.06 mV rms of a 10 ps step cap (0.035 mV rms for the 20 ps cap this
* bench had), and each run takes about 40 % of the time
.option trtol=2

.control
set num_threads=1
save v(outn) v(outp)
let half = vddc/2
* the window spans more than six times the offset sigma each way, and 9 decisions resolve it to
* 0.06 mv
let window_low = vrefc - 0.015
let window_high = vrefc + 0.015
let lo = window_low
let hi = window_high
let x = lo
let vn = 0
let vp = 0
let ok = 1
let step = 0
let below = 0
let above = 0
let below_seen = 0
let above_seen = 0
let threshold = 0

* threshold search: bisection of the window in 9 decisions
* a step that leaves both outputs high is taken as the threshold itself, because the latch stays
* undecided only within a fraction of a millivolt of it (slow corner, 0.9 V); both low is a failure.
while step lt 9
  let x = (lo + hi)/2
  alter vtap dc = $&x
  tran 20p 32n 0 0.5n
  meas tran vnend find v(outn) at=31.5n > /dev/null
  meas tran vpend find v(outp) at=31.5n > /dev/null
  let vn = vnend
  let vp = vpend
  destroy all
  let below = (vn lt half) & (vp gt half)
  let above = (vp lt half) & (vn gt half)
  if (vn lt half) & (vp lt half)
    let ok = 0
    break
  end
  if (below = 0) & (above = 0)
    let lo = x
    let hi = x
    break
  end
  if below = 1
    let lo = x
    let below_seen = 1
  end
  if above = 1
    let hi = x
    let above_seen = 1
  end
  let step = step + 1
end
let threshold = (lo + hi)/2

* an end of the window that no decision confirmed must decide its own way, else the threshold
* lies outside the window or the latch never decided
let end_step = 0
while (ok = 1) & (end_step lt 2)
  let check = ((end_step = 0) & (below_seen = 0)) | ((end_step = 1) & (above_seen = 0))
  if check
    let x = window_low + (window_high - window_low)*end_step
    alter vtap dc = $&x
    tran 20p 32n 0 0.5n
    meas tran vnend find v(outn) at=31.5n > /dev/null
    meas tran vpend find v(outp) at=31.5n > /dev/null
    let vn = vnend
    let vp = vpend
    destroy all
    if (end_step = 0) & ((vn gt half) | (vp lt half))
      let ok = 0
    end
    if (end_step = 1) & ((vp gt half) | (vn lt half))
      let ok = 0
    end
  end
  let end_step = end_step + 1
end

if ok = 1
  let offset = 1000*(threshold - vrefc)
  echo "vos_mv = $&offset"
else
  echo "threshold search failed, no figure"
end
.endc
.end
