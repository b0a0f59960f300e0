* Comparator bench

.param period=67.57n
.param start=10n
.param vcmc={0.75*vdd}

* Supply
VDDA vdda 0 {vdd}
VSSA vssa 0 0

* Latch clock as the drivers give it
VLAT lat_src 0 pulse(0 {vdd} {start+15n} 0.3n 0.3n 36n {period})
RLAT lat_src lat 50

* Differential input per clock
* Eight decisions alternate at +1 mV and -1 mV, then a staircase runs from
* -20 mV to +20 mV in 1 mV steps.
.param clocks=49
.func clock_index() {floor((time - start)/period)}
.func input_mv() {clock_index() < 8 ? (clock_index() - 2*floor(clock_index()/2) < 0.5 ? 1 : -1) : -20 + (clock_index() - 8)}
BINP inp_src 0 V={vcmc + 0.5e-3*input_mv()}
BINN inn_src 0 V={vcmc - 0.5e-3*input_mv()}
RINP inp_src inp 1k
RINN inn_src inn 1k
* summer output, capacitive
XCP inp vssa cparasitic c=200f
XCN inn vssa cparasitic c=200f

XDUT vdda vssa inp inn lat y yb comparator

* drivers input, one standard cell and wire
XLY y vssa cparasitic c=10f
XLYB yb vssa cparasitic c=10f

.option method=gear reltol=1e-4
.save v(vdda) v(lat) v(inp) v(inn) v(y) v(yb)

.control
tran 0.05n 3.4u

let half_supply = 0.5*mean(v(vdda))

* Time the alternating decisions
* Decision 1 starts from an unknown latch state and is not timed.
let decision_ns = 0
let sign_errors = 0
let k = 1
while k <= 7
  let t_eval = 10n + 15n + k*67.57n
  let t_look = t_eval - 2n
  meas tran decision trig v(lat) val=$&half_supply rise=1 td=$&t_look targ v(y) val=$&half_supply cross=1 td=$&t_look
  let this_ns = 1e9*decision
  let decision_ns = (this_ns gt decision_ns)*this_ns + (this_ns le decision_ns)*decision_ns
  let k = k + 1
end

* Check the sign of every decision
let k = 0
while k <= 7
  let t_sample = 10n + 15n + k*67.57n + 30n
  meas tran y_level find v(y) at=$&t_sample
  let expected = 1 - (k - 2*floor(k/2))
  let got = y_level gt half_supply
  let sign_errors = sign_errors + abs(got - expected)
  let k = k + 1
end

* Count ones on the staircase
let ones = 0
let k = 8
while k <= 48
  let t_sample = 10n + 15n + k*67.57n + 30n
  meas tran y_level find v(y) at=$&t_sample
  let ones = ones + (y_level gt half_supply)
  let k = k + 1
end
* Input-referred offset, positive when INP must exceed INN
let offset_mv = 20.5 - ones

echo "decision_ns = $&decision_ns"
echo "sign_errors = $&sign_errors"
echo "offset_mv = $&offset_mv"
.endc
.end
