Slice run of twenty clocks

.include cells/slice.spice
.include benches/include/sequencer.spice

* twenty F clocks of a +0.3 V conversion
.param diff = 0.3
.param common = 0
.param nstart = 4
.param tpdrel = 100n
.param tend = {(nstart + 23) * 67.5676n}
.param tswap = {(nstart + 47) * 67.5676n}

* CCD waveform, F level then S level, 1 kohm per side
vinp inp_in 0 pwl(0 {0.6 + (common + diff/2)/2} {tswap} {0.6 + (common + diff/2)/2} {tswap + 10n} {0.6 + (common - diff/2)/2})
rinp inp_in INP 1k
vinn inn_in 0 pwl(0 {0.6 - (common + diff/2)/2} {tswap} {0.6 - (common + diff/2)/2} {tswap + 10n} {0.6 - (common - diff/2)/2})
rinn inn_in INN 1k

.include benches/include/frame_sources.spice
.include benches/include/step_windows.spice

.csparam tend = {tend}
.csparam tclock = {tclk}
.csparam tframe0 = {nstart*tclk}
.csparam tfirst = {(nstart + 3.75)*tclk}
.csparam vsupply = {vdd}
.csparam vlogic = {vddd}
* Same step control as the first rung of the frame benches
* A run that still stops can go again on the next rung of their ladder (--at tmax=0.08n).
.param tmax = 0.1n
.csparam tmax = {tmax}
.options method=trap
.options klu

.control
* keep the analog truncation tolerance, which XSPICE would cut to 1
set xtrtol=7
save v(clk) v(y) i(vdda) v(stepwin) v(xslice.s1p) v(xslice.s1n) v(xslice.qp) v(xslice.qn)
+ v(xslice.v1p) v(xslice.v1n) v(xslice.lat) v(xslice.t1) v(xslice.t2) v(xslice.sf) v(xslice.sfb)
+ v(xslice.dp) v(xslice.dn)
tran 0.2n $&tend 0 $&tmax uic
rusage all

* largest accepted step inside the switching windows
let n = length(time)
let last = n - 1
let prev = n - 2
let inside = v(stepwin) ge 0.999
let both = inside[1,$&last] * inside[0,$&prev]
let accepted = time[1,$&last] - time[0,$&prev]
let window_step_max_ns = 1e9 * vecmax(accepted * both)
echo "window_step_max_ns = $&window_step_max_ns"

* analog power after the frame start
meas tran idda avg i(vdda) from=$&tframe0 to=$&tend
let power_mw = -idda * vsupply * 1e3
echo "power_mw = $&power_mw"

* summing-node common mode at the first F transfer
meas tran sum_f_p find v(xslice.s1p) at=$&tfirst
meas tran sum_f_n find v(xslice.s1n) at=$&tfirst
let sum_cm_mv = (sum_f_p + sum_f_n) * 500
echo "sum_cm_mv = $&sum_cm_mv"

* count the driver and comparator clock edges after the frame start
* The switch gates start from zero under uic and can pulse once while the supplies ramp.
let logic_half = 0.5 * vlogic
let analog_half = 0.5 * vsupply
let n = length(time)
let last = n - 1
let prev = n - 2
let running = time gt tframe0
let after = running[0,$&prev]
let high = v(xslice.lat) gt logic_half
let upper = high[1,$&last]
let lower = high[0,$&prev]
let lat_clocks = floor(mean((upper gt lower) * after) * (n - 1) + 0.5)
let high = v(xslice.sf) gt logic_half
let upper = high[1,$&last]
let lower = high[0,$&prev]
let f_samples = floor(mean((upper gt lower) * after) * (n - 1) + 0.5)
let high = v(xslice.t1) gt logic_half
let upper = high[1,$&last]
let lower = high[0,$&prev]
let t1_falls = floor(mean((upper lt lower) * after) * (n - 1) + 0.5)
echo "lat_clocks = $&lat_clocks"
echo "f_samples = $&f_samples"
if f_samples < 2
  echo clocks20: the F switches did not run
  quit 1
end

* time the phase gaps at the switch gates
* The gap runs from the fall of T1 to the next rise of T2, and the lag from the fall of T1 to
* the next fall of SF, which must stay positive for bottom-plate sampling.
let gap_ns = 1e3
let sf_lag_ns = 1e3
let k = 1
while k < t1_falls
  meas tran t1_fall when v(xslice.t1)=$&logic_half fall=$&k td=$&tframe0
  meas tran t2_rise when v(xslice.t2)=$&logic_half rise=1 td=$&t1_fall
  let this_gap = 1e9 * (t2_rise - t1_fall)
  let gap_ns = (this_gap lt gap_ns) * this_gap + (this_gap ge gap_ns) * gap_ns
  let k = k + 1
end
let k = 1
while k <= f_samples
  meas tran sf_fall when v(xslice.sf)=$&logic_half fall=$&k td=$&tframe0
  let t_back = sf_fall - 0.5*tclock
  meas tran t1_before when v(xslice.t1)=$&logic_half fall=1 td=$&t_back
  let this_lag = 1e9 * (sf_fall - t1_before)
  let sf_lag_ns = (this_lag lt sf_lag_ns) * this_lag + (this_lag ge sf_lag_ns) * sf_lag_ns
  let k = k + 1
