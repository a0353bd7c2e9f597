tapmux on-resistance and off-leakage with the ladder on its inputs

* supplies
vsup vdd 0 {vdd}
vss vss 0 0
vbuf vbuf 0 {vdd}
vrsrc vrsrc 0 {vref}
rref vrsrc vref 5k
cref vref 0 1p

xlad vdd vss vref lt0 lt1 lt2 lt3 lt4 lt5 lt6 lt7 lr0 lr1 lr2 lr3 lr4 lr5 lr6 lr7 ladder

* current probes between the ladder and the mux inputs
vit0 lt0 t0 0
vit1 lt1 t1 0
vit2 lt2 t2 0
vit3 lt3 t3 0
vit4 lt4 t4 0
vit5 lt5 t5 0
vit6 lt6 t6 0
vit7 lt7 t7 0
vir0 lr0 r0 0
vir1 lr1 r1 0
vir2 lr2 r2 0
vir3 lr3 r3 0
vir4 lr4 r4 0
vir5 lr5 r5 0
vir6 lr6 r6 0
vir7 lr7 r7 0

xmux t0 t1 t2 t3 t4 t5 t6 t7 r0 r1 r2 r3 r4 r5 r6 r7 en0 en1 en2 en3 en4 en5 en6 en7 tap ref vdd vss tapmux

* the latch as load, held in reset, with the top's wiring on tap and ref
vclk clkin 0 dc {vdd}
xclk clk clkin vbuf vss sg13g2_buf_4
xlatch ref tap clk outp outn vdd vss latch
xcapture outn outp flag vdd vss capture
xcwtap tap vss cparasitic c=3f
xcwref ref vss cparasitic c=3f

* one-hot select from kit buffers with 100 ps input edges: code c for 20 ns from 20c ns
* (leakage), then again for 15 ns from 160 + 15c ns (on-resistance)
vsel0 sel0 0 pwl(0 {vdd} 20n {vdd} 20.1n 0 160n 0 160.1n {vdd} 175n {vdd} 175.1n 0)
xbuf0 en0 sel0 vbuf vss sg13g2_buf_1
vsel1 sel1 0 pwl(0 0 20n 0 20.1n {vdd} 40n {vdd} 40.1n 0 175n 0 175.1n {vdd} 190n {vdd} 190.1n 0)
xbuf1 en1 sel1 vbuf vss sg13g2_buf_1
vsel2 sel2 0 pwl(0 0 40n 0 40.1n {vdd} 60n {vdd} 60.1n 0 190n 0 190.1n {vdd} 205n {vdd} 205.1n 0)
xbuf2 en2 sel2 vbuf vss sg13g2_buf_1
vsel3 sel3 0 pwl(0 0 60n 0 60.1n {vdd} 80n {vdd} 80.1n 0 205n 0 205.1n {vdd} 220n {vdd} 220.1n 0)
xbuf3 en3 sel3 vbuf vss sg13g2_buf_1
vsel4 sel4 0 pwl(0 0 80n 0 80.1n {vdd} 100n {vdd} 100.1n 0 220n 0 220.1n {vdd} 235n {vdd} 235.1n 0)
xbuf4 en4 sel4 vbuf vss sg13g2_buf_1
vsel5 sel5 0 pwl(0 0 100n 0 100.1n {vdd} 120n {vdd} 120.1n 0 235n 0 235.1n {vdd} 250n {vdd} 250.1n 0)
xbuf5 en5 sel5 vbuf vss sg13g2_buf_1
vsel6 sel6 0 pwl(0 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0 250n 0 250.1n {vdd} 265n {vdd} 265.1n 0)
xbuf6 en6 sel6 vbuf vss sg13g2_buf_1
vsel7 sel7 0 pwl(0 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0 265n 0 265.1n {vdd} 280n {vdd} 280.1n 0)
xbuf7 en7 sel7 vbuf vss sg13g2_buf_1

