* Frame bench body

* clock and frame timing
.param tclk = 67.5676n
.param gapclocks = 8

* supplies, ramped from zero because the run starts without an operating point
vdda vdda_in 0 pwl(0 0 20n {vdd})
rvdda vdda_in VDDA 0.2
vssa VSSA 0 0
vddd vddd_in 0 pwl(0 0 20n {vddd})
rvddd vddd_in VDDD 0.2
vssd VSSD 0 0

* reference, 20 ohm per pin
vrefp refp_in 0 0.9
rrefp refp_in REFP 20
vrefn refn_in 0 0.3
rrefn refn_in REFN 20


* clock, power-down, start and GAP = 8
vclk clk_in 0 pulse(0 {vddd} 0 1n 1n {tclk/2 - 1n} {tclk})
rclk clk_in CLK 50
vpd pd_in 0 pwl(0 {vddd} {tpdrel} {vddd} {tpdrel + 1n} 0)
rpd pd_in PD 50
vstart start_in 0 pwl(0 0 {(nstart - 0.5)*tclk} 0 {(nstart - 0.5)*tclk + 1n} {vddd} {(nstart + 0.5)*tclk} {vddd} {(nstart + 0.5)*tclk + 1n} 0)
rstart start_in START 50
vgap3 GAP3 0 {vddd}
vgap5 GAP5 0 0
vgap4 GAP4 0 0
vgap2 GAP2 0 0
vgap1 GAP1 0 0
vgap0 GAP0 0 0

* slice and output load
xslice VDDA VSSA VDDD VSSD INP INN REFP REFN CLK PD CLKEN RST1 RST23 FWIN SWIN PWIN Y slice
xload YBUF Y VDDD VSSD sg13g2_inv_1

.csparam tend = {tend}
.csparam tframe0 = {nstart*tclk}
.csparam tfirst = {(nstart + 3.75)*tclk}
.csparam vsupply = {vdd}
.options method=trap

.control
* keep the analog truncation tolerance, which XSPICE would cut to 1
set xtrtol=7
save v(clk) v(y) v(bitvalid) i(vdda) v(xslice.s1p) v(xslice.s1n)
tran 0.2n $&tend uic

* waveform for capture
set wr_singlescale
set wr_vecnames
wrdata frame.txt v(clk) v(y) v(bitvalid)

* analog power over the frame
meas tran idda avg i(vdda) from=$&tframe0 to=$&tend
let power_mw = -idda * vsupply * 1e3
echo "power_mw = $&power_mw"

* summing-node common mode at the first F transfer
meas tran sum_cm find v(xslice.s1p) at=$&tfirst
meas tran sum_cmn find v(xslice.s1n) at=$&tfirst
let sum_cm_mv = (sum_cm + sum_cmn) * 500
echo "sum_cm_mv = $&sum_cm_mv"
.endc
