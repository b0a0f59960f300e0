Slice power-down current

.include cells/slice.spice
.include benches/include/sequencer.spice

* supplies
vdda VDDA 0 {vdd}
vssa VSSA 0 0
vddd vddd_in 0 {vddd}
rvddd vddd_in VDDD 0.2
vssd VSSD 0 0

* reference and inputs at their idle levels
vrefp refp_in 0 0.9
rrefp refp_in REFP 20
vrefn refn_in 0 0.3
rrefn refn_in REFN 20
vinp inp_in 0 0.6
rinp inp_in INP 1k
vinn inn_in 0 0.6
rinn inn_in INN 1k

* clock running, power-down held high, GAP = 8
vclk clk_in 0 pulse(0 {vddd} 0 1n 1n 32.78n 67.5676n)
rclk clk_in CLK 50
vpd pd_in 0 {vddd}
rpd pd_in PD 50
vstart START 0 0
vgap3 GAP3 0 {vddd}
vgap5 GAP5 0 0
vgap4 GAP4 0 0
vgap2 GAP2 0 0
vgap1 GAP1 0 0
vgap0 GAP0 0 0

xslice VDDA VSSA VDDD VSSD INP INN REFP REFN CLK PD CLKEN RST1 RST23 FWIN SWIN PWIN CHOP Y slice
xload YBUF Y VDDD VSSD sg13g2_inv_1

.options method=gear reltol=1e-4

.control
save i(vdda)
tran 1n 3u

* analog supply current over the last microsecond
meas tran idda avg i(vdda) from=2u to=3u
let idd_ua = -idda * 1e6
echo "idd_ua = $&idd_ua"
.endc
.end
