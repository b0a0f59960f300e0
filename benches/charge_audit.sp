First-integrator charge audit

.include cells/slice.spice
.include benches/include/sequencer.spice

* F, gap and S windows and a few P clocks
* The frame's start, 1 us after power-down release, so the first transfers see the frame's bias.
.param nstart = 16
.param tpdrel = 100n
.param tend = {(nstart + 96) * 67.5676n}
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
save v(clk) v(y) v(bitvalid) v(fwin) v(swin) v(pwin) v(inp) v(inn) v(refp) v(refn) v(xslice.v1p) v(xslice.v1n)
+ v(xslice.s1p) v(xslice.s1n)
* The frame's largest step, because a 2 ns limit ran away to a time-step failure at ss_cold.
tran 0.2n $&tend 0 0.1n uic

* waveform for the audit
set wr_singlescale
set wr_vecnames
wrdata audit.txt v(clk) v(y) v(bitvalid) v(fwin) v(swin) v(pwin) v(inp) v(inn) v(refp) v(refn) v(xslice.v1p) v(xslice.v1n)
+ v(xslice.s1p) v(xslice.s1n)
.endc
.end
