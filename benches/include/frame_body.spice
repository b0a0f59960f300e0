* Frame bench body

.include benches/include/frame_sources.spice
.include benches/include/step_windows.spice

.csparam tend = {tend}
.csparam tframe0 = {nstart*tclk}
.csparam tfirst = {(nstart + 3.75)*tclk}
.csparam tfirstp = {(nstart + 91.75)*tclk}
.csparam tlastp = {(nstart + 238.75)*tclk}
.csparam tdvalid = {(nstart + 239.5)*tclk}
.csparam tclock = {tclk}
.csparam vsupply = {vdd}
* Largest step, set by the frame bench's ladder
.csparam tmax = 0.2n
.options method=trap
* KLU factors the frame matrix faster than Sparse 1.3
.options klu

.control
* keep the analog truncation tolerance, which XSPICE would cut to 1
set xtrtol=7
save v(clk) v(y) v(bitvalid) i(vdda) v(xslice.s1p) v(xslice.s1n) v(dvalid) v(stepwin)
+ v(dout0) v(dout1) v(dout2) v(dout3) v(dout4) v(dout5) v(dout6)
+ v(dout7) v(dout8) v(dout9) v(dout10) v(dout11) v(dout12) v(dout13)
* Set the largest step on purpose, because without it the print step would be the largest.
tran 0.2n $&tend 0 $&tmax uic
rusage all

* largest accepted step inside the switching windows
let n = length(time)
let last = n - 1
let prev = n - 2
let inside = v(stepwin) ge 0.999
let both = inside[1,$&last] * inside[0,$&prev]
let accepted = time[1,$&last] - time[0,$&prev]
let window_step_max_ns = 1e9 * vecmax(accepted * both)
echo "window_step_max_ns = $&window_step_max_ns"

* waveform for capture
set wr_singlescale
set wr_vecnames
wrdata frame.txt v(clk) v(y) v(bitvalid)

* analog power over the frame
meas tran idda avg i(vdda) from=$&tframe0 to=$&tend
let power_mw = -idda * vsupply * 1e3
echo "power_mw = $&power_mw"

* summing-node common mode at the first F, first P and last P transfers
meas tran sum_f_p find v(xslice.s1p) at=$&tfirst
meas tran sum_f_n find v(xslice.s1n) at=$&tfirst
let sum_cm_mv = (sum_f_p + sum_f_n) * 500
echo "sum_cm_mv = $&sum_cm_mv"
meas tran sum_p0_p find v(xslice.s1p) at=$&tfirstp
meas tran sum_p0_n find v(xslice.s1n) at=$&tfirstp
let sum_cm_first_p_mv = (sum_p0_p + sum_p0_n) * 500
echo "sum_cm_first_p_mv = $&sum_cm_first_p_mv"
meas tran sum_p1_p find v(xslice.s1p) at=$&tlastp
meas tran sum_p1_n find v(xslice.s1n) at=$&tlastp
let sum_cm_last_p_mv = (sum_p1_p + sum_p1_n) * 500
echo "sum_cm_last_p_mv = $&sum_cm_last_p_mv"

* decimator output in the clock after the last bit, and DVALID one clock either side
let tbefore = tdvalid - tclock
let tafter = tdvalid + tclock
meas tran dvalid_before find v(dvalid) at=$&tbefore
meas tran dvalid_level find v(dvalid) at=$&tdvalid
meas tran dvalid_after find v(dvalid) at=$&tafter
echo "dvalid_before = $&dvalid_before"
echo "dvalid_level = $&dvalid_level"
echo "dvalid_after = $&dvalid_after"
meas tran dout_level0 find v(dout0) at=$&tdvalid
echo "dout_level0 = $&dout_level0"
meas tran dout_level1 find v(dout1) at=$&tdvalid
echo "dout_level1 = $&dout_level1"
meas tran dout_level2 find v(dout2) at=$&tdvalid
echo "dout_level2 = $&dout_level2"
meas tran dout_level3 find v(dout3) at=$&tdvalid
echo "dout_level3 = $&dout_level3"
meas tran dout_level4 find v(dout4) at=$&tdvalid
echo "dout_level4 = $&dout_level4"
meas tran dout_level5 find v(dout5) at=$&tdvalid
echo "dout_level5 = $&dout_level5"
meas tran dout_level6 find v(dout6) at=$&tdvalid
echo "dout_level6 = $&dout_level6"
meas tran dout_level7 find v(dout7) at=$&tdvalid
echo "dout_level7 = $&dout_level7"
meas tran dout_level8 find v(dout8) at=$&tdvalid
echo "dout_level8 = $&dout_level8"
meas tran dout_level9 find v(dout9) at=$&tdvalid
echo "dout_level9 = $&dout_level9"
meas tran dout_level10 find v(dout10) at=$&tdvalid
echo "dout_level10 = $&dout_level10"
meas tran dout_level11 find v(dout11) at=$&tdvalid
echo "dout_level11 = $&dout_level11"
meas tran dout_level12 find v(dout12) at=$&tdvalid
echo "dout_level12 = $&dout_level12"
meas tran dout_level13 find v(dout13) at=$&tdvalid
echo "dout_level13 = $&dout_level13"
.endc
