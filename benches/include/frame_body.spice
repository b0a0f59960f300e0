* Frame bench body

.include benches/include/frame_sources.spice

.csparam tend = {tend}
.csparam tframe0 = {nstart*tclk}
.csparam tfirst = {(nstart + 3.75)*tclk}
.csparam tfirstp = {(nstart + 91.75)*tclk}
.csparam tlastp = {(nstart + 238.75)*tclk}
.csparam vsupply = {vdd}
* Largest step, which the frame bench sets from its ladder. With 2 ns, Newton attempts at the
* clock edges failed often and one that ran away to NaN ended the run.
.csparam tmax = 0.1n
.options method=trap

.control
* keep the analog truncation tolerance, which XSPICE would cut to 1
set xtrtol=7
save v(clk) v(y) v(bitvalid) i(vdda) v(xslice.s1p) v(xslice.s1n)
* Set the largest step on purpose, because without it the print step would be the largest.
tran 0.2n $&tend 0 $&tmax uic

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
.endc
