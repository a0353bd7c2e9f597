noise: latch and code 7 tap noise referred to the rail, an estimate from .noise
.include circuit/ledtrip.sp
.include benches/fixture.sp

* .noise is not supported with klu, so this bench runs on the sparse solver whatever the
* configuration asks for; it holds a few thousand elements and runs in seconds either way
.option sparse

.csparam vddc={vdd}
.csparam vrefc={vref}

* bench supplies
vsup vdd 0 dc {vdd} ac 1
vdrv vdrv 0 {vdd}
vhigh highin 0 dc {vdd}
vlow lowin 0 dc 0

* integration run
* the real latch with both inputs on the reference through its source impedance, one settling
* decision, then the measured one from 22 ns
vclk clkin 0 pwl(0 {vdd} 2n {vdd} 2.1n 0 12n 0 12.1n {vdd} 22n {vdd} 22.1n 0 32n 0 32.1n {vdd})
xclk clk clkin vdrv clockdriver
xrefp runp refsource
xrefn runn refsource
xrun runp runn clk runoutp runoutn vdd 0 latch
xcaprun runoutn runoutp runflag vdd 0 capture

* latch held in its integration phase
* a .op with the clock low regenerates or sits metastable, so the tail is switched on by a low clock
* pin and the nodes are pinned instead: x1 and x2 at the mid-integration voltage, o1 and o2 at
* their reset level. the inputs come straight from sources, because over the band the mux and
* the compensation capacitors show the gates a few hundred ohms, whose noise is counted below.
vinp dutp 0 dc {vref} ac 1
vinn dutn 0 dc {vref}
xclklow clklow lowin vdrv linedriver
xdut dutp dutn clklow dutoutp dutoutn vdd 0 latch
xcapdut dutoutn dutoutp dutflag vdd 0 capture
vmid mid 0 dc 0
vx1 xdut.x1 mid dc 0
vx2 xdut.x2 mid dc 0
vo1 xdut.o1 0 dc 0
vo2 xdut.o2 0 dc 0

* drain currents sensed without noise, 1 v per a
hx1 sense1 0 vx1 1
hx2 sense2 0 vx2 1

* core at code 7, clock held high so that its latch rests in reset
* in reset the pair's gate capacitance differs from that while integrating by a few femtofarads,
* against about 4 pf of compensation on the tap
xclkhigh clkhigh highin vdrv linedriver
xen7 en7 highin vdrv linedriver
xenoff enoff lowin vdrv linedriver
xref vref refsource
xcore vdd 0 vref clkhigh enoff enoff enoff enoff enoff enoff enoff en7 coreflag ledtrip_core
xflag coreflag vdrv flagload

* unit current between ref and tap for their impedance, off during the noise runs
iprobe xcore.ref xcore.tap dc 0 ac 0

* thermometer for 4kT
bkelvin kelvin 0 v = temper + 273.15

.control
set num_threads=1
save v(xrun.ck) v(xrun.x1) v(xrun.x2) v(xrun.o1) v(xrun.o2)

* integration time and mid-integration voltage
* integration runs from the latch's own clock falling through half the supply until the common mode
* of o1 and o2 passes a tenth of the supply, where the cross-coupled pmos lift them and
* regeneration takes over. the mid-integration voltage is the x1, x2 common mode halfway through.
* ending the window there rather than at regeneration gives the wider band and the larger estimate.
tran 10p 32n
let s_half = vddc/2
let s_lift = vddc/10
let xcm = (v(xrun.x1) + v(xrun.x2))/2
let ocm = (v(xrun.o1) + v(xrun.o2))/2
meas tran s_start when v(xrun.ck)=$&s_half fall=1 td=21n > /dev/null
meas tran s_end when ocm=$&s_lift rise=1 td=21n > /dev/null
let s_middle = (s_start + s_end)/2
meas tran s_xmid find xcm at=$&s_middle > /dev/null
set s_start_at = "$&s_start"
set s_end_at = "$&s_end"
set s_mid_volts = "$&s_xmid"
destroy all
delete all

setplot const
let s_int = $s_end_at - $s_start_at
let s_band = 1/(2*s_int)
let s_mid = $s_mid_volts
let s_int_ns = s_int*1e9
let s_band_mhz = s_band*1e-6
echo "t_int_ns = $&s_int_ns"
echo "band_mhz = $&s_band_mhz"
echo "mid_integration_v = $&s_mid"
alter vmid dc = $&s_mid

* tap ratio and temperature
op
let s_ratio = v(xcore.tap)/v(vdd)
set s_ratio_value = "$&s_ratio"
let s_kelvin = v(kelvin)
set s_kelvin_value = "$&s_kelvin"
let s_pair = (i(vx1) + i(vx2))*1e6
set s_pair_value = "$&s_pair"
destroy all
setplot const
let s_ratio = $s_ratio_value
let s_kelvin = $s_kelvin_value
echo "tap_ratio = $&s_ratio"
echo "pair_current_ua = $s_pair_value"

* latch noise, input-referred over 1 khz to 1/(2 t_int)
* devices are silent in a transient, so the clocked latch's noise is estimated from this frozen
* integration point. the noise runs need the sparse solver, because klu breaks .noise.
* noise slower than 1 khz drifts the trip point over milliseconds rather than from one decision to
* the next, so it is left out of the band
noise v(sense1, sense2) vinp dec 20 1k $&s_band
let s_noise = inoise_total
set s_latch_value = "$&s_noise"
destroy all

* tap noise, tap against ref at the latch inputs over the same band
noise v(xcore.tap, xcore.ref) vsup dec 20 1k $&s_band
let s_noise = onoise_total
set s_tap_value = "$&s_noise"
destroy all

* resistor noise check, density at 100 khz against 4kT times the real part of the impedance
* the density is read as the noise integrated over a 1 khz band around it, because the integrated
* plot is the one left current after a noise run
noise v(xcore.tap, xcore.ref) vsup lin 2 99.5k 100.5k
let s_density = onoise_total^2/1e3
set s_density_value = "$&s_density"
destroy all
alter @vinp[acmag] = 0
alter @vsup[acmag] = 0
alter @iprobe[acmag] = 1
ac lin 1 100k 100k
let s_real = real(v(xcore.tap) - v(xcore.ref))
set s_real_value = "$&s_real"
destroy all

setplot const
let s_latch = $s_latch_value*1e6
let s_tap = $s_tap_value*1e6
let s_latch_rail = s_latch/s_ratio
let s_tap_rail = s_tap/s_ratio
let s_total_rail = sqrt(s_latch_rail^2 + s_tap_rail^2)
let s_nyquist = $s_density_value/(4*1.380649e-23*s_kelvin*$s_real_value)
let s_thevenin = $s_real_value*1e-3
echo "noise_latch_uv = $&s_latch"
echo "noise_tap_uv = $&s_tap"
echo "noise_latch_rail_uv = $&s_latch_rail"
echo "noise_tap_rail_uv = $&s_tap_rail"
echo "noise_rail_uv = $&s_total_rail"
echo "tap_resistance_kohm = $&s_thevenin"
echo "tap_noise_over_4ktr = $&s_nyquist"
.endc
.end
