* core under test: static code select, rail with an edge source in series

* rail: dc level set by the search, vstep adds edges and ramps
vrail railsrc 0 dc 1.0
vstep railstep railsrc pwl(0 0 1u 0)
rrail railstep vdd 2
crail vdd 0 20p
vdrv vdrv 0 dc 1.0

vclk clkin 0 pulse(0 1.2 5n 100p 100p 9.9n 20n)
xclk clk clkin vdrv clockdriver
xref vref refsource

* static code select
ven0 enin0 0 dc 0
ven1 enin1 0 dc 0
ven2 enin2 0 dc 0
ven3 enin3 0 dc 0
ven4 enin4 0 dc 0
ven5 enin5 0 dc 0
ven6 enin6 0 dc 0
ven7 enin7 0 dc 0
xen0 en0 enin0 vdrv linedriver
xen1 en1 enin1 vdrv linedriver
xen2 en2 enin2 vdrv linedriver
xen3 en3 enin3 vdrv linedriver
xen4 en4 enin4 vdrv linedriver
xen5 en5 enin5 vdrv linedriver
xen6 en6 enin6 vdrv linedriver
xen7 en7 enin7 vdrv linedriver

xdut vdd 0 vref clk en0 en1 en2 en3 en4 en5 en6 en7 flag ledtrip_core
xload flag vdrv flagload
