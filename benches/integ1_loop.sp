First integrator differential loop in phi2
.param period = 67.57n
.param nclocks = 19
.param trelease = 0.7u
.param tphase2 = {nclocks * period + 2n}
.include cells/bias.spice

* supply and bias
vdda vdda 0 {vdd}
vpd pds 0 0
vpdb pdbs 0 {vdd}
rpd pds pd 1k
rpdb pdbs pdb 1k
xbias vdda 0 pd pdb vcmo vcmi vcmc ib1 ib2 ib3 bias

* CMFB phases
* Every source starts at its phi2 level, because an operating point evaluates PULSE and PWL at
* time zero. The phases run for nclocks clocks and then rest in phi2.
vph1 ph1s 0 pulse(0 {vdd} 5n 0.5n 0.5n 29.8n {period} {nclocks})
vph1b ph1bs 0 pulse({vdd} 0 5n 0.5n 0.5n 29.8n {period} {nclocks})
vph2 ph2s 0 pulse({vdd} 0 1n 0.5n 0.5n 37.8n {period} {nclocks})
vph2b ph2bs 0 pulse(0 {vdd} 1n 0.5n 0.5n 37.8n {period} {nclocks})
rph1 ph1s ph1 200
rph1b ph1bs ph1b 200
rph2 ph2s ph2 200
rph2b ph2bs ph2b 200

* reset after time zero until release
vrst rsts 0 pwl(0 0 1n 0 1.5n {vdd} {trelease} {vdd} {trelease+0.5n} 0)
vrstb rstbs 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 {trelease} 0 {trelease+0.5n} {vdd})
rrst rsts rst 200
rrstb rstbs rstb 200

* transfer and DAC switches open until the final phi2
vhi his 0 pwl(0 {vdd} 1n {vdd} 1.5n 0 {tphase2} 0 {tphase2+0.5n} {vdd})
vlo los 0 pwl(0 0 1n 0 1.5n {vdd} {tphase2} {vdd} {tphase2+0.5n} 0)
rhi his hi 200
rlo los lo 200
rzero 0 zero 200
rone vdda one 200

* reference
vrefp refps 0 0.9
vrefn refns 0 0.3
rrefp refps refp 20
rrefn refns refn 20

* drawn first integrator, both loops broken at its split pins
xi1 vdda 0 vcmo vcmo refp refn vcmo vcmi ib1 s1p s1n a1n a1p k1c k1o o1p o1n
+ zero one zero one zero one zero one hi lo hi lo zero one rst rstb ph1 ph1b ph2 ph2b
+ zero one pd pdb integ1
vj1p s1p a1n dc 0 ac 0.5
vj1n s1n a1p dc 0 ac 0.5 180
vk1 k1o k1c dc 0 ac 0

* next stage
* Each output carries the second integrator's Cs and the summer's a1 capacitor, both with their
* far plates on a held level.
xl2p vcmi o1p cap_cmim w=12.91u l=12.91u
xl2n vcmi o1n cap_cmim w=12.91u l=12.91u
xl3p vcmo o1p cap_cmim w=9.66u l=9.66u
xl3n vcmo o1n cap_cmim w=9.66u l=9.66u

* operating-point holds
* Each summing node gets 10 Mohm across Ci and 10 Mohm to 2 Vsum - Vout, and the control node
* 100 Mohm from both outputs and to 3 Vctl - Voutp - Voutn, so the operating point has a DC path
* to the transient levels. Their corners lie below 50 kHz, three decades under the crossing.
rf1p o1p s1p 10meg
rf1n o1n s1n 10meg
rh1p s1p h1p 10meg
rh1n s1n h1n 10meg
vh1p h1p 0 0
vh1n h1n 0 0
rc1p o1p k1c 100meg
rc1n o1n k1c 100meg
rc1h k1c hc1 100meg
vhc1 hc1 0 0

* starting point for the operating point
.nodeset v(s1p)={vdd/4} v(s1n)={vdd/4} v(o1p)={vdd/2} v(o1n)={vdd/2} v(k1c)=0.4

