* Frame bench sources and slice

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
xslice VDDA VSSA VDDD VSSD INP INN REFP REFN CLK PD CLKEN RST1 RST23 FWIN SWIN PWIN CHOP Y slice
xload YBUF Y VDDD VSSD sg13g2_inv_1
