tap mux alone: on-resistance of every gate from ladder-like sources into the latch inputs

* supplies
vsup vdd 0 {vdd}
vss vss 0 0
vbuf vbuf 0 {vdd}
vrsrc vrsrc 0 {vref}

* main taps: rhigh dividers near 0.28 of the rail with the ladder's thevenin resistance (about
* 60 kohm) and a MIM capacitor to vss, one per input
xut0 vdd lt0 vss rhigh w=1u l=140u
xdt0 lt0 vss vss rhigh w=1u l=55u
xct0 lt0 vss cap_cmim w=18u l=18u
xut1 vdd lt1 vss rhigh w=1u l=140u
xdt1 lt1 vss vss rhigh w=1u l=55u
xct1 lt1 vss cap_cmim w=18u l=18u
xut2 vdd lt2 vss rhigh w=1u l=140u
xdt2 lt2 vss vss rhigh w=1u l=55u
xct2 lt2 vss cap_cmim w=18u l=18u
xut3 vdd lt3 vss rhigh w=1u l=140u
xdt3 lt3 vss vss rhigh w=1u l=55u
xct3 lt3 vss cap_cmim w=18u l=18u
xut4 vdd lt4 vss rhigh w=1u l=140u
xdt4 lt4 vss vss rhigh w=1u l=55u
xct4 lt4 vss cap_cmim w=18u l=18u
xut5 vdd lt5 vss rhigh w=1u l=140u
xdt5 lt5 vss vss rhigh w=1u l=55u
xct5 lt5 vss cap_cmim w=18u l=18u
xut6 vdd lt6 vss rhigh w=1u l=140u
xdt6 lt6 vss vss rhigh w=1u l=55u
xct6 lt6 vss cap_cmim w=18u l=18u
xut7 vdd lt7 vss rhigh w=1u l=140u
xdt7 lt7 vss vss rhigh w=1u l=55u
xct7 lt7 vss cap_cmim w=18u l=18u

* replica taps: vref through the same thevenin resistance, MIM capacitor to vss
xur0 vrsrc lr0 vss rhigh w=1u l=40u
xcr0 lr0 vss cap_cmim w=18u l=18u
xur1 vrsrc lr1 vss rhigh w=1u l=40u
xcr1 lr1 vss cap_cmim w=18u l=18u
xur2 vrsrc lr2 vss rhigh w=1u l=40u
xcr2 lr2 vss cap_cmim w=18u l=18u
xur3 vrsrc lr3 vss rhigh w=1u l=40u
xcr3 lr3 vss cap_cmim w=18u l=18u
xur4 vrsrc lr4 vss rhigh w=1u l=40u
xcr4 lr4 vss cap_cmim w=18u l=18u
xur5 vrsrc lr5 vss rhigh w=1u l=40u
xcr5 lr5 vss cap_cmim w=18u l=18u
xur6 vrsrc lr6 vss rhigh w=1u l=40u
xcr6 lr6 vss cap_cmim w=18u l=18u
xur7 vrsrc lr7 vss rhigh w=1u l=40u
xcr7 lr7 vss cap_cmim w=18u l=18u

* current probes between the sources and the mux inputs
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

* latch input estimate on each output: a pmos of the input pair's size (10u/0.4u) with source, drain
* and body on vdd, so that its channel is on as while the pair integrates, and the top level's 3 ff
* of wiring
xltap vdd tap vdd vdd sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xlref vdd ref vdd vdd sg13_lv_pmos w=10u l=0.4u as=3.4p ad=3.4p ps=20.68u pd=20.68u
xcwtap tap vss cparasitic c=3f
xcwref ref vss cparasitic c=3f