.option method=gear reltol=1e-4
.control
save vdda s1p s1n o1p o1n k1c a1p a1n k1o
tran 0.5n 1.5u 0 1n
set tranplot = $curplot

* settle to the end of the final phi2
let last = length(time) - 1
let level = vector(5) * 0
let level[0] = v(s1p)[last]
let level[1] = v(s1n)[last]
let level[2] = v(o1p)[last]
let level[3] = v(o1n)[last]
let level[4] = v(k1c)[last]
let settled_sum = level[0]
let settled_outp = level[2]
let settled_outn = level[3]
let settled_control = level[4]
echo "integ1_loop: settled at summing node $&settled_sum V, outputs $&settled_outp V and $&settled_outn V, control $&settled_control V"

* set the first holds from the transient
let hold = vector(3) * 0
let hold[0] = 2 * level[0] - level[2]
let hold[1] = 2 * level[1] - level[3]
let hold[2] = 3 * level[4] - level[2] - level[3]
let reached = vector(5) * 0
let distance = 1
let pass = 0

* step each hold by its remaining error, four passes at most
while pass < 4
  let value = hold[0]
  alter vh1p dc = $&value
  let value = hold[1]
  alter vh1n dc = $&value
  let value = hold[2]
  alter vhc1 dc = $&value
  setplot $tranplot
  op
  if length(v(s1p)) > 1
    echo integ1_loop: operating point did not converge
    quit 1
  end
  set opplot = $curplot
  setplot $tranplot
  let reached[0] = {$opplot}.s1p
  let reached[1] = {$opplot}.s1n
  let reached[2] = {$opplot}.o1p
  let reached[3] = {$opplot}.o1n
  let reached[4] = {$opplot}.k1c
  let distance = 1e3 * vecmax(abs(reached - level))
  echo "integ1_loop: pass $&pass, operating point $&distance mV from the transient"
  if distance < 0.2
    break
  end
  let outcm = (level[2] + level[3] - reached[2] - reached[3]) / 2
  let outdm = level[2] - level[3] - reached[2] + reached[3]
  let sumcm = (level[0] + level[1] - reached[0] - reached[1]) / 2
  let hold[0] = hold[0] + 2 * sumcm - outcm - outdm / 2
  let hold[1] = hold[1] + 2 * sumcm - outcm + outdm / 2
  let hold[2] = hold[2] - 2 * outcm
  let pass = pass + 1
end
let op_distance_mv = distance
echo "op_distance_mv = $&op_distance_mv"

* A point this far off is a fallback, not the held phi2 state.
if distance > 5
  echo integ1_loop: operating point lies $&distance mV from the settled transient
  quit 1
end

* differential loop gain
ac dec 20 100k 10g
let loop = -(v(s1p) - v(s1n)) / (v(a1n) - v(a1p))
let gain = mag(loop)
let phase = cph(loop) * 180 / pi
let start = phase[0]
let count = length(frequency)
if gain[0] < 1
  echo integ1_loop: no gain above unity at the lowest frequency
  quit 1
end
if start > 45
  echo integ1_loop: starts at $&start degrees, not a negative feedback loop
  quit 1
end
if start < -120
  echo integ1_loop: starts at $&start degrees, not a negative feedback loop
  quit 1
end

* find the first unity crossing
let k = 1
let found = 0
while k < count
  if gain[k] < 1
    let found = k
    break
  end
  let k = k + 1
end
if found = 0
  echo integ1_loop: the loop never crosses unity
  quit 1
end
let fraction = log(gain[found-1]) / (log(gain[found-1]) - log(gain[found]))
let crossing = phase[found-1] + fraction * (phase[found] - phase[found-1])
let pm_deg = real(180 + crossing)
let ugf_mhz = real(frequency[found-1] * (frequency[found] / frequency[found-1]) ^ fraction) / 1e6
echo "integ1_loop: crosses unity at $&ugf_mhz MHz"
echo "ugf_mhz = $&ugf_mhz"
echo "pm_deg = $&pm_deg"
.endc
.end
