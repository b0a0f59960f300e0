Clock generator gap check
.param period=67.57n
.param half={period/2}
VDDD vddd 0 pwl(0 0 10n {vddd})
VSSD vssd 0 0
VCLK clk_src 0 pulse(0 {vddd} 20n 1n 1n {half-1n} {period})
RCLK clk_src clk 50
VEN en_src 0 pwl(0 0 {20n+1*period+0.5n} 0 {20n+1*period+1.5n} {vddd})
REN en_src en 1k
XDUT vddd vssd clk en p1 p1d p2 p2d clockgen
XL1 p1 vssd cparasitic c=40f
XL2 p1d vssd cparasitic c=40f
XL3 p2 vssd cparasitic c=40f
XL4 p2d vssd cparasitic c=40f
.option method=gear reltol=1e-4
.control
tran 0.1n 500n uic
let h = 0.5*mean(v(vddd))
meas tran p1f when v(p1)=$&h fall=3
meas tran p2r when v(p2)=$&h rise=3
meas tran p2f when v(p2)=$&h fall=3
meas tran p1r when v(p1)=$&h rise=4
meas tran p1df when v(p1d)=$&h fall=3
meas tran p2dr when v(p2d)=$&h rise=3
let gap_ns = (p2r - p1f)*1e9
let gap2_ns = (p1r - p2f)*1e9
let gapd_ns = (p2r - p1df)*1e9
let dly_ns = (p1df - p1f)*1e9
let ph1_ns = (p2f - p2r)*1e9
echo "gap_ns = $&gap_ns"
echo "gap2_ns = $&gap2_ns"
echo "gapd_ns = $&gapd_ns"
echo "dly_ns = $&dly_ns"
echo "ph2_ns = $&ph1_ns"
.endc
.end
