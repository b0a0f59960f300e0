* Switching windows of the frame benches

* STEPWIN is high while the supplies ramp, after the power-down release and after every CLK edge
* until the last switching edge at ss_cold (about 15 ns) plus 10 ns. The benches print the largest
* accepted step inside it. It drives nothing.
.param twedge = 25n
.param twpre = 1n
.param twsupply = 40n
.param twpd = 150n
.param thalf = {tclk/2}
bstepwin stepwin 0 v = max(max(u2((twsupply + 1n - time)/1n),
+ min(u2((time - tpdrel + twpre)/twpre), u2((tpdrel + twpd + 1n - time)/1n))),
+ max(u2((time - thalf*floor(time/thalf) - thalf + twpre)/twpre),
+ u2((twedge + 1n - time + thalf*floor(time/thalf))/1n)))
