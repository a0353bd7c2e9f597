* bench fixture: reference, clock and enable drivers, flag load

* 0.3 v reference through its source impedance
.subckt refsource out
vsrc src 0 dc {vref}
rsrc src out 5k
csrc out 0 1p
.ends refsource

* clock: the source's 100 ps edges through two kit buffers on the driver supply
.subckt clockdriver clk in vdrv
xbuf1 mid in vdrv 0 sg13g2_buf_1
xbuf2 clk mid vdrv 0 sg13g2_buf_4
.ends clockdriver

* static line from a kit buffer whose input is tied by the control block
.subckt linedriver out in vdrv
xbuf out in vdrv 0 sg13g2_buf_1
.ends linedriver

* flag load: a logic input and 10 ff of wiring
.subckt flagload flag vdrv
xgate dead flag vdrv 0 sg13g2_buf_1
cload flag 0 10f
.ends flagload