end
echo "gap_ns = $&gap_ns"
echo "sf_lag_ns = $&sf_lag_ns"

* time the input gates against the phi2 switches
* SF and SFB turn on with P1, so the lead runs from the last fall of T2 or of a DAC switch before
* each SF sample to the rise of SF or the fall of SFB, whichever comes first. The clear runs from
* the last of SF's fall and SFB's rise to the next rise of T2 or of a DAC switch. Both must stay
* positive, and a phi2 switch that does not move in that half clock is skipped.
let dac = v(xslice.dp) * (v(xslice.dp) ge v(xslice.dn)) + v(xslice.dn) * (v(xslice.dp) lt v(xslice.dn))
let sf_lead_ns = 1e3
let sf_clear_ns = 1e3
let leads = 0
let clears = 0
let k = 1
while k <= f_samples
  meas tran sf_rise when v(xslice.sf)=$&logic_half rise=$&k td=$&tframe0
  meas tran sfb_fall when v(xslice.sfb)=$&logic_half fall=$&k td=$&tframe0
  meas tran sf_fall when v(xslice.sf)=$&logic_half fall=$&k td=$&tframe0
  meas tran sfb_rise when v(xslice.sfb)=$&logic_half rise=$&k td=$&tframe0
  let sf_on = (sf_rise lt sfb_fall) * sf_rise + (sf_rise ge sfb_fall) * sfb_fall
  let sf_off = (sf_fall gt sfb_rise) * sf_fall + (sf_fall le sfb_rise) * sfb_rise
  let t_back = sf_on - 0.5*tclock
  meas tran t2_fall when v(xslice.t2)=$&logic_half fall=1 td=$&t_back
  if t2_fall < sf_on
    let this_lead = 1e9 * (sf_on - t2_fall)
    let sf_lead_ns = (this_lead lt sf_lead_ns) * this_lead + (this_lead ge sf_lead_ns) * sf_lead_ns
    let leads = leads + 1
  end
  meas tran dac_fall when dac=$&logic_half fall=1 td=$&t_back
  if dac_fall < sf_on
    let this_lead = 1e9 * (sf_on - dac_fall)
    let sf_lead_ns = (this_lead lt sf_lead_ns) * this_lead + (this_lead ge sf_lead_ns) * sf_lead_ns
    let leads = leads + 1
  end
  if k < f_samples
    meas tran t2_next when v(xslice.t2)=$&logic_half rise=1 td=$&sf_off
    let this_clear = 1e9 * (t2_next - sf_off)
    let sf_clear_ns = (this_clear lt sf_clear_ns) * this_clear + (this_clear ge sf_clear_ns) * sf_clear_ns
    let clears = clears + 1
    let t_ahead = sf_off + 0.5*tclock
    meas tran dac_next when dac=$&logic_half rise=1 td=$&sf_off
    if dac_next < t_ahead
      let this_clear = 1e9 * (dac_next - sf_off)
      let sf_clear_ns = (this_clear lt sf_clear_ns) * this_clear + (this_clear ge sf_clear_ns) * sf_clear_ns
      let clears = clears + 1
    end
  end
  let k = k + 1
end
echo "sf_lead_ns = $&sf_lead_ns"
echo "sf_clear_ns = $&sf_clear_ns"
echo "sf_leads = $&leads"
echo "sf_clears = $&clears"

* read the decisions and the summer output over the F window
* The summer output is read 0.3 ns before the comparator clock rises, while its plates still
* hang on V1. Its gain is the least-squares ratio to the V1 difference.
meas tran sf_first when v(xslice.sf)=$&logic_half rise=1 td=$&tframe0
let decisions = 0
let ones = 0
let undecided = 0
let sum_qv = 0
let sum_vv = 0
let k = 1
while k <= lat_clocks
  meas tran lat_rise when v(xslice.lat)=$&logic_half rise=$&k td=$&tframe0
  let t_read = lat_rise - 0.3n
  let t_decided = lat_rise + 0.5*tclock
  if lat_rise > sf_first
    if t_decided < tend
      meas tran y_level find v(y) at=$&t_decided
      meas tran q_p find v(xslice.qp) at=$&t_read
      meas tran q_n find v(xslice.qn) at=$&t_read
      meas tran v1_p find v(xslice.v1p) at=$&t_read
      meas tran v1_n find v(xslice.v1n) at=$&t_read
      let decisions = decisions + 1
      let ones = ones + (y_level gt analog_half)
      let undecided = undecided + (abs(y_level - analog_half) lt 0.25*vsupply)
      let sum_qv = sum_qv + (q_p - q_n)*(v1_p - v1_n)
      let sum_vv = sum_vv + (v1_p - v1_n)*(v1_p - v1_n)
    end
  end
  let k = k + 1
end
if sum_vv <= 0
  echo clocks20: V1 did not move
  quit 1
end
let summer_gain = sum_qv / sum_vv
echo "decisions = $&decisions"
echo "ones = $&ones"
echo "undecided = $&undecided"
echo "summer_gain = $&summer_gain"
.endc
.end
