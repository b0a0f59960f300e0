Slice wake-up conversion

.include cells/slice.spice
.include benches/include/sequencer.spice

* +0.3 V frame that starts 2 us after power-down release
.param diff = 0.3
.param common = 0
.param nstart = 32
.param tpdrel = {nstart*67.5676n - 2u}
.param tend = {(nstart + 242) * 67.5676n}
.include benches/include/frame_body.spice
.end
