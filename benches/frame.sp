Slice frame conversion

.include cells/slice.spice
.include benches/include/sequencer.spice

* start 32 clocks in, 2 us after power-down release
.param nstart = 32
.param tpdrel = 100n
.param tend = {(nstart + 242) * 67.5676n}
.include benches/include/frame_body.spice
.end
