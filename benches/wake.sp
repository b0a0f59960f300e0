Slice wake-up conversion

.include cells/slice.spice
.include benches/include/sequencer.spice
.include benches/include/decimator.spice

* +0.3 V frame that starts 2 us after power-down release
.param diff = 0.3
.param common = 0
.param nstart = 32
.param tpdrel = {nstart*67.5676n - 2u}
.param tend = {(nstart + 241) * 67.5676n}
.param tswap = {(nstart + 47) * 67.5676n}

* CCD waveform, F level then S level, 1 kohm per side
vinp inp_in 0 pwl(0 {0.6 + (common + diff/2)/2} {tswap} {0.6 + (common + diff/2)/2} {tswap + 10n} {0.6 + (common - diff/2)/2})
rinp inp_in INP 1k
vinn inn_in 0 pwl(0 {0.6 - (common + diff/2)/2} {tswap} {0.6 - (common + diff/2)/2} {tswap + 10n} {0.6 - (common - diff/2)/2})
rinn inn_in INN 1k

.include benches/include/frame_body.spice
.end
