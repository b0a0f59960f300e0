Slice run of twenty clocks

.include cells/slice.spice
.include benches/include/sequencer.spice

* CPU time of twenty F clocks, for the run table
.param diff = 0.3
.param common = 0
.param nstart = 4
.param tpdrel = 100n
.param tend = {(nstart + 23) * 67.5676n}
.include benches/include/frame_body.spice
.end
