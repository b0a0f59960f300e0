Slice wake-up, first clocks after power-down release

.include cells/slice.spice
.include benches/include/sequencer.spice

* frame start 2 us after power-down release, as in the wake bench
.param diff = 0.3
.param common = 0
.param nstart = 32
.param tpdrel = {nstart*67.5676n - 2u}
.param tend = {(nstart + 8) * 67.5676n}
.param tswap = {(nstart + 47) * 67.5676n}

* CCD waveform, F level then S level, 1 kohm per side
vinp inp_in 0 pwl(0 {0.6 + (common + diff/2)/2} {tswap} {0.6 + (common + diff/2)/2} {tswap + 10n} {0.6 + (common - diff/2)/2})
rinp inp_in INP 1k
vinn inn_in 0 pwl(0 {0.6 - (common + diff/2)/2} {tswap} {0.6 - (common + diff/2)/2} {tswap + 10n} {0.6 - (common - diff/2)/2})
rinn inn_in INN 1k

.include benches/include/frame_sources.spice

.csparam tend = {tend}
.options method=trap

.control
set xtrtol=7
save v(pd) v(xslice.vcmo) v(xslice.vcmi) v(xslice.v1p) v(xslice.v1n) v(xslice.v2p) v(xslice.v2n) v(xslice.ctl1) i(vdda)
tran 0.2n $&tend 0 0.1n uic
let tlast = tend - 10n
meas tran vcmo_v find v(xslice.vcmo) at=$&tlast
echo "vcmo_v = $&vcmo_v"
set wr_singlescale
set wr_vecnames
linearize
wrdata wake_start.txt v(pd) v(xslice.vcmo) v(xslice.vcmi) v(xslice.v1p) v(xslice.v1n) v(xslice.v2p) v(xslice.v2n) v(xslice.ctl1) i(vdda)
.endc
.end