* test current into both outputs in the on-resistance slots: +1 uA from 2 ns, -1 uA from 8 ns, off at 14 ns
itap 0 tap pwl(0 0 162n 0 162.1n 1u 168n 1u 168.1n -1u 174n -1u 174.1n 0 177n 0 177.1n 1u 183n 1u 183.1n -1u 189n -1u 189.1n 0 192n 0 192.1n 1u 198n 1u 198.1n -1u 204n -1u 204.1n 0 207n 0 207.1n 1u 213n 1u 213.1n -1u 219n -1u 219.1n 0 222n 0 222.1n 1u 228n 1u 228.1n -1u 234n -1u 234.1n 0 237n 0 237.1n 1u 243n 1u 243.1n -1u 249n -1u 249.1n 0 252n 0 252.1n 1u 258n 1u 258.1n -1u 264n -1u 264.1n 0 267n 0 267.1n 1u 273n 1u 273.1n -1u 279n -1u 279.1n 0)
iref 0 ref pwl(0 0 162n 0 162.1n 1u 168n 1u 168.1n -1u 174n -1u 174.1n 0 177n 0 177.1n 1u 183n 1u 183.1n -1u 189n -1u 189.1n 0 192n 0 192.1n 1u 198n 1u 198.1n -1u 204n -1u 204.1n 0 207n 0 207.1n 1u 213n 1u 213.1n -1u 219n -1u 219.1n 0 222n 0 222.1n 1u 228n 1u 228.1n -1u 234n -1u 234.1n 0 237n 0 237.1n 1u 243n 1u 243.1n -1u 249n -1u 249.1n 0 252n 0 252.1n 1u 258n 1u 258.1n -1u 264n -1u 264.1n 0 267n 0 267.1n 1u 273n 1u 273.1n -1u 279n -1u 279.1n 0)

.control
set num_threads=1
save v(tap) v(ref) v(t0) v(r0) v(t1) v(r1) v(t2) v(r2) v(t3) v(r3) v(t4) v(r4) v(t5) v(r5) v(t6) v(r6) v(t7) v(r7) i(vit0) i(vir0) i(vit1) i(vir1) i(vit2) i(vir2) i(vit3) i(vir3) i(vit4) i(vir4) i(vit5) i(vir5) i(vit6) i(vir6) i(vit7) i(vir7)
tran 0.1n 280n

let ron_worst = 0
let pin_worst = 0
let missing = 0
foreach c 0 1 2 3 4 5 6 7
  let tlk = 20n*$c + 19n
  let tpos = 160n + 15n*$c + 7.9n
  let tneg = 160n + 15n*$c + 13.9n

  * selected gate, both sides
  let dtap = v(tap) - v(t$c)
  let dref = v(ref) - v(r$c)
  let itap = i(vit$c)
  let iref = i(vir$c)
  foreach side tap ref
    let vp = -1e30
    let vn = -1e30
    let ip = -1e30
    let in = -1e30
    meas tran vp find d$side at=$&tpos
    meas tran vn find d$side at=$&tneg
    meas tran ip find i$side at=$&tpos
    meas tran in find i$side at=$&tneg
    if vp < -1e29 | vn < -1e29 | ip < -1e29 | in < -1e29
      let missing = missing + 1
    else
      * the probe reads current from the ladder into the mux, so the injected current reads negative
      let ron = (vp - vn)/(in - ip)
      echo "ron_$side$c = $&ron"
      if ron > ron_worst
        let ron_worst = ron
      end
      if ron < 0
        let missing = missing + 1
      end
    end
  end

  * current into the seven unselected pins, junctions included
  let pin = 0
  foreach u 0 1 2 3 4 5 6 7
    if $u ne $c
      let ip = -1e30
      meas tran ip find i(vit$u) at=$&tlk
      if ip < -1e29
        let missing = missing + 1
      else
        let pin = pin + abs(ip)
      end
    end
  end
  if pin > pin_worst
    let pin_worst = pin
  end
end

if missing > 0
  echo "error: $&missing measures did not run"
else
  let ron_kohm = ron_worst/1e3
  echo "ron_kohm = $&ron_kohm"
  * unselected pin currents with their own junctions, which the replica pins match
  let pin_leak_na = pin_worst*1e9
  echo "pin_leak_na = $&pin_leak_na"
end
.endc
.end