* one-hot select from kit buffers with 100 ps input edges, code c from 100 + 20c ns for 20 ns
vsel0 sel0 0 pwl(0 {vdd} 120n {vdd} 120.1n 0)
xbuf0 en0 sel0 vbuf vss sg13g2_buf_1
vsel1 sel1 0 pwl(0 0 120n 0 120.1n {vdd} 140n {vdd} 140.1n 0)
xbuf1 en1 sel1 vbuf vss sg13g2_buf_1
vsel2 sel2 0 pwl(0 0 140n 0 140.1n {vdd} 160n {vdd} 160.1n 0)
xbuf2 en2 sel2 vbuf vss sg13g2_buf_1
vsel3 sel3 0 pwl(0 0 160n 0 160.1n {vdd} 180n {vdd} 180.1n 0)
xbuf3 en3 sel3 vbuf vss sg13g2_buf_1
vsel4 sel4 0 pwl(0 0 180n 0 180.1n {vdd} 200n {vdd} 200.1n 0)
xbuf4 en4 sel4 vbuf vss sg13g2_buf_1
vsel5 sel5 0 pwl(0 0 200n 0 200.1n {vdd} 220n {vdd} 220.1n 0)
xbuf5 en5 sel5 vbuf vss sg13g2_buf_1
vsel6 sel6 0 pwl(0 0 220n 0 220.1n {vdd} 240n {vdd} 240.1n 0)
xbuf6 en6 sel6 vbuf vss sg13g2_buf_1
vsel7 sel7 0 pwl(0 0 240n 0 240.1n {vdd} 260n {vdd} 260.1n 0)
xbuf7 en7 sel7 vbuf vss sg13g2_buf_1

* test current into both outputs in each slot: +0.5 uA from 4 ns, -0.5 uA from 12 ns
* the first 100 ns let the sources settle on code 0
itap 0 tap pwl(0 0 104n 0 104.1n 0.5u 112n 0.5u 112.1n -0.5u 120n -0.5u 120.1n 0 124n 0 124.1n 0.5u 132n 0.5u 132.1n -0.5u 140n -0.5u 140.1n 0 144n 0 144.1n 0.5u 152n 0.5u 152.1n -0.5u 160n -0.5u 160.1n 0 164n 0 164.1n 0.5u 172n 0.5u 172.1n -0.5u 180n -0.5u 180.1n 0 184n 0 184.1n 0.5u 192n 0.5u 192.1n -0.5u 200n -0.5u 200.1n 0 204n 0 204.1n 0.5u 212n 0.5u 212.1n -0.5u 220n -0.5u 220.1n 0 224n 0 224.1n 0.5u 232n 0.5u 232.1n -0.5u 240n -0.5u 240.1n 0 244n 0 244.1n 0.5u 252n 0.5u 252.1n -0.5u 260n -0.5u 260.1n 0)
iref 0 ref pwl(0 0 104n 0 104.1n 0.5u 112n 0.5u 112.1n -0.5u 120n -0.5u 120.1n 0 124n 0 124.1n 0.5u 132n 0.5u 132.1n -0.5u 140n -0.5u 140.1n 0 144n 0 144.1n 0.5u 152n 0.5u 152.1n -0.5u 160n -0.5u 160.1n 0 164n 0 164.1n 0.5u 172n 0.5u 172.1n -0.5u 180n -0.5u 180.1n 0 184n 0 184.1n 0.5u 192n 0.5u 192.1n -0.5u 200n -0.5u 200.1n 0 204n 0 204.1n 0.5u 212n 0.5u 212.1n -0.5u 220n -0.5u 220.1n 0 224n 0 224.1n 0.5u 232n 0.5u 232.1n -0.5u 240n -0.5u 240.1n 0 244n 0 244.1n 0.5u 252n 0.5u 252.1n -0.5u 260n -0.5u 260.1n 0)

.control
set num_threads=1
save v(tap) v(ref) v(t0) v(r0) v(t1) v(r1) v(t2) v(r2) v(t3) v(r3) v(t4) v(r4) v(t5) v(r5) v(t6) v(r6) v(t7) v(r7) i(vit0) i(vir0) i(vit1) i(vir1) i(vit2) i(vir2) i(vit3) i(vir3) i(vit4) i(vir4) i(vit5) i(vir5) i(vit6) i(vir6) i(vit7) i(vir7)
tran 0.1n 260n

let ron_worst = 0
let missing = 0
foreach c 0 1 2 3 4 5 6 7
  let tpos = 100n + 20n*$c + 11.9n
  let tneg = 100n + 20n*$c + 19.9n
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
      * the probe reads current from the source into the mux, so the injected current reads negative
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
end

if missing > 0
  echo "error: $&missing measures did not run or read a negative resistance"
else
  let ron_kohm = ron_worst/1e3
  echo "ron_kohm = $&ron_kohm"
end
.endc
.end
